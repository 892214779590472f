"""Plots for the documents"""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import step
from pll import measure, spice
from pll.benches import loop


def printed_time(log, name):
    """A time in ns that the loop bench printed, in seconds."""
    figures = spice.values(Path(log).read_text())
    if name not in figures:
        raise measure.MeasureError(f"{log} prints no {name}")
    return figures[name] * 1e-9


def reference_start(log):
    """The first regular reference edge that the loop bench printed, in seconds."""
    return printed_time(log, "reference_start_ns")


def lock_transient(runs, out, title):
    """Phase error at the PFD, the step responses averaged over the fractional period, and vctrl
    against time, one colour for each loop run folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.0))
    for label, folder in runs:
        _, (ref, fb, *_) = spice.read_columns(folder / "lock/waves.txt")
        ref_edges, fb_edges, time_s, vctrl, _ = loop.edges(folder / "lock/waves.txt", max(ref.max(), fb.max()))
        ref_edges, fb_edges = loop.regular(ref_edges, fb_edges, reference_start(folder / "command.log"))
        paired, error = measure.phase_errors(ref_edges, fb_edges)
        line, = top.plot(paired * 1e6, error, ".-", markersize=2, linewidth=0.7, label=label)
        bottom.plot(time_s * 1e6, vctrl, linewidth=0.7, label=label)

        # Draw both responses to the reference step where the bench made them
        model = folder / "lock/step_response.txt"
        if model.is_file():
            times, transistor, modelled = np.loadtxt(model, unpack=True)
            centres, averaged = step.period_average(transistor, times_s=times)
            middle.plot(centres * 1e9, averaged * 1e12, color=line.get_color(), linewidth=0.9, label=label)
            centres, averaged = step.period_average(modelled, times_s=times)
            middle.plot(centres * 1e9, averaged * 1e12, "--", color=line.get_color(), linewidth=0.9,
                        label=f"{label}, model")
            top.axvline(printed_time(folder / "command.log", "reference_step_ns") * 1e6, color=line.get_color(),
                        linewidth=0.5, linestyle=":")

    top.axhline(50, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(-50, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("fb − ref (ps)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    middle.axhline(0, color="grey", linewidth=0.6)
    middle.set_ylabel("step response (ps)")
    middle.set_xlabel("time after the 1 ns reference step, mean of five edges (ns)")
    middle.legend(fontsize=6, ncol=2)
    bottom.sharex(top)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (µs)")
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Draw the lock transient of loop bench runs")
    parser.add_argument("out", type=Path)
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER, a loop bench run folder (spec/loop/CORNER)")
    parser.add_argument("--title", default="Closed loop on transistors")
    options = parser.parse_args()
    runs = [(run.split("=", 1)[0], Path(run.split("=", 1)[1])) for run in options.runs]
    lock_transient(runs, options.out, options.title)


if __name__ == "__main__":
    try:
        main()
    except (OSError, IndexError, ValueError, measure.MeasureError, spice.SimulationError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
