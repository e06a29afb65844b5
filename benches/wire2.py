#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stimulus  # noqa: E402

CONFIG = ROOT / "signoff" / "domcap.toml"
OUTPUT = ROOT / "build" / "wire2"
REPORT = ROOT / "doc" / "wire2.rst"

BENCHES = ("lane", "deskew", "slicer", "framing")
SCALES = ("1", "2")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# printed figures without a row of their own that the table shows
EXTRA = {
    "lane": ("even_margin_mv", "odd_margin_mv", "even_early_ui", "even_late_ui", "odd_early_ui", "odd_late_ui",
             "energy_tx_pj_per_bit", "energy_rx_pj_per_bit", "energy_clock_pj_per_bit", "rx_amp_gain"),
    "deskew": ("delay_code0_ps", "min_step_ps"),
    "slicer": ("raw_offset_sigma_mv", "late_decisions"),
    "framing": ("settle_ps_max", "hold_ps_min"),
}

# rows that stay missed with doubled wire loads, and why
SLICER_MEMORY = ("the slicer bench stops at ss_cold and ss_hot with doubled wire loads because the slicer's "
                 "decision follows the one before it (doc/design_notes.rst, \"Slicer decision memory with doubled "
                 "wire loads\"); six variants did not mend it and the slicer is unchanged")
SLICER_SPEED = ("the slicer's 20 mV decision takes longer than 40 ps at tt and ss at either scale; the row is in "
                "signoff/pending (doc/design_notes.rst, \"Slicer resolution with the double-tail comparator\" and "
                "\"Slicer resolution over the reference span\")")
LANE_SLOW = ("with doubled wire loads the lane bench stops in its characterisation at both ss corners: the even "
             "deskew line's sweep loses clock pulses with the 54 % high phase (84.5 ps at ss_cold, 84.7 ps at "
             "ss_hot) that the slew-limited receive spine leaves it, the duty tolerance that the 15-stage line gave "
             "up for its shorter delay (signoff/pending, deskew_duty; doc/design_notes.rst, \"Codes held across the "
             "temperature range\"). With the 31-stage line the bench got further and stopped at ss_cold in "
             "training, on the odd slicer's late decision, and at ss_hot on rx_clkb's 49 ps high phase "
             "(doc/design_review.rst, W3 and W4)")
REASONS = {
    **dict.fromkeys(("prbs_corners", "prbs_corners_bits", "eye_height_slow", "eye_width_slow", "model_eye_agreement",
                     "baseline_drift", "rx_amp_gain_min", "rx_amp_gain_max", "rx_amp_linearity", "centring_error",
                     "held_codes_errors", "held_codes_bits", "held_codes_margin"),
                    LANE_SLOW),
    "threshold_error": SLICER_MEMORY,
    "slicer_seeds": SLICER_MEMORY,
    "slicer_mismatch_acts": SLICER_MEMORY,
    "slicer_resolve_low": SLICER_SPEED,
    "slicer_resolve_high": SLICER_SPEED,
}

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) wire_scale=(?P<scale>[\d.]+): (?P<figures>.*?)"
                      r"(?: and \d+ more)?$")
RUN_LOGS = ("command.log", "run.log")
ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.+)$")
WHERE = re.compile(r"^(?P<value>.*?):? at (?P<where>\S+ wire_scale=[\d.]+)")


def scale_name(text):
    """'2.0' or '2' as '2'."""
    value = float(text)
    if value <= 0:
        raise ValueError(f"wire_scale {text} is not positive")
    return f"{value:g}"


def figures(text):
    """'a=1, b=2.5, c=1e-9..2e-9' as {'a': 1.0, 'b': 2.5, 'c': (1e-9, 2e-9)}, a vector given by its
    first and last values; any other item fails."""
    values = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        ends = value.split("..")
        numbers = all(stimulus.NUMBER.fullmatch(end) for end in ends)
        if not equals or not name.isidentifier() or len(ends) > 2 or not numbers:
            raise ValueError(f"figure {item!r} is not name=number")
        values[name] = float(ends[0]) if len(ends) == 1 else (float(ends[0]), float(ends[1]))
    return values


def read_sim(text, bench):
    """Figures of each run and the verdict on each row from what signoff sim printed for one bench:
    runs {(corner, scale): figures or the line that did not parse}, rows {row: (status, value, where)}."""
    runs, rows = {}, {}
    for line in text.splitlines():
        run = RUN_LINE.match(line)
        if run and run["bench"] == bench:
            key = (run["corner"], scale_name(run["scale"]))
            try:
                runs[key] = figures(run["figures"])
            except ValueError:
                runs[key] = line
            continue
        row = ROW_LINE.match(line)
        if row:
            where = WHERE.match(row["rest"])
            rows[row["row"]] = ((row["status"], where["value"], where["where"]) if where
                                else (row["status"], row["rest"], ""))
    return runs, rows


