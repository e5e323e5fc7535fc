"""Figures of the bad_input and abort benches, from the measures in their logs.

Run as a bench's post script: python3 -m ancad.inputs BENCH reads $SIGNOFF_DIR/run.log and prints
'name = value' lines, or stops with an error when a measure is missing or failed.
"""

import sys

from ancad.measure import MeasureError, code_error, from_measures, need, post, terminal_peak


def published(measures, before, after):
    """Check that DONE was low before a code's rise and high after it, so the code is fresh."""
    low, high, vdd = need(measures, before, after, "vdd_level")
    if not (low < vdd / 2 < high):
        raise MeasureError(f"DONE did not rise for its conversion ({before} = {low:.3g} V, "
                           f"{after} = {high:.3g} V)")


def bad_input(measures):
    for k in range(4):
        published(measures, f"done_before{k}", f"done_after{k}")
    low, first, high, second = need(measures, "code_low", "code_ch1", "code_high", "code_ch2")
    vgs, = need(measures, "vgs_peak")
    return {
        "code_low": low,
        "code_high": high,
        "clip_err_lsb": code_error([low, high], [0, 1023]),
        "code_ch1": first,
        "code_ch2": second,
        "neighbour_err_lsb": code_error([first, second], [341, 682]),
        "terminal_peak_v": terminal_peak(measures),
        "vgs_sample_v": vgs,
    }


def abort(measures):
    published(measures, "done_before", "done_after")
    code, = need(measures, "code_next")
    return {
        "code_next": code,
        "code_err_lsb": code_error([code], [3]),
        "terminal_peak_v": terminal_peak(measures),
    }


BENCHES = {"bad_input": bad_input, "abort": abort}


def main(argv):
    return post("ancad.inputs", {name: from_measures(bench) for name, bench in BENCHES.items()}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
