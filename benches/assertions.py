#!/usr/bin/env python3
import concurrent.futures
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ROOT / "tests" / "faults" / "assertions"
OUTPUT = ROOT / "build" / "assertions"
SOURCES = ("rtl", "model", "tb", "Makefile", "benches", "tests/cases/logic")
BUILDS = 4
STEP_SECONDS = 3600
# each copy's binary runs one case, so the build time outweighs what optimisation saves in the run
OPTIMISE = "OPTIMISE=-O0"

FAILURE = re.compile(r"%Error: \S+:\d+: Assertion failed in (\S+):")
KEY = re.compile(r"^(assertion|case): (\S+)$")
BANNER = "Deliberate test bug:"


class Result(NamedTuple):
    name: str
    assertion: str
    case: str
    fired: bool
    why: str
    cpu: float


def read_header(patch):
    """(assertion, case) from the key lines above a patch's diff.

    The patch must open with the test-bug banner and give each key once; otherwise ValueError."""
    lines = patch.read_text().splitlines()
    if not lines or not lines[0].startswith(BANNER):
        raise ValueError(f"does not open with '{BANNER}'")
    keys = {}
    for line in lines:
        if line.startswith(("--- ", "diff ")):
            break
        match = KEY.match(line)
        if match:
            if match.group(1) in keys:
                raise ValueError(f"{match.group(1)} given twice")
            keys[match.group(1)] = match.group(2)
    missing = [key for key in ("assertion", "case") if key not in keys]
    if missing:
        raise ValueError(f"no {missing[0]} line above the diff")
    return keys["assertion"], keys["case"]


def failed_assertions(text):
    """Labels of the assertions that a Verilator log reports as failed, in order."""
    labels = []
    for line in text.splitlines():
        match = FAILURE.search(line)
        if match:
            labels.append(match.group(1).rsplit(".", 1)[-1])
    return labels


def judge(log, label):
    """(fired, why) for the log of a patched run; a missing or empty log has not fired."""
    if not log.is_file():
        return False, f"no log {log}"
    text = log.read_text(errors="replace")
    if not text.strip():
        return False, f"empty log {log}"
    labels = failed_assertions(text)
    if label in labels:
        return True, "fired"
    if labels:
        return False, f"{labels[0]} fired instead"
    return False, "no assertion failed"


def run(command, log_path, cwd):
    """Run a command in its own session with its output in log_path.

    Returns (exit status, cpu seconds of it and its children, timed out)."""
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "SIGNOFF_DIR")}
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment, start_new_session=True)
        expired = threading.Event()

        def stop():
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                return
            expired.set()

        timer = threading.Timer(STEP_SECONDS, stop)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, expired.is_set()


def copy_tree(folder):
    for source in SOURCES:
        target = folder / source
        target.parent.mkdir(parents=True, exist_ok=True)
        if (ROOT / source).is_dir():
            shutil.copytree(ROOT / source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(ROOT / source, target)


def plant(patch):
    name = patch.name.removesuffix(".patch")
    try:
        assertion, case = read_header(patch)
    except (ValueError, OSError) as error:
        return Result(name, "?", "?", False, str(error), 0.0)
    folder = OUTPUT / name
    try:
        copy_tree(folder)
    except OSError as error:
        return Result(name, assertion, case, False, f"could not copy the tree: {error}", 0.0)

    # the run stops on the assertion, so its exit status says nothing and only the case log is judged
    steps = (("patch", ["patch", "-p1", "--batch", "--fuzz=0", "-i", str(patch)]),
             ("build", ["make", "build/model/train", OPTIMISE]),
             ("run", [sys.executable, "benches/logic.py", "--case", case]))
    cpu = 0.0
    for step, command in steps:
        try:
            status, seconds, timed_out = run(command, folder / f"{step}.log", folder)
        except OSError as error:
            return Result(name, assertion, case, False, f"{step} could not start: {error}", cpu)
        cpu += seconds
        if timed_out:
            return Result(name, assertion, case, False, f"{step} timed out after {STEP_SECONDS} s", cpu)
        if step != "run" and status != 0:
            return Result(name, assertion, case, False, f"{step} exited {status}, see {folder / step}.log", cpu)

    fired, why = judge(folder / "build" / "logic" / f"{case}.log", assertion)
    return Result(name, assertion, case, fired, why, cpu)


def main():
    if len(sys.argv) != 1:
        sys.exit("usage: assertions.py")
    patches = sorted(PATCHES.glob("*.patch"))
    if not patches:
        print(f"no patches in {PATCHES.relative_to(ROOT)}")
        sys.exit(1)
    shutil.rmtree(OUTPUT, ignore_errors=True)
    OUTPUT.mkdir(parents=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=BUILDS) as pool:
        results = list(pool.map(plant, patches))

    for result in results:
        verdict = "fired" if result.fired else f"not fired, {result.why}"
        print(f"{result.name}: {result.assertion} in case {result.case}, {verdict}, {result.cpu:.1f} cpu s")
    fired = sum(result.fired for result in results)
    print(f"assertions_fired = {fired}")
    print(f"assertions_planted = {len(results)}")
    print(f"assertions_cpu_seconds = {sum(result.cpu for result in results):.1f}")
    if fired != len(results):
        sys.exit(1)


if __name__ == "__main__":
    main()