def log_figures(text):
    """Every 'name = number' line of a run's own log; signoff sim shortens long lists of figures."""
    values = {}
    for line in text.splitlines():
        match = stimulus.FIGURE.match(line)
        if match and stimulus.NUMBER.fullmatch(match.group(2)):
            values[match.group(1)] = float(match.group(2))
    return values


def keep_run_logs(bench, scale):
    """Copy each run's own log out of signoff sim's folder, which the next sim of the bench empties."""
    kept = OUTPUT / f"{bench}_wire_scale_{scale}"
    kept.mkdir(parents=True, exist_ok=True)
    for folder in (ROOT / "build" / "signoff" / f"domcap.sim.{bench}" / "spec" / bench).glob("*_wire_scale_*"):
        for name in RUN_LOGS:
            if (folder / name).is_file():
                (kept / f"{folder.name.split('_wire_scale_')[0]}.log").write_text((folder / name).read_text())
                break


def config_rows(config=CONFIG):
    """(row, bench, figure, limit, unit) of every row of the configuration and its includes on BENCHES."""
    specs, pending = [], [Path(config)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        specs += data.get("spec", [])
    rows = []
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        if bench not in BENCHES:
            continue
        bounds = [f"at least {spec['min']:g}"] if "min" in spec else []
        bounds += [f"at most {spec['max']:g}"] if "max" in spec else []
        rows.append((spec["name"], bench, figure, " and ".join(bounds), spec.get("unit", "")))
    return rows


def simulate(bench, scale, folder):
    """signoff sim of one bench at every corner with the wire loads scaled; its output is kept."""
    started = time.monotonic()
    result = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--at", f"wire_scale={scale}"],
                            cwd=ROOT, capture_output=True, text=True)
    log = folder / f"{bench}_wire_scale_{scale}.log"
    log.write_text(result.stdout + result.stderr)
    keep_run_logs(bench, scale)
    return result.stdout, time.monotonic() - started


def cpu_minutes(run):
    if "cpu_minutes" in run:
        return run["cpu_minutes"]
    if "cpu_seconds" in run:
        return run["cpu_seconds"] / 60
    raise ValueError("the run printed no cpu time")


def cell(runs, key, figure):
    run = runs.get(key)
    if run is None:
        return "no run"
    if isinstance(run, str):
        return "failed"
    if figure not in run:
        return "no value"
    if isinstance(run[figure], tuple):
        return "{:.4g}..{:.4g}".format(*run[figure])
    return f"{run[figure]:.4g}"


def list_table(header, lines, widths=None):
    text = ".. list-table::\n   :header-rows: 1\n"
    if widths:
        text += f"   :widths: {' '.join(str(width) for width in widths)}\n"
    text += "\n"
    for line in [header] + lines:
        text += "".join(("   * - " if index == 0 else "     - ") + (item or " ") + "\n"
                        for index, item in enumerate(line))
    return text


