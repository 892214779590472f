"""Plots for the documents"""

import argparse
import sys
from pathlib import Path

import numpy as np

from pll import measure, spice
from pll.benches import loop


def reference_start(log):
    """The first regular reference edge that the loop bench printed, in seconds."""
    figures = spice.values(Path(log).read_text())
    if "reference_start_ns" not in figures:
        raise measure.MeasureError(f"{log} prints no reference_start_ns")
    return figures["reference_start_ns"] * 1e-9


def lock_transient(runs, out, title):
    """Phase error at the PFD and vctrl against time, one trace for each loop run folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for label, folder in runs:
        _, (ref, fb, *_) = spice.read_columns(folder / "lock/waves.txt")
        ref_edges, fb_edges, time_s, vctrl, _ = loop.edges(folder / "lock/waves.txt", max(ref.max(), fb.max()))
        ref_edges, fb_edges = loop.regular(ref_edges, fb_edges, reference_start(folder / "command.log"))
        paired, error = measure.phase_errors(ref_edges, fb_edges)
        line, = top.plot(paired * 1e6, error, ".-", markersize=2, linewidth=0.7, label=label)
        bottom.plot(time_s * 1e6, vctrl, linewidth=0.7, label=label)

        # Draw the model's response where the bench made one. It starts on the transistor run's own
        # error at one edge, which finds that edge.
        model = folder / "lock/step_response.txt"
        if model.is_file():
            times, transistor, modelled = np.loadtxt(model, unpack=True)
            start = paired[np.argmin(np.abs(error * 1e-12 - transistor[0]))]
            top.plot((start + times) * 1e6, modelled * 1e12, "--", color=line.get_color(), linewidth=0.8,
                     label=f"{label}, model")

    top.axhline(50, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(-50, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("fb − ref (ps)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=7)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (µs)")
    for axis in (top, bottom):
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
    except (OSError, IndexError, measure.MeasureError, spice.SimulationError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
