#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRAIN = ROOT / "build" / "model" / "train"
CASES = ROOT / "tests" / "cases" / "logic"
PROCESSES = 2
WAKE_WORDS_MOST = 32
# a bit that misses a warm wake holds the others back until the wake time-out takes it out of service
MISSED_WAKE_WORDS_MOST = 48

RTL = ["rtl/domcap_pkg.sv"] + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv")
                                     if path.name != "domcap_pkg.sv")
TRAIN_SOURCES = [ROOT / name for name in RTL] + sorted((ROOT / "model").glob("*.sv")) + [ROOT / "tb" / "train_tb.sv"]

BINDING = "tt_gap1.5um_offset8.75um.txt"
# 10 ps peak to peak on every forwarded-clock and strobe edge, 2.5 times the timing budget's jitter
JITTER = "+jitter_ps=10"


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    params: str
    plusargs: tuple = ()
    outcome: str = "trained"  # trained, failed, or ended (either, but never a hang)
    phases: tuple = (0, 0)    # tx_phase, rx_phase: the transmit and receive dividers' start states
    wake_most: int = WAKE_WORDS_MOST


def cases():
    """The logic bench's cases.

    The trained cases share out the 16 divider start phases, so ALIGN meets each phase with
    the spread's unequal skews, and some with a skew, jitter or gap of their own as well. Cases
    about the logic run the model at 4 steps a UI; the jitter cases, which are about the strobe
    phase's timing margin at the extreme corners, at 8."""
    trained = [Case("binding", BINDING, ("+expected_steer=1",))]
    trained += [Case(f"odd_skew{skew:+d}ps", f"tt_gap1.5um_offset8.75um_odd_skew{skew:+d}ps.txt", ("+expected_steer=1",))
                for skew in (-20, -5, 5, 20)]
    trained += [Case(f"jitter_{corner}", f"{corner}_gap1.5um_offset8.75um.txt",
                     ("+expected_steer=1", JITTER, "+steps_per_ui=8"))
                for corner in ("ss_cold", "ff_hot")]
    trained.append(Case("marker_data", BINDING, ("+expected_steer=1", "+marker_data")))
    trained.append(Case("gap1um", "tt_gap1um_offset0um.txt", ("+expected_steer=1",)))
    phases = [(tx, rx) for tx in range(4) for rx in range(4)]
    trained += [Case(f"align_tx{tx}_rx{rx}", BINDING, ("+expected_steer=1",)) for tx, rx in phases[len(trained):]]
    listed = [dataclasses.replace(case, phases=phase) for case, phase in zip(trained, phases, strict=True)]
    listed.append(Case("no_clock", BINDING, ("+no_clock", "+expect_fail"), "failed"))
    listed += [Case(f"offset{offset}um", f"tt_gap1.5um_offset{offset}um.txt",
                    ("+expected_steer=2", "+expected_flags=2", "+flags_at_least", "+may_fail"), "ended")
               for offset in (20, 30, 45)]
    listed.append(Case("no_coupling", "tt_gap100um_offset8.75um.txt", ("+expect_fail", "+any_flag"), "failed"))

    # command sequences: repeated and ignored commands, time-outs and stops, marker-valued data,
    # a bit that misses the wake and a long stay in IDLE; the trained ones take divider phases
    # of their own too
    sequences = [Case(f"train_again{delay}", BINDING, ("+expected_steer=1", f"+train_again={delay}"))
                 for delay in (2, 5, 10)]
    listed.append(Case("steer_timeout", BINDING, ("+expect_fail", "+timeout_stage=1", "+timeout_cycles=400",
                                                  "+expected_flags=1"), "failed"))
    listed.append(Case("deskew_timeout_override", BINDING,
                       ("+expect_fail", "+timeout_stage=3", "+timeout_cycles=60", "+expected_flags=4",
                        "+override_after_fail"), "failed"))
    sequences.append(Case("first_word_marker", BINDING, ("+expected_steer=1", "+first_word_marker")))
    sequences.append(Case("warm_wake_miss", BINDING,
                          ("+expected_steer=1", "+held_warm"), wake_most=MISSED_WAKE_WORDS_MOST))
    sequences.append(Case("cold_entry_miss", BINDING, ("+expected_steer=1", "+held_cold")))
    sequences.append(Case("long_idle", BINDING, ("+expected_steer=1", "+long_idle")))
    listed += [dataclasses.replace(case, phases=phase) for case, phase in zip(sequences, phases[1::2])]
    return listed


# harness output

