"""Bit-line of column 15 reading a standby one and a zero, from a run of the column bench."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(path):
    # wrdata writes a time column before every vector
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise ValueError(f"{path}: expected three vectors, got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main(run_folder, output, corner):
    run_folder = Path(run_folder)
    time, bl_one, ref, sae = load(run_folder / "column_one.txt")
    time_zero, bl_zero, _, _ = load(run_folder / "column_zero.txt")

    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.plot(time * 1e9, bl_one, label="BL reading a standby one")
    axis.plot(time_zero * 1e9, bl_zero, label="BL reading a zero")
    axis.plot(time * 1e9, ref, "--", label="REF (sampled VREF)")
    sense = time[np.argmax(sae > sae.max() / 2)]
    axis.axvline(sense * 1e9, color="grey", linewidth=0.8)
    axis.text(sense * 1e9 + 0.1, axis.get_ylim()[0] + 0.02, "SAE", color="grey")
    axis.set_xlim(5, 13)
    axis.set_xlabel("time (ns), word-line edge at 6 ns")
    axis.set_ylabel("V")
    axis.set_title(f"Column 15, word 15, extracted core, {corner}", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: bitline.py RUN_FOLDER OUTPUT.png CORNER")
    main(*sys.argv[1:])
