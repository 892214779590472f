"""Tuning curves plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

from pll.benches import ring

VDD = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89, "ss_cold": 1.71, "ff_hot": 1.89}


def tuning_curves(tables, out, title):
    """Every band's frequency against vctrl, one panel for each ring bench run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every table before drawing, so that a garbled one draws nothing
    runs = []
    for path in tables:
        corner, levels, curves = ring.read_table(path)
        if corner not in VDD:
            raise ValueError(f"{path} names corner {corner!r}, not one of {', '.join(VDD)}")
        runs.append((corner, levels, curves))
        print(f"plot_tuning: {path}: {corner}, {len(curves)} bands at {levels.size} points", file=sys.stderr)

    figure, axes = plt.subplots(1, len(runs), figsize=(3.0 * len(runs), 3.2), sharey=True, squeeze=False)
    for axis, (corner, levels, curves) in zip(axes[0], runs):
        colours = plt.cm.viridis(np.linspace(0, 0.9, len(curves)))
        for band, (found, colour) in enumerate(zip(curves, colours)):
            axis.plot(levels, found / 1e9, ".-", color=colour, linewidth=0.8, markersize=3,
                      label=f"band {band}" if band in (0, len(curves) - 1) else None)

        # mark the band-search bracket and the specified output range
        low, high = ring.segment(VDD[corner])
        axis.axvspan(low, high, color="grey", alpha=0.12, linewidth=0)
        for limit in (0.8, 1.2):
            axis.axhline(limit, color="red", linewidth=0.6, linestyle="--")
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz)", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="upper left")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plot_tuning: wrote {out}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Draw the ring's tuning curves from ring bench tables")
    parser.add_argument("out", type=Path)
    parser.add_argument("tables", nargs="+", type=Path, help="ring_table.csv of a ring bench run, one a corner")
    parser.add_argument("--run", required=True, help="the run that wrote the tables, named in the title")
    options = parser.parse_args()
    tuning_curves(options.tables, options.out, f"Ring bands on the schematic, {options.run}")


if __name__ == "__main__":
    main()
