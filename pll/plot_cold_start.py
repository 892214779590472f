"""Cold-start plot from a logic bench run"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "pll.sim.logic" / "spec" / "logic" / "tt"
OUTPUT = ROOT / "doc" / "plots" / "cold_start.png"
TARGET_HZ = (10 + 0x3333 / 65536) * 100e6


def read(path):
    if not path.is_file():
        raise SystemExit(f"{path} does not exist; run the logic bench first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="logic bench run folder")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)

    trace = read(args.run / "cold_start.csv")
    gain = read(args.run / "cold_start_gain.csv")
    print(f"plot: {trace['time_s'].size} reference samples from {args.run}", file=sys.stderr)
    time = trace["time_s"] * 1e6

    # draw frequency, band and vctrl, then the gain word and lock
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 7.5))
    top.plot(time, trace["f_hz"] / 1e9, lw=0.8, label="ring")
    top.axhline(TARGET_HZ / 1e9, color="k", ls=":", lw=0.8, label="programmed word")
    top.set_ylabel("frequency (GHz)")
    top.legend(loc="upper right")
    band_axis = top.twinx()
    band_axis.step(time, trace["band"], where="post", color="tab:orange", lw=0.8)
    band_axis.set_ylabel("band", color="tab:orange")
    band_axis.set_ylim(-0.5, 15.5)

    middle.plot(time, trace["vctrl_v"], lw=0.8)
    middle.fill_between(time, 0, 1, where=trace["hold"] > 0, transform=middle.get_xaxis_transform(),
                        color="0.85", label="hold")
    middle.set_ylabel("vctrl (V)")
    middle.legend(loc="upper right")

    bottom.plot(gain["time_s"] * 1e6, gain["gain"], lw=0.8, label="gain word")
    bottom.plot(gain["time_s"] * 1e6, gain["ideal_gain"], color="k", ls=":", lw=0.8, label="model DTC's ideal")
    bottom.set_ylabel("gain (LSB per period)")
    locked = trace["locked"] > 0
    if locked.any():
        bottom.axvline(time[np.argmax(locked)], color="tab:green", ls="--", lw=0.8, label="locked rises")
    bottom.legend(loc="lower right")
    bottom.set_xlabel("time (us)")

    figure.suptitle("Cold start at 1.02 GHz, tt (pll_ctrl RTL around the time-domain loop model)")
    run = args.run.resolve()
    named = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    figure.text(0.01, 0.005, f"logic bench run {named}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=110)
    print(f"plot: wrote {args.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
