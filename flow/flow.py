#!/usr/bin/env python3
"""Route the conversion controller with the stock ORFS flow and time it at the slow and fast corners."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "sar_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def make(flow_home, work, cores, *targets, log=None):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", *targets]
    if log is None:
        result = subprocess.run(command, capture_output=True, text=True)
    else:
        with open(log, "w") as sink:
            result = subprocess.run(command, stdout=sink, stderr=subprocess.STDOUT, text=True)
    if result.returncode:
        if log:
            print("".join(log.read_text().splitlines(keepends=True)[-30:]), file=sys.stderr)
        raise FlowError(f"make {' '.join(targets)} failed with exit code {result.returncode}")
    return result.stdout


def flow_variable(flow_home, work, name):
    output = make(flow_home, work, 1, f"print-{name}")
    match = re.search(rf"^{name}: (.*)$", output, re.M)
    if not match or not match[1].split():
        raise FlowError(f"the flow sets no {name}")
    return match[1].split()


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"the route log reports no {what}")
    return int(counts[-1])


def violations(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for report in (reports / "5_route_drc.rpt", reports / "drt_antennas.log"):
        if not report.is_file():
            raise FlowError(f"{report} is missing")
    route_log = (logs / "5_2_route.log").read_text()

    drc = last_count(route_log, r"Number of violations = (\d+)", "DRC count")
    listed = (reports / "5_route_drc.rpt").read_text().count("violation type:")
    if listed != drc:
        raise FlowError(f"the route log counts {drc} DRC violations and its report lists {listed}")

    # check_antennas runs last, after the fillers and any antenna repair
    nets = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna count")
    pins = last_count(route_log, r"ANT-0001\] Found (\d+) pin violations", "antenna count")
    return drc + max(nets, pins)


def corner_slack(work, corner, libraries):
    results = work / "results" / PLATFORM / DESIGN / "base"
    netlist, parasitics = results / "6_final.v", results / "6_final.spef"
    for needed in (netlist, parasitics):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")

    # The committed SDC, read on the routed netlist with the tree's own latency. The kit's flow has one
    # set of extraction rules, so both corners take the nominal wire parasitics.
    report = work / f"sta_{corner}.rpt"
    script = work / f"sta_{corner}.tcl"
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [
        f"read_verilog {netlist}",
        f"link_design {DESIGN}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {parasitics}",
        "set sta_recovery_removal_checks_enabled 1",
        "puts \"constrained [check_setup -verbose]\"",
        "report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3",
        "report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3",
        "puts \"setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]\"",
        "puts \"hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]\"",
        "exit",
    ]
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    report.write_text(result.stdout)
    if result.returncode:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {report}")

    if not re.search(r"^constrained 1$", result.stdout, re.M):
        raise FlowError(f"check_setup finds unconstrained or unclocked paths at the {corner} corner, see {report}")

    slack = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^{kind}_slack (\S+)$", result.stdout, re.M)
        if not match:
            raise FlowError(f"OpenSTA printed no {kind} slack at the {corner} corner")
        value = float(match[1])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained {kind} path at the {corner} corner")
        slack[kind] = value
    return slack


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=2, help="threads for OpenROAD (default 2)")
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    os.environ.setdefault("TMPDIR", "/tmp")

    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make(flow_home, work, arguments.cores, "finish", log=work / "flow.log")
    count = violations(work)

    slacks = [corner_slack(work, corner, flow_variable(flow_home, work, f"{corner.upper()}_LIB_FILES"))
              for corner in CORNERS]
    for corner, slack in zip(CORNERS, slacks):
        print(f"# {corner}: setup {slack['setup']:.3f} ns, hold {slack['hold']:.3f} ns", file=sys.stderr)

    print(f"violations = {count}")
    print(f"setup_slack_ns = {min(slack['setup'] for slack in slacks):.4f}")
    print(f"hold_slack_ns = {min(slack['hold'] for slack in slacks):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
