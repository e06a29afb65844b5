#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
import stimulus  # noqa: E402
from measure import codes  # noqa: E402

TRAIN = ROOT / "build" / "model" / "train"
WORD_NS = 1.25
FIGURE = re.compile(r"^(cold_training_us|warm_wake_words|failures|search_wait_words) = ([-+0-9.eE]+)$")


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def start_training(folder, name, params_file, *plusargs):
    if not TRAIN.is_file():
        raise RuntimeError(f"{TRAIN} is not built (make model)")
    out = folder / name
    out.mkdir(exist_ok=True)
    log = open(folder / f"{name}.log", "w")
    return name, subprocess.Popen([str(TRAIN), f"+params={params_file}", f"+out={out}", *plusargs], cwd=folder,
                                  stdout=log, stderr=subprocess.STDOUT)


def finish_training(folder, job):
    """Figures and trained codes of one training run; a run that stops with an error fails."""
    name, process = job
    status = process.wait()
    text = (folder / f"{name}.log").read_text()
    if status != 0:
        raise RuntimeError(f"{name}: the model exited {status}, see {name}.log")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name_needed in ("failures", "search_wait_words"):
        if name_needed not in figures:
            raise RuntimeError(f"{name}: no {name_needed} in {name}.log")
    return figures, codes.read_codes(folder / name / "codes.txt")


def main():
    folder, vdd = stimulus.environment("model")
    corner = (float(os.environ["SIGNOFF_GAP_UM"]), float(os.environ["SIGNOFF_OFFSET_UM"]))
    results = characterise.characterise(folder, vdd, [corner, characterise.NOMINAL])

    # the binding case and the nominal 1 um gap with no offset, side by side
    binding = start_training(folder, "train", characterise.parameter_file(folder, corner))
    nominal = start_training(folder, "train_1um", characterise.parameter_file(folder, characterise.NOMINAL), "+train_only")
    figures, trained = finish_training(folder, binding)
    nominal_figures, nominal_trained = finish_training(folder, nominal)

    for name in ("cold_training_us", "warm_wake_words"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    print(f"flagged_bits = {sum(1 for bit in trained.values() if bit['flags'])}")
    print(f"gap1um_flagged_bits = {sum(1 for bit in nominal_trained.values() if bit['flags'])}")
    if "cold_training_us" in nominal_figures:
        print(f"gap1um_cold_training_us = {nominal_figures['cold_training_us']:.6g}")
    settle_ns = results[corner]["dac_settle_ps"] / 1e3
    print(f"dac_settle_ns = {settle_ns:.6g}")
    print(f"dac_settle_margin_ns = {figures['search_wait_words'] * WORD_NS - settle_ns:.6g}")
    for field in ("steer", "vref_even", "vref_odd", "deskew_even", "deskew_odd", "strobe_sel"):
        print(f"bit0_{field} = {trained[0][field]}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
