#!/usr/bin/env python3
"""Command benches of the controller in Icarus around one model die: logic and tester.

python3 tb/logic/run.py logic|tester builds the die at the present corner, runs the cocotb benches
in $SIGNOFF_DIR (or a folder under build/ by hand) and prints their figures. It exits non-zero
when a simulation does not run to its end.
"""

import json
import os
import pathlib
import pickle
import sys
import xml.etree.ElementTree as ElementTree

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

from ancad import linearity, tester  # noqa: E402
from ancad.model_bench import build_die  # noqa: E402

# tests of each bench, one simulation each, and the figures that they write
BENCHES = {
    "logic": [("logic_bench", "self_check", "failures"), ("logic_bench", "reset", "reset_unknown")],
    "tester": [("tester_bench", "sweep", None)],
}

# the tester's channel and the histogram's conversions per code
CHANNEL = 0
HITS = 64


class BenchError(Exception):
    pass


def cpu_seconds():
    own = os.times()
    return own.user + own.system + own.children_user + own.children_system


def simulate(workdir, module, testcase, die_file):
    """One cocotb test in its own Icarus run; the results that it wrote."""
    results = workdir / f"{testcase}.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = workdir / "sim_build"
    runner.build(sources=[ROOT / "rtl/sar_ctrl.sv"], hdl_toplevel="sar_ctrl", build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=workdir / "build.log")
    python_path = os.pathsep.join(filter(None, [str(HERE), str(ROOT), os.environ.get("PYTHONPATH")]))
    xml = runner.test(hdl_toplevel="sar_ctrl", test_module=module, testcase=testcase, build_dir=build,
                      test_dir=workdir, results_xml=str(workdir / f"{testcase}.xml"),
                      log_file=workdir / f"{testcase}.log",
                      extra_env={"PYTHONPATH": python_path, "ANCAD_DIE": str(die_file),
                                 "ANCAD_RESULTS": str(results)})
    cases = ElementTree.parse(xml).getroot().iter("testcase")
    if not any(True for _ in cases):
        raise BenchError(f"{testcase} ran no test")
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            raise BenchError(f"{testcase} stopped early, see {workdir / (testcase + '.log')}")
    if not results.exists():
        raise BenchError(f"{testcase} wrote no results")
    return json.loads(results.read_text())


def histogram_figures(die, sweep_levels, sweep_cycles):
    """The sweep's DNL against a slow-ramp histogram of the same die and against its exact levels."""
    lsb = die.vref / 1024
    levels = tester.ramp(lsb, HITS)
    slope = lsb / HITS / (tester.CLOCKS_PER_CONVERSION * 62.5e-9)
    counts = tester.histogram(die.convert_many(CHANNEL, levels, slope))
    exact = die.transitions(CHANNEL)
    return {
        **tester.dnl_errors(exact, sweep_levels, counts),
        "sweep_level_err_lsb": linearity.worst((sweep_levels - exact) / lsb),
        "dnl_lsb": linearity.worst(linearity.from_transitions(sweep_levels).dnl),
        "sweep_cycles": sweep_cycles,
        "histogram_cycles": len(levels) * tester.CLOCKS_PER_CONVERSION,
        "cycle_ratio": tester.cycle_ratio(sweep_cycles, len(levels)),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / bench)).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()

    die, _ = build_die(workdir)
    die_file = workdir / "die.pickle"
    die_file.write_bytes(pickle.dumps(die))
    built = cpu_seconds() - started

    try:
        figures = {}
        for module, testcase, figure in BENCHES[bench]:
            results = simulate(workdir, module, testcase, die_file)
            if figure:
                figures[figure] = results[figure]
            else:
                if results["failures"]:
                    raise BenchError(f"the controller failed {results['failures']} checks during the sweep")
                sweep_levels = np.array(results["levels"], dtype=float)
                figures.update(histogram_figures(die, sweep_levels, results["cycles"]))
                figures["noise_lsb"] = results["noise"] / (die.vref / 1024)
            for key in ("checks", "conversions", "forced_decisions"):
                if key in results:
                    figures[f"{testcase}_{key}"] = results[key]
    except (BenchError, linearity.MeasureError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"die_cpu_s = {built:.1f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
