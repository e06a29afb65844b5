#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(folder, output):
    path = Path(folder) / "eye.txt"
    header = path.read_text().splitlines()[0].lstrip("# ").split()
    fields = dict(zip(header[::2], header[1::2]))
    t_first, ui, bits = float(fields["t_first"]), float(fields["ui"]), fields["bits"]
    time, values = np.loadtxt(path, unpack=True)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    grid = np.linspace(-0.5, 1.5, 161)
    for index in range(1, len(bits) - 1):
        start = t_first + index * ui
        axes.plot(grid, 1e3 * np.interp(start + grid * ui, time, values), color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"slicer input, {len(bits)} PRBS7 bits at 12.8 Gb/s, schematic, tt")
    axes.title.set_fontsize(9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
