"""What `make` prints after its conversion: codes beside their inputs, the rows, and the netlists.

    python3 -m ancad.summary RUN [CORNER]

reads the conv run that `signoff sim signoff/ancad.toml conv --out RUN` leaves (its deck, cells,
post-script log and values) and prints the four inputs with their ideal codes and the codes read,
the configuration's rows on conv with their limits, and which blocks were simulated from layout.
It exits with 1 when the run is missing or incomplete, or when a row is missed that
signoff/pending does not list as open.
"""

import pathlib
import re
import sys

from ancad.datasheet import configuration, pending
from ancad.measure import MeasureError, need, read_measures, ten_bit_code

BENCH = "conv"
INPUT = re.compile(r"^Vin(\d)\s+\S+\s+0\s+\{\s*([\d.]+)\s*\*\s*lsb\s*\}", re.I | re.M)
VREF = re.compile(r"^\.param\s+vref\s*=\s*([\d.eE+-]+)\s*$", re.I | re.M)
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}
KIT_CELLS = "sg13g2_"


def inputs(deck):
    """VREF and the channels' input levels in LSB, as the deck sets them."""
    found = {int(channel): float(level) for channel, level in INPUT.findall(deck)}
    vref = VREF.search(deck)
    if sorted(found) != [0, 1, 2, 3] or vref is None:
        raise MeasureError("the deck does not set VREF and the four inputs in LSB")
    return float(vref[1]), [found[channel] for channel in range(4)]


def netlists(cells):
    """The blocks of the run by the headers that signoff writes above each: (extracted, schematic)."""
    extracted, schematic = set(), set()
    lines = cells.splitlines()
    for line, following in zip(lines, lines[1:]):
        match = re.fullmatch(r"\* (\w+)(, extracted by .+)?", line.strip())
        if match and following.lower().startswith(".subckt"):
            (extracted if match[2] else schematic).add(match[1].lower())
    if not extracted and not schematic:
        raise MeasureError("the run's cells name no block")
    return sorted(extracted), sorted(schematic)


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g} {unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g} {unit}")
    return ", ".join(parts) or "no limit"


def verdict(spec, value, open_rows):
    if spec.get("stretch") and "min" not in spec and "max" not in spec:
        return "reported"
    if spec.get("min", value) <= value <= spec.get("max", value):
        return "met"
    if spec.get("stretch"):
        return "missed (stretch)"
    return "missed, open in signoff/pending" if spec["name"] in open_rows else "missed"


def rows(config, figures, corner, open_rows=frozenset()):
    """(row, figure with unit, limit, verdict) of every row on this bench at this corner."""
    found = []
    for spec in config["spec"]:
        bench, name = spec["figure"].split(".", 1)
        if bench != BENCH or spec.get("samples") or corner not in spec.get("corners", [corner]):
            continue
        if name not in figures:
            raise MeasureError(f"figure {name} of row {spec['name']} is missing from the run")
        value = figures[name]
        found.append((spec["name"], f"{value:.4g} {spec.get('unit', '')}".strip(), limit_text(spec),
                      verdict(spec, value, open_rows)))
    return found


def table(header, body):
    widths = [max(len(str(row[k])) for row in [header, *body]) for k in range(len(header))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [header, *body])


def open_rows():
    """Rows of the macro that signoff/pending lists as open."""
    return {key.split(":")[2] for key in pending() if key.startswith("ancad:spec:")}


def summary(run, corner="tt", open_rows=frozenset()):
    """The summary's text, and whether every row was met or is open."""
    folder = pathlib.Path(run) / "spec" / BENCH / corner
    for name in ("run.sp", "cells.spice", "post.log"):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder / name} is missing; did signoff sim finish?")
    deck = (folder / "run.sp").read_text(errors="replace")
    figures = read_measures((folder / "post.log").read_text(errors="replace"))
    vref, levels = inputs(deck)
    codes = need(figures, *(f"code{channel}" for channel in range(4)))
    conditions = deck.splitlines()[0].lstrip("* ").removeprefix("run at ")

    config = configuration("ancad")
    layouts = {cell["name"]: cell for cell in config.get("cell", [])}
    extracted, schematic = netlists((folder / "cells.spice").read_text(errors="replace"))

    lines = [f"Ancad {BENCH} at {corner} ({conditions}, VREF {vref:g} V), run folder {run}", ""]
    body = []
    for channel, (level, code) in enumerate(zip(levels, codes)):
        ideal = int(level // 1)
        body.append((channel, f"{level * vref / 1024 * 1e3:.3f}", f"{level:g}", ideal, ten_bit_code(code),
                     f"{ten_bit_code(code) - ideal:+d}"))
    lines += [table(("channel", "input (mV)", "input (LSB)", "ideal code", "code read", "error (LSB)"), body), ""]
    judged = rows(config, figures, corner, open_rows)
    lines += [table(("row", "figure", "limit", "verdict"), judged), ""]

    for name in extracted:
        cell = layouts.get(name, {})
        kind = PARASITICS.get(cell.get("parasitics", ""), "parasitics as configured")
        lines.append(f"Extracted from layout: {name} ({cell.get('layout', 'layout')}, Magic, {kind}).")
    ours = [name for name in schematic if not name.startswith(KIT_CELLS)]
    kit = [name for name in schematic if name.startswith(KIT_CELLS)]
    if ours:
        lines.append(f"From their schematics in cells/: {', '.join(ours)}.")
    if kit:
        lines.append(f"Kit standard cells from their SPICE netlists: {', '.join(kit)}.")
    if re.search(r"^\.subckt\s+ancad_top\b", deck, re.I | re.M):
        lines.append("ancad_top, which joins the blocks and carries the estimated wire loads of what is "
                     "not drawn, comes from the deck's own include.")
    lines.append("signoff sim words every row 'on the schematic'; the lines above say what was simulated.")
    return "\n".join(lines), all(row[3] != "missed" for row in judged)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m ancad.summary RUN [CORNER]", file=sys.stderr)
        return 2
    try:
        text, passed = summary(argv[1], *argv[2:], open_rows=open_rows())
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
