"""Phase noise by source and phase-step plot"""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import jitter

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/pll/spec/model"
OUTPUT = ROOT / "doc/plots/phase_noise.png"
LABELS = {"ring": "ring (through 1 - H)", "pump": "pump and bias", "filter": "filter resistor",
          "dtc_noise": "DTC device noise", "dtc_rounding": "DTC rounding", "lms": "LMS wander of g"}


def load(folder):
    path = Path(folder) / "phase_noise.npz"
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; run the model bench first")
    data = np.load(path)
    if "freq" not in data:
        raise ValueError(f"{path} holds no phase noise; the run had no noise figures")
    return data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="model bench run folder holding one folder a corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--label", help="how the caption names the run, by default its folder")
    parser.add_argument("--dpi", type=int, default=110, help="resolution of the PNG")
    options = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read every corner's run
    runs = {}
    for corner in options.corners:
        runs[corner] = load(options.run / corner)
        print(f"plot_noise: read {options.run / corner / 'phase_noise.npz'}", file=sys.stderr)

    figure, axes = plt.subplots(len(runs), 2, figsize=(12, 3.6 * len(runs)), squeeze=False)
    for row, (corner, data) in zip(axes, runs.items()):
        f_out = float(data["f_out"])
        freq = data["freq"]

        # draw each source and their sum as L(f) at the output
        total = np.zeros_like(freq)
        for source, label in LABELS.items():
            density = data[f"psd_{source}"]
            total += density
            row[0].semilogx(freq, jitter.time_to_phase(density, f_out), label=label)
        row[0].semilogx(freq, jitter.time_to_phase(data["psd_ring_free"], f_out), "k:", label="ring free-running")
        row[0].semilogx(freq, jitter.time_to_phase(total, f_out), "k", linewidth=2,
                        label=f"total, {jitter.rms(freq, total) * 1e12:.2f} ps rms")
        row[0].set_ylim(-170, -60)
        row[0].set_xlabel("offset (Hz)")
        row[0].set_ylabel("L(f) (dBc/Hz)")
        row[0].set_title(f"{corner}, {f_out / 1e9:.3f} GHz: phase noise by source (model estimate)")
        row[0].grid(True, which="both", alpha=0.3)
        row[0].legend(fontsize=7, loc="lower left")

        # draw the phase step from the preset
        row[1].plot(data["step_times"] * 1e9, data["step_errors"] * 1e12, ".-")
        row[1].axhspan(-50, 50, color="0.9")
        row[1].set_xlabel("time (ns)")
        row[1].set_ylabel("fb minus ref (ps)")
        row[1].set_title(f"{corner}: 1.2 ns phase step at 1.02 GHz (model)")
        row[1].grid(True, alpha=0.3)

    figure.text(0.01, 0.002, f"{options.label or f'Model bench run {options.run}'}. Phase noise is an estimate "
                "from simulated sensitivities and device noise.", fontsize=7)
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    options.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.output, dpi=options.dpi)
    print(f"plot_noise: wrote {options.output}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        sys.exit(1)