def report(results, rows, sources, walls):
    """doc/wire2.rst from results {bench: {scale: (runs, verdicts)}}."""
    text = ("Doubled wire loads\n==================\n\n"
            ".. generated by benches/wire2.py (make wire2); edit the script, not this file\n\n"
            "Every wire load of the slice scales with wire_scale, so doubling it stands in for layout parasitics "
            "that are twice the estimate. The lane, deskew, slicer and framing benches were run with signoff sim "
            "at the five corners with wire_scale 1 and 2 by benches/wire2.py (make wire2), on the trees that "
            "the table of CPU time names. Every figure comes from the schematic. The lane at each scale trains on the model "
            "characterised at that scale, so its codes follow the wire loads.\n\n")

    text += "Rows\n----\n\nThe verdict and worst value of each row are as signoff sim printed them for each scale.\n\n"
    lines = []
    for row, bench, figure, limit, unit in rows:
        line = [f"``{row}``", f"{limit} {unit}".strip()]
        for scale in SCALES:
            verdict = results[bench][scale][1].get(row)
            if verdict:
                line += [f"{verdict[1]} at {verdict[2].split()[0]}" if verdict[2] else verdict[1], verdict[0]]
            else:
                line += ["no verdict", " "]
        lines.append(line)
    text += list_table(["Row", "Limit", "Worst, wire_scale 1", "Verdict", "Worst, wire_scale 2", "Verdict"],
                       lines, [22, 14, 20, 14, 20, 14]) + "\n"

    missed = [row for row, bench, *_ in rows
              if any(not results[bench][scale][1].get(row, ("missed",))[0].startswith("met") for scale in SCALES)]
    if missed:
        text += "Rows not met at one scale or both:\n\n"
        grouped = {}
        for row in missed:
            grouped.setdefault(REASONS.get(row, "no reason is recorded yet"), []).append(f"``{row}``")
        text += "".join(f"* {', '.join(rows)}: {reason}\n" for reason, rows in grouped.items()) + "\n"

    failed = [f"* {bench} at {corner}, wire_scale {scale}: {run.split(': ', 1)[-1]}\n"
              for bench in BENCHES for scale in SCALES
              for (corner, _), run in sorted(results[bench][scale][0].items()) if isinstance(run, str)]
    if failed:
        text += "Runs that printed no figures, as signoff sim reported them:\n\n" + "".join(failed) + "\n"

    text += "Figures by corner\n-----------------\n\nEach cell gives the figure with wire_scale 1, then 2.\n\n"
    for bench in BENCHES:
        names = [figure for _, row_bench, figure, _, _ in rows if row_bench == bench]
        names += [name for name in EXTRA.get(bench, ()) if name not in names]
        names = list(dict.fromkeys(names))
        lines = [[f"``{bench}.{name}``"] + [" / ".join(cell(results[bench][scale][0], (corner, scale), name)
                                                     for scale in SCALES) for corner in CORNERS]
                 for name in names]
        text += f"{bench}\n{'~' * len(bench)}\n\n" + list_table(["Figure", *CORNERS], lines) + "\n"

    text += ("CPU time\n--------\n\nCPU minutes are those that the runs with figures printed; signoff sim runs a "
             "bench's corners side by side, and make wire2 runs the four benches together.\n\n")
    lines = []
    for bench in BENCHES:
        line = [bench, sources[bench]]
        for scale in SCALES:
            runs = [run for run in results[bench][scale][0].values() if isinstance(run, dict)]
            if not results[bench][scale][0]:
                line += ["not run", "not run"]
                continue
            try:
                line.append(f"{sum(cpu_minutes(run) for run in runs):.1f} in {len(runs)} runs")
            except ValueError:
                line.append("not in the kept output")
            line.append(f"{walls[bench][scale] / 60:.1f}")
        lines.append(line)
    text += list_table(["Bench", "Tree", "CPU minutes, wire_scale 1", "Wall minutes", "CPU minutes, wire_scale 2",
                        "Wall minutes"], lines)
    return text


def source_tree():
    """The commit the run was made on, and whether tracked files differed from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    if head.returncode or dirty.returncode:
        raise RuntimeError("git cannot name the tree")
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="lane, deskew, slicer and framing with wire_scale 1 and 2")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run only this bench (repeatable) and keep the others' last runs")
    parser.add_argument("--report-only", action="store_true", help="rewrite the report from the kept logs")
    args = parser.parse_args()
    OUTPUT.mkdir(parents=True, exist_ok=True)
    chosen = () if args.report_only else tuple(args.bench or BENCHES)
    if chosen:
        source = source_tree()
        for bench in chosen:
            (OUTPUT / f"{bench}.source").write_text(source + "\n")
        # one bench's runs share a folder, so the two scales run one after the other
        for scale in SCALES:
            with concurrent.futures.ThreadPoolExecutor(len(chosen)) as pool:
                jobs = {bench: pool.submit(simulate, bench, scale, OUTPUT) for bench in chosen}
                for bench, job in jobs.items():
                    (OUTPUT / f"{bench}_wire_scale_{scale}.wall").write_text(f"{job.result()[1]:.1f}\n")

    results, sources, walls, problems = {}, {}, {bench: {} for bench in BENCHES}, []
    for bench in BENCHES:
        results[bench] = {}
        source = OUTPUT / f"{bench}.source"
        sources[bench] = source.read_text().strip() if source.is_file() else "not run"
        for scale in SCALES:
            log, wall = (OUTPUT / f"{bench}_wire_scale_{scale}.{kind}" for kind in ("log", "wall"))
            if not (log.is_file() and wall.is_file()):
                problems.append(f"{bench} wire_scale {scale}: no run kept in {OUTPUT.relative_to(ROOT)}")
                results[bench][scale], walls[bench][scale] = ({}, {}), float("nan")
                continue
            walls[bench][scale] = float(wall.read_text())
            runs, verdicts = read_sim(log.read_text(), bench)
            for (corner, _), run in runs.items():
                kept = OUTPUT / f"{bench}_wire_scale_{scale}" / f"{corner}.log"
                if isinstance(run, dict) and kept.is_file():
                    run |= {name: value for name, value in log_figures(kept.read_text()).items() if name not in run}
            results[bench][scale] = (runs, verdicts)
            for corner in CORNERS:
                run = runs.get((corner, scale))
                if not isinstance(run, dict):
                    problems.append(f"{bench} {corner} wire_scale {scale}: " + (run or "no figures printed"))
    REPORT.write_text(report(results, config_rows(), sources, walls))
    print(f"wrote {REPORT.relative_to(ROOT)}")
    if problems:
        sys.exit("wire2: runs without figures:\n" + "\n".join(problems))


if __name__ == "__main__":
    os.chdir(ROOT)
    main()
