"""CPU time of each bench in a sign-off run, from the run folders it leaves.

Each ngspice run is one thread from its deck (run.sp) being written to its log (run.log) being last
written, so on a machine with a core for every run that span is its CPU time. A command bench
(model, agree, logic, tester, flow) runs from its command line (command.log.cmd) being written to
its log (command.log) being last written; its decks run one after another on one thread, except
the flow's, which takes two cores, so its span is half its CPU time.
python3 -m ancad.cpu_time [RUN_FOLDER] prints a Markdown table: bench, runs, CPU seconds, longest run.
"""

import pathlib
import sys



class TimeError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the deck (or a command bench's command line) being written to its log being
    last written."""
    folder = pathlib.Path(folder)
    if (folder / "command.log.cmd").is_file() or (folder / "command.log").is_file():
        deck, log = folder / "command.log.cmd", folder / "command.log"
    else:
        deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise TimeError(f"{folder} lacks {deck.name} or {log.name}")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{folder}: the log is older than the deck")
    return seconds


def bench_times(folder):
    """{bench: [seconds of each run]} under folder/spec/BENCH/POINT/run.log or command.log."""
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        raise TimeError(f"{spec} is missing")
    found = {}
    runs = {log.parent for name in ("run.sp", "run.log", "command.log.cmd", "command.log")
            for log in spec.glob(f"*/*/{name}")}
    for run in sorted(runs):
        found.setdefault(run.parent.name, []).append(run_seconds(run))
    if not found:
        raise TimeError(f"no run logs under {spec}")
    return found


def table(found):
    lines = ["| bench | runs | CPU s | longest run s |", "|---|---|---|---|"]
    for bench, times in sorted(found.items(), key=lambda item: -sum(item[1])):
        lines.append(f"| {bench} | {len(times)} | {sum(times):.0f} | {max(times):.0f} |")
    total = sum(sum(times) for times in found.values())
    lines.append(f"| all | {sum(map(len, found.values()))} | {total:.0f} | {max(max(t) for t in found.values()):.0f} |")
    return "\n".join(lines)


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/ancad"
    try:
        print(table(bench_times(folder)))
    except TimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
