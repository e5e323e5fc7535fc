#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.md.

python3 tb/crossings.py [-j 1|2] [BENCH ...] reruns the named benches (default: all) at every
crossing and rewrites the document from every run kept under build/crossings.
"""

import concurrent.futures
import csv
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "tb/crossings.toml"
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"

# wake goes last: a full-macro transient of about 10 CPU minutes a corner
BENCHES = ["comparator", "comp_offset", "comp_delay", "stg", "gboost", "wake"]
CORNERS = {
    "ss_cold": "ss, 1.08 V, -40 C, passives wcs",
    "ff_hot_low": "ff, 1.08 V, 85 C, passives bcs",
    "ss_rc_bcs": "ss, 1.2 V, 27 C, passives bcs",
    "ff_rc_wcs": "ff, 1.2 V, 27 C, passives wcs",
}

def command(bench, corner):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(OUT / bench / corner),
            "-j", "1"]


def simulate(bench, corner):
    folder = OUT / bench / corner
    started = datetime.datetime.now(datetime.timezone.utc)
    process = subprocess.Popen(command(bench, corner), cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(output)
    record = {"bench": bench, "corner": corner, "returncode": process.returncode,
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
              "date": started.strftime("%Y-%m-%d %H:%M UTC"),
              "command": " ".join(command(bench, corner)[:6])}
    (folder / "run.json").write_text(json.dumps(record, indent=1))
    print(f"{bench} {corner}: exit {process.returncode}, {record['cpu_s']} CPU s", flush=True)
    return record


def rows(folder):
    """Rows of the bench as signoff judged them at this corner: (row, limit, figure, unit, status)."""
    table = folder / "spec/table.md"
    values = folder / "spec/values.csv"
    if not table.is_file() or not values.is_file():
        return []
    with values.open() as handle:
        names = list(dict.fromkeys(line["row"] for line in csv.DictReader(handle)))
    found = []
    lines = [line for line in table.read_text().splitlines() if line.startswith("| ")][1:]
    for name, line in zip(names, lines):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found.append((name, cells[1], cells[2], cells[3], cells[7]))
    return found


def figures(folder, bench, corner):
    """The figures line that signoff sim prints for the run."""
    log = folder / "sim.log"
    pattern = re.compile(rf"{re.escape(bench)} {re.escape(corner)}: (.*)")
    for line in log.read_text().splitlines() if log.is_file() else []:
        match = pattern.fullmatch(line.strip())
        if match:
            return match[1]
    return ""


def write_doc():
    records = []
    for bench in BENCHES:
        for corner in CORNERS:
            path = OUT / bench / corner / "run.json"
            if path.is_file():
                records.append(json.loads(path.read_text()))

    dates = [record["date"] for record in records]
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once at the crossings that the specification's ranges",
        "allow, outside CI, with nominal devices and the core extracted. The corners are in",
        "`tb/crossings.toml`, which includes the sign-off configuration and adds the two corners that",
        "cross the passives with the transistors. `make crossings` (`python3 tb/crossings.py`) runs",
        "one `signoff sim` for each bench and corner, two at a time, and writes this page. Every",
        "row of a bench is judged at each crossing, also those that the sign-off holds at fewer",
        "corners.",
        "",
        "| corner | process, supply, temperature, passives |",
        "|---|---|",
        *(f"| {name} | {text} |" for name, text in CORNERS.items()),
        "",
        "## Rows",
        "",
        "| bench | corner | row | limit | figure | unit | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in records:
        folder = OUT / record["bench"] / record["corner"]
        judged = rows(folder)
        if record["returncode"] != 0 and not judged:
            lines.append(f"| {record['bench']} | {record['corner']} | | | | | run failed "
                         f"(exit {record['returncode']}) |")
        for name, limit, figure, unit, status in judged:
            lines.append(f"| {record['bench']} | {record['corner']} | {name} | {limit} | {figure} | "
                         f"{unit} | {status} |")

    statuses = [line.rsplit("|", 2)[1].strip() for line in lines if line.startswith("| ") and
                line.count("|") == 8 and not line.startswith("| bench")]
    met = sum(status.startswith("met") for status in statuses)
    lines += ["", f"Of the {len(statuses)} rows that signoff judged, {met} were met."]
    if met < len(statuses):
        lines += ["Each missed row is open in signoff/pending, with its reason."]

    lines += [
        "",
        "## Runs",
        "",
        "Each run's command is `signoff sim tb/crossings.toml BENCH --corner CORNER` with its own",
        "`--out` folder under build/crossings and `-j 1`. The CPU time is that of signoff and its",
        "ngspice run.",
        "",
        f"The runs date from {min(dates, default='-')} to {max(dates, default='-')}.",
        "",
        "| bench | corner | date | exit | CPU s | figures |",
        "|---|---|---|---|---|---|",
    ]
    for record in records:
        printed = figures(OUT / record["bench"] / record["corner"], record["bench"], record["corner"])
        lines.append(f"| {record['bench']} | {record['corner']} | {record['date']} | "
                     f"{record['returncode']} | {record['cpu_s']} | {printed} |")
    missing = [f"{bench} at {corner}" for bench in BENCHES for corner in CORNERS
               if not (OUT / bench / corner / "run.json").is_file()]
    if missing:
        lines += ["", "Not run yet: " + ", ".join(missing) + "."]
    DOC.write_text("\n".join(lines) + "\n")


def main(argv):
    args = argv[1:]
    workers = 2
    if args[:1] == ["-j"] and len(args) > 1 and args[1] in ("1", "2"):
        workers = int(args[1])
        args = args[2:]
    chosen = args or BENCHES
    unknown = [bench for bench in chosen if bench not in BENCHES]
    if unknown:
        print(f"unknown bench {' '.join(unknown)}; choose from {' '.join(BENCHES)}", file=sys.stderr)
        return 2
    jobs = [(bench, corner) for bench in BENCHES if bench in chosen for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        records = list(pool.map(lambda job: simulate(*job), jobs))
    write_doc()
    return 0 if all(record["returncode"] == 0 for record in records) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