FIGURES = ("failures", "cold_training_us", "warm_wake_words", "search_wait_words")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
INTEGER = re.compile(r"^\d+$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
FATAL = re.compile(r"%(?:Fatal|Error)|\$fatal|Aborted|Segmentation", re.IGNORECASE)


class OutputError(ValueError):
    pass


def figure_of(line, name, pattern=INTEGER):
    """The value text of `name = value` when the line is one of name's, else None; garbled fails."""
    line = line.strip()
    if line != name and not line.startswith((name + " ", name + "=")):
        return None
    match = FIGURE.match(line)
    if not match or match.group(1) != name or not pattern.match(match.group(2)):
        raise OutputError(f"garbled line '{line}'")
    return match.group(2)


def read_figure(text, name):
    """The one integer `name = value` line of a tool's output; missing, repeated or garbled fails."""
    values = [value for value in (figure_of(line, name) for line in text.splitlines()) if value is not None]
    if len(values) != 1:
        raise OutputError(f"{len(values)} lines of {name}, not one")
    return int(values[0])


def read_run(text):
    """Figures, FAIL lines and cold-training notes of one harness run.

    Returns (figures, fails, notes); figures holds those of FIGURES present, a repeated or
    garbled one raises OutputError."""
    figures, fails, notes = {}, [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL "):
            fails.append(line[5:])
        elif line.startswith("cold_training_us: no value"):
            notes.append(line)
        for name in FIGURES:
            value = figure_of(line, name, NUMBER if name == "cold_training_us" else INTEGER)
            if value is None:
                continue
            if name in figures:
                raise OutputError(f"{name} given twice")
            figures[name] = float(value) if name == "cold_training_us" else int(value)
    return figures, fails, notes


def judge(case, text, status):
    """(passed, why) for one run of the harness."""
    if status != 0:
        fatal = [line.strip() for line in text.splitlines() if FATAL.search(line)]
        return False, f"exit {status}" + (f": {fatal[0]}" if fatal else ", no verdict")
    try:
        figures, fails, notes = read_run(text)
    except OutputError as error:
        return False, str(error)
    if "failures" not in figures:
        return False, "no verdict"
    if figures["failures"] != len(fails):
        return False, f"failures = {figures['failures']} but {len(fails)} FAIL lines"
    if fails:
        more = f" and {len(fails) - 1} more" if len(fails) > 1 else ""
        return False, fails[0] + more
    flagged = any("bits end flagged" in note for note in notes)
    trained = "cold_training_us" in figures or flagged
    failed = any("training failed" in note for note in notes)
    if trained == failed:
        return False, "both trained and failed" if trained else "neither trained nor failed"
    if case.outcome == "trained" and not trained:
        return False, "training did not succeed"
    if case.outcome == "failed" and not failed:
        return False, "training did not fail"
    if failed:
        if "warm_wake_words" in figures:
            return False, "a warm wake after a failed training"
        return True, "training failed and ended"
    if "warm_wake_words" not in figures:
        return False, "no warm wake"
    if figures["warm_wake_words"] > case.wake_most:
        return False, f"warm wake {figures['warm_wake_words']} words, over {case.wake_most}"
    took = "with bits flagged" if flagged else f"in {figures['cold_training_us']:g} us"
    return True, f"trained {took}, warm wake {figures['warm_wake_words']} words"


def stale_by(binary, sources):
    """Sources newer than the binary, or the binary itself when it is missing."""
    if not binary.is_file():
        return [binary]
    built = binary.stat().st_mtime
    return [source for source in sources if source.stat().st_mtime > built]


# runs

def run(command, log_path, cwd):
    """Run a command with its output in log_path; returns (exit status, its cpu seconds)."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_case(case, folder, stale):
    if stale:
        return False, f"{stale[0].relative_to(ROOT)} is newer than build/model/train or missing (make model)", 0.0
    params = CASES / case.params
    if not params.is_file():
        return False, f"no parameter file {params.relative_to(ROOT)}", 0.0
    out = folder / case.name
    out.mkdir(parents=True, exist_ok=True)
    plusargs = case.plusargs + (f"+tx_phase={case.phases[0]}", f"+rx_phase={case.phases[1]}",
                                f"+wake_most={case.wake_most}")
    # at 4 steps a UI the model's decisions, quantised to 19.5 ps, came after the slicer clock's falling
    # edge once the slicer's clock-to-q reached 48.6 ps at tt
    if not any(arg.startswith("+steps_per_ui=") for arg in plusargs):
        plusargs += ("+steps_per_ui=8",)
    status, cpu = run([str(TRAIN), f"+params={params}", f"+out={out}", *plusargs], folder / f"{case.name}.log", out)
    passed, why = judge(case, (folder / f"{case.name}.log").read_text(), status)
    return passed, why, cpu


# reset_tb's checks: both resets held, then after tx_logic's release, then after rx_logic's
RESET_CHECKS = ("reset_unknowns_held", "reset_unknowns_tx_released", "reset_unknowns_rx_released")
# cycles of each clock the released logic runs on, counted by reset_tb after each release
RESET_CYCLES = ("tx_release_tx_clk_cycles", "rx_release_rx_clk_cycles", "rx_release_ctl_clk_cycles")
RELEASE_CYCLES_LEAST = 1000


def read_reset(text):
    """reset_unknowns of reset_tb's output: the sum of its held and released checks.

    Every figure must be given once and whole, each release must have run at least
    RELEASE_CYCLES_LEAST cycles of each clock, and reset_unknowns must be the checks' sum;
    otherwise OutputError."""
    if read_figure(text, "output_bits") == 0:
        raise OutputError("no output bits checked")
    for name in RESET_CYCLES:
        cycles = read_figure(text, name)
        if cycles < RELEASE_CYCLES_LEAST:
            raise OutputError(f"{name} = {cycles}, fewer than {RELEASE_CYCLES_LEAST}")
    checks = [read_figure(text, name) for name in RESET_CHECKS]
    total = read_figure(text, "reset_unknowns")
    if total != sum(checks):
        raise OutputError(f"reset_unknowns = {total} but the checks sum to {sum(checks)}")
    return total


def reset_test(folder):
    binary = folder / "reset_tb.vvp"
    status, cpu = run(["iverilog", "-g2012", "-o", str(binary), *RTL, "tb/reset_tb.sv"], folder / "reset_build.log", ROOT)
    if status != 0:
        raise OutputError(f"iverilog exited {status}, see reset_build.log")
    status, more = run(["vvp", "-n", str(binary)], folder / "reset.log", folder)
    if status != 0:
        raise OutputError(f"vvp exited {status}, see reset.log")
    return read_reset((folder / "reset.log").read_text()), cpu + more


def synthesis(folder):
    status, cpu = run(["sh", "tb/synth.sh", str(folder / "synth")], folder / "synth.log", ROOT)
    value = read_figure((folder / "synth.log").read_text(), "synthesis_failures")
    if (value == 0) != (status == 0):
        raise OutputError(f"synth.sh exited {status} with synthesis_failures = {value}")
    return value, cpu


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def one_case(name, folder, stale):
    """Run one named case alone; exit 1 if it fails."""
    chosen = [case for case in cases() if case.name == name]
    if not chosen:
        sys.exit(f"logic: no case {name}")
    passed, why, cpu = run_case(chosen[0], folder, stale)
    print(f"case {name} {'passes' if passed else 'fails'}: {why}, {cpu:.1f} cpu s")
    if not passed:
        sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stale = stale_by(TRAIN, TRAIN_SOURCES)
    if len(sys.argv) == 3 and sys.argv[1] == "--case":
        one_case(sys.argv[2], folder, stale)
        return
    if len(sys.argv) != 1:
        sys.exit("usage: logic.py [--case NAME]")
    listed = cases()
    # longest first
    order = sorted(listed, key=lambda case: "+steps_per_ui=8" not in case.plusargs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        synth = pool.submit(synthesis, folder)
        runs = {case.name: pool.submit(run_case, case, folder, stale) for case in order}
        reset = pool.submit(reset_test, folder)

    failed = 0
    cases_cpu = 0.0
    for case in listed:
        try:
            passed, why, cpu = runs[case.name].result()
        except OSError as error:
            passed, why, cpu = False, f"could not run: {error}", 0.0
        failed += not passed
        cases_cpu += cpu
        print(f"{case.name} (phases {case.phases[0]} {case.phases[1]}): {'pass' if passed else 'fail'}, {why}, "
              f"{cpu:.1f} cpu s")
    print(f"cases = {len(listed)}")
    print(f"failures = {failed}")
    print(f"cases_cpu_seconds = {cases_cpu:.1f}")
    broken = []
    for name, future in (("reset_unknowns", reset), ("synthesis_failures", synth)):
        try:
            value, cpu = future.result()
            print(f"{name} = {value}")
            print(f"{name.split('_')[0]}_cpu_seconds = {cpu:.1f}")
        except (OutputError, OSError) as error:
            print(f"{name}: no value, {error}")
            broken.append(name)
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    if broken or stale:
        sys.exit(1)


if __name__ == "__main__":
    main()
