"""Plots for the documents"""

import argparse
import sys
from pathlib import Path

import numpy as np

from pll import measure, spice


def lock_transient(waves, out, title):
    """Phase error at the PFD and vctrl against time, from a loop run's waveform file."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_s, (ref, fb, vctrl) = spice.read_columns(waves)
    vdd = max(ref.max(), fb.max())
    paired, error = measure.phase_errors(measure.crossings(time_s, ref, vdd / 2), measure.crossings(time_s, fb, vdd / 2))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(paired * 1e6, error, ".-", markersize=3, linewidth=0.8)
    top.axhline(50, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(-50, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("fb − ref (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(time_s * 1e6, vctrl, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (µs)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Draw the lock transient of a loop run")
    parser.add_argument("waves", type=Path, help="waves.txt of the loop bench's lock run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="Closed loop on transistors")
    options = parser.parse_args()
    lock_transient(options.waves, options.out, options.title)


if __name__ == "__main__":
    try:
        main()
    except (OSError, measure.MeasureError, spice.SimulationError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
