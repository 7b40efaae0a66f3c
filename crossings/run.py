#!/usr/bin/env python3
# =============================================================================
# run.py  shortest bench of each block at every crossed corner
# =============================================================================

import argparse
import concurrent.futures
import csv
import datetime
import math
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = pathlib.Path("crossings/crossings.toml")
BENCHES = ["sf_twin", "startup", "ota_loop", "settling", "level_cross",
           "charge_nl", "noise", "small_step"]
WORKERS = 2

FIGURES = re.compile(r"^(\S+) (\S+)(?: vdd=\S+)?: (.*)$")
ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")
JUDGED = re.compile(r"^(\S+)\s*(.*?) \((.*)\) at .*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^{NUMBER}(?:\.\.{NUMBER})?$")


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def rows_of(path):
    # rows of a configuration and of everything it includes
    data = load(path)
    rows = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        rows.update(rows_of(pathlib.Path(included)))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def corners_of(path, wanted):
    # own corners of the crossings file, or named ones from the whole chain
    data = load(path)
    own = data.get("corner", [])
    if not wanted:
        return [(corner["name"], corner["vdd"]) for corner in own]
    found = {}
    def collect(config):
        part = load(config)
        includes = part.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            collect(pathlib.Path(included))
        for corner in part.get("corner", []):
            found[corner["name"]] = corner["vdd"]
    collect(path)
    missing = [name for name in wanted if name not in found]
    if missing:
        sys.exit(f"crossings: no corner {', '.join(missing)} in {path}")
    return [(name, found[name]) for name in wanted]


# -----------------------------------------------------------------------------
# One bench at one corner
# -----------------------------------------------------------------------------

def run(job):
    corner, vdd, bench, out = job
    folder = out / "runs" / corner / bench
    folder.mkdir(parents=True, exist_ok=True)
    log = out / "runs" / corner / f"{bench}.log"

    # vdd is passed again so that a row's own supply does not move the run
    # off the crossing (level_shift_crossed_supplies sets vdd = 3.6)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner,
               "--at", f"vdd={vdd}", "--out", str(folder)]
    result = subprocess.run(command, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    return corner, bench, result.returncode, result.stdout, log


def parse(bench, corner, returncode, text, bench_rows):
    figures = {}
    judged = {}
    problems = []
    for line in text.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            if "=" not in match.group(3):
                problems.append(match.group(3))
                continue
            for pair in match.group(3).split(", "):
                name, _, value = pair.partition("=")
                if not VALUE.match(value.strip()):
                    problems.append(f"unread figure '{pair}'")
                    continue
                figures[name.strip()] = value.strip()
            continue
        match = ROW.match(line)
        if match:
            name, status, rest = match.groups()
            if status == "not measured":
                problems.append(f"row {name} not measured: {rest}")
                continue
            detail = JUDGED.match(rest)
            if not detail:
                problems.append(f"row {name}: unread verdict '{rest}'")
                continue
            judged[name] = (status, detail.group(1), detail.group(2), detail.group(3))

    # every row of the bench must have been judged
    for name in bench_rows:
        if name not in judged and not any(name in problem for problem in problems):
            problems.append(f"row {name} not judged")
    if not figures:
        problems.append("no figures printed")
    missed = any(status == "missed" for status, *_ in judged.values())
    if returncode not in (0, 1) or (returncode == 1 and not missed):
        problems.append(f"signoff sim exit {returncode}")
    return figures, judged, problems


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def note_of(row, corner):
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if "corners" in row and corner not in row["corners"]:
        notes.append("row held at " + ", ".join(row["corners"]))
    return "; ".join(notes)


# -----------------------------------------------------------------------------
# Step response against loop gain
# -----------------------------------------------------------------------------

def second_order(margin_deg, crossing_hz):
    """Overshoot in % and 10-90 % rise in ns of the closed loop of
    T = wu / (s (1 + s / p2)) with the given margin and crossing."""
    wc = 2 * math.pi * crossing_hz
    if margin_deg >= 90:
        return 0.0, 1e9 * math.log(9) / wc
    ratio = math.tan(math.radians(90 - margin_deg))
    p2 = wc / ratio
    wn = math.sqrt(wc * math.sqrt(1 + ratio * ratio) * p2)
    zeta = p2 / (2 * wn)
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta)) if zeta < 1 else 0.0

    # rise from the closed-form step, stepped at 1/2000 of 1/wn
    def response(t):
        if abs(zeta - 1) < 1e-9:
            return 1 - (1 + wn * t) * math.exp(-wn * t)
        if zeta < 1:
            wd = wn * math.sqrt(1 - zeta * zeta)
            return 1 - math.exp(-zeta * wn * t) * (math.cos(wd * t)
                                                  + zeta * wn / wd * math.sin(wd * t))
        root = wn * math.sqrt(zeta * zeta - 1)
        s1, s2 = -zeta * wn + root, -zeta * wn - root
        return 1 + (s2 * math.exp(s1 * t) - s1 * math.exp(s2 * t)) / (s1 - s2)
    step = 1 / (2000 * wn)
    t, t10 = 0.0, None
    while True:
        t += step
        value = response(t)
        if t10 is None and value >= 0.1:
            t10 = t
        if value >= 0.9:
            return overshoot, 1e9 * (t - t10)


