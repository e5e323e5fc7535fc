"""The check that voids an ngspice log, shared by the command benches' runs."""

from ancad.spice import LOG_ERROR

CLEAN = """Circuit: Ancad agree
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
code0               =  2.000000e+00
error_budget_mv     =  1.000000e-01
Warning: vin0: no DC value, transient time 0 value used
"""


def test_a_clean_log_passes():
    assert LOG_ERROR.search(CLEAN) is None


def test_every_kind_of_failed_run_is_caught():
    for line in ["Error: no such vector pn", "ERROR: circuit not parsed.", "error: unknown parameter",
                 "Fatal error in model", "doAnalyses: TRAN:  Timestep too small; time = 2.08e-06",
                 "doAnalyses: timestep too small", "run simulation(s) aborted",
                 "Simulation interrupted due to error!", "foo: no such command available in ngspice",
                 "Undefined parameter [gain]", "Unable to open input file tb/none.sp",
                 " meas tran decision18 find level at=3.25e-07 failed!"]:
        found = LOG_ERROR.search(CLEAN + line + "\n")
        assert found is not None, line
