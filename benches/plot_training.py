#!/usr/bin/env python3
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STAGES = {1: "wake", 2: "steer", 3: "park", 4: "deskew", 5: "align", 6: "verify", 7: "active"}


def read_trace(path):
    codes = defaultdict(list)
    levels = []
    stages = []
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        time_us = float(fields[0]) / 1e3
        if fields[1] == "code":
            bit, steer, vref_even, vref_odd, deskew_even, deskew_odd, strobe = map(int, fields[2:9])
            codes[bit].append((time_us, vref_even, vref_odd, deskew_even, deskew_odd))
        elif fields[1] == "level":
            levels.append((time_us, *map(int, fields[2:8])))
        elif fields[1] == "stage":
            stages.append((time_us, int(fields[2])))
        else:
            raise ValueError(f"{path}: unknown line '{line.strip()}'")
    if not codes or not stages:
        raise ValueError(f"{path}: no codes or stages")
    return codes, levels, stages


def steps(points, column, end):
    times = [point[0] for point in points] + [end]
    values = [point[column] for point in points]
    return times, values + values[-1:]


def main(trace, output, corner):
    codes, levels, stages = read_trace(trace)
    end = stages[-1][0]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6), dpi=100, sharex=True)
    for bit, points in sorted(codes.items()):
        top.step(*steps(points, 1, end), where="post", linewidth=0.7)
        bottom.step(*steps(points, 3, end), where="post", linewidth=0.7)
    for time_us, bit, position, high_even, low_even, high_odd, low_odd in levels:
        middle.plot([time_us, time_us], [low_even, high_even], color=f"C{position}", marker="_", markersize=6,
                    linestyle="none")
    for axes in (top, middle, bottom):
        for time_us, state in stages:
            axes.axvline(time_us, color="grey", linewidth=0.4)
    for (start, state), (stop, _) in zip(stages, stages[1:]):
        if state in STAGES and stop - start > 0.3:
            top.text((start + stop) / 2, 1.02, STAGES[state], transform=top.get_xaxis_transform(),
                     ha="center", fontsize=7)
    top.set_ylabel("vref_even code")
    middle.set_ylabel("levels (code)\nposition 0 1 2")
    bottom.set_ylabel("deskew_even code")
    bottom.set_xlabel("time from the train command (us)")
    figure.suptitle(f"cold training of 16 bits on the model, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