def margin_from_rise(rise_ns, crossing_hz):
    # the margin whose two-pole loop rises in rise_ns, by bisection; the
    # rise shortens steadily as the margin falls from 90 to 30 degrees
    if rise_ns >= second_order(90, crossing_hz)[1]:
        return ">= 90"
    low, high = 30.0, 90.0
    if rise_ns <= second_order(low, crossing_hz)[1]:
        return "< 30"
    for _ in range(40):
        middle = (low + high) / 2
        if second_order(middle, crossing_hz)[1] < rise_ns:
            low = middle
        else:
            high = middle
    return f"{(low + high) / 2:.1f}"


def provenance():
    # which tree made the figures, for the generated tables
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = " with uncommitted changes" if dirty else ""
    return (f"Generated by crossings/run.py (make crossings) on {stamp} from commit "
            f"{commit}{state}. Do not edit; rerun to renew.\n\n")


def stability(lines, corners, out):
    values = {(line[0], line[1], line[2]): line[3] for line in lines if line[2]}
    table = []
    for corner in corners:
        for phase, prefix, margin, crossing in (
                ("gain 1", "", "phase_margin_deg", "crossing_mhz"),
                ("reset", "reset_", "reset_margin_deg", "reset_crossing_mhz")):
            keys = [(corner, "ota_loop", margin), (corner, "ota_loop", crossing),
                    (corner, "small_step", prefix + "overshoot_pct"),
                    (corner, "small_step", prefix + "rise_ns")]
            if not all(key in values for key in keys):
                table.append(f"| {corner} | {phase} | failed | | | | | | |")
                continue
            pm, fc, os_measured, rise_measured = (float(values[key]) for key in keys)
            os_expected, rise_expected = second_order(pm, 1e6 * fc)
            table.append(f"| {corner} | {phase} | {pm:.1f} | {fc:.2f} | {os_expected:.2f} | "
                         f"{os_measured:.3f} | {rise_expected:.1f} | {rise_measured:.1f} | "
                         f"{margin_from_rise(rise_measured, 1e6 * fc)} |")
    with open(out / "stability.md", "w") as handle:
        handle.write("# Small step against loop gain\n\n" + provenance() +
                     "Expected figures are those of a two-pole loop with the measured margin "
                     "and crossing; the last column is the margin of the two-pole loop "
                     "that rises as measured at that crossing.\n\n"
                     "| corner | phase | margin deg | crossing MHz | expected overshoot % | "
                     "overshoot % | expected rise ns | rise ns | margin from rise deg |\n"
                     "|---|---|---|---|---|---|---|---|---|\n")
        handle.write("\n".join(table) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--corners", default="",
                        help="comma-separated corners; default: the crossings")
    parser.add_argument("--benches", default=",".join(BENCHES))
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    wanted = [name for name in arguments.corners.split(",") if name]
    corners = corners_of(CONFIG, wanted)
    benches = [name for name in arguments.benches.split(",") if name]
    rows = rows_of(CONFIG)

    # two ngspice at once
    jobs = [(corner, vdd, bench, out) for corner, vdd in corners for bench in benches]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner, bench, returncode, text, log in pool.map(run, jobs):
            bench_rows = [name for name, row in rows.items()
                          if row["figure"].split(".")[0] == bench]
            results[corner, bench] = parse(bench, corner, returncode, text, bench_rows) + (log,)
            print(f"{corner:18} {bench:12} {'failed' if results[corner, bench][2] else 'done'}",
                  flush=True)

    # long table, one line per figure and row
    lines = []
    failures = []
    for corner, _ in corners:
        for bench in benches:
            figures, judged, problems, log = results[corner, bench]
            if problems:
                failures.append((corner, bench, "; ".join(problems), log))
                lines.append([corner, bench, "", "", "", "", "", "failed", "; ".join(problems)])
            for figure, value in figures.items():
                figure_rows = [name for name, row in rows.items()
                               if row["figure"] == f"{bench}.{figure}"]
                if not figure_rows:
                    lines.append([corner, bench, figure, value, "", "", "", "no row", ""])
                for name in figure_rows:
                    if name not in judged:
                        continue
                    status, _, unit, limit = judged[name]
                    lines.append([corner, bench, figure, value, unit, name, limit, status,
                                  note_of(rows[name], corner)])

    header = ["corner", "bench", "figure", "value", "unit", "row", "limit", "verdict", "note"]
    with open(out / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(lines)

    # one matrix per bench for reading
    with open(out / "results.md", "w") as handle:
        names = [corner for corner, _ in corners]
        handle.write("# Benches at the crossed corners\n\n" + provenance())
        handle.write("A value marked (missed) misses its row. A limit notes a stretch row, "
                     "and a row that the sign-off holds at other corners only.\n")
        for bench in benches:
            handle.write(f"\n## {bench}\n\n| figure | limit | " + " | ".join(names) + " |\n")
            handle.write("|---|---|" + "---|" * len(names) + "\n")
            order = []
            for corner in names:
                for figure in results[corner, bench][0]:
                    if figure not in order:
                        order.append(figure)
            for figure in order:
                limits = sorted({line[6] + (f" ({line[8]})" if line[8] else "")
                                 for line in lines
                                 if line[1] == bench and line[2] == figure and line[6]})
                cells = []
                for corner in names:
                    marks = [line for line in lines if line[0] == corner
                             and line[1] == bench and line[2] == figure]
                    if not marks:
                        cells.append("failed")
                        continue
                    cell = marks[0][3]
                    if any(mark[7] == "missed" for mark in marks):
                        stretch_only = all("stretch" in mark[8] for mark in marks
                                           if mark[7] == "missed")
                        cell += " (missed stretch)" if stretch_only else " (missed)"
                    cells.append(cell)
                handle.write(f"| {figure} | {'; '.join(limits)} | " + " | ".join(cells) + " |\n")
        if failures:
            handle.write("\n## Failed runs\n\n")
            for corner, bench, reason, log in failures:
                handle.write(f"- {corner} {bench}: {reason} (log {log})\n")

    if "ota_loop" in benches and "small_step" in benches:
        stability(lines, [corner for corner, _ in corners], out)

    missed = [line for line in lines if line[7] == "missed"]
    print(f"{len(lines)} lines in {out / 'results.csv'}, {len(missed)} missed, "
          f"{len(failures)} failed runs")
    for corner, bench, reason, log in failures:
        print(f"failed: {corner} {bench}: {reason}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
