"""ngspice runs of the command benches, on the corner and netlist that signoff hands them.

A command bench gets the corner's model lines in $SIGNOFF_HEADER and the netlist of its cells (the
drawn core extracted) in $SIGNOFF_NETLIST. Its decks are the project's own, with their includes of
cells and fragments replaced by what signoff gives, and run in the bench's own folder.
"""

import os
import pathlib
import re
import subprocess

from ancad.measure import MeasureError, read_measures

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the configuration's [spice] options, which the header does not carry
OPTIONS = ".option method=gear reltol=1e-3"

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Lines of an ngspice log that void its results, in any case: an error or fatal line, a stopped or
# aborted run, a command or parameter that ngspice did not know, a deck it could not open, and a
# measure that found nothing
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                       r"timestep too small|no such command|^undefined parameter|"
                       r"unable to open input file|failed!", re.M | re.I)


def kit():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def environment():
    """Header, netlist and folder of this run, or an error naming what signoff did not give."""
    found = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise MeasureError(f"{key} is not set; run this through signoff")
        found[key] = pathlib.Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[key].is_file():
            raise MeasureError(f"{found[key]} is missing")
    return found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"]


def spiceinit():
    folder = kit() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {folder / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def expand(deck, header, netlist):
    """The deck's text for this run: the title, the corner, the options and the cells, then the deck
    with its includes of our cells dropped and of tb/ fragments inlined, and $ROOT filled in."""
    path = ROOT / deck
    lines = path.read_text().splitlines()
    out = [lines[0], f".include {header}", OPTIONS, f".include {netlist}"]
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            target = (path.parent / include[1]).resolve()
            if target.parent == ROOT / "cells" and target.stem != "ancad_top":
                continue
            out += target.read_text().replace("$ROOT", str(ROOT)).splitlines()
            continue
        out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out[:4] + standard_cells(out, netlist) + out[4:]) + "\n"


def standard_cells(lines, netlist):
    """The kit's standard cells that the deck instantiates and the netlist does not define, since
    signoff gives a command only the cells that it lists, and the top level lies above them."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.I | re.M))
    wanted = {name for line in lines for name in re.findall(r"\b(sg13g2_\w+)\s*$", line)} - defined
    if not wanted:
        return []
    library = (kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    found = []
    for name in sorted(wanted):
        body = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", library, re.I | re.M | re.S)
        if not body:
            raise MeasureError(f"the kit has no standard cell {name}")
        found += body[0].splitlines()
    return found


def run(deck, name, extra=""):
    """Runs tb/DECK for this corner in the bench's folder as NAME.sp and returns its measures. A
    simulation error or a log without measures stops with an error."""
    header, netlist, folder = environment()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    text = expand(deck, header, netlist)
    if extra:
        text = text.replace("\n.end\n", f"\n{extra}\n.end\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or LOG_ERROR.search(log):
        raise MeasureError(f"ngspice failed on {name}.sp (see {name}.log)")
    return read_measures(log)
