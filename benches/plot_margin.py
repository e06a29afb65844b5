#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, output, corner):
    offsets, even, odd = np.loadtxt(Path(folder) / "margins.txt", unpack=True)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(offsets, even, label="even slicer")
    axes.plot(offsets, odd, label="odd slicer")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.axvline(0, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("sampling instant moved from the trained one (ps)")
    axes.set_ylabel("least distance to the reference (mV)")
    axes.set_title(f"sampling margin over 127 PRBS7 bits, schematic, {corner}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
