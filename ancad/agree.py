"""The agree command bench: the whole macro on transistors against the model of the same netlist.

tb/agree.sp converts four DC levels, one a channel, each 0.3 LSB from a transition (near zero, at
the major carry, at a carry between the arrays and near full scale). The model of this corner's
netlist with nominal devices, built from the same block benches as the model bench, converts the
same levels, and agree_lsb is the largest difference of the two codes.
"""

import sys

from ancad import spice
from ancad.measure import MeasureError, code_error, need

CHANNELS = 4


def compare(transistor_codes, model_codes):
    """Largest |transistor code - model code| over the channels."""
    return code_error(list(transistor_codes), list(model_codes))


def transistor_codes():
    measures = spice.run("tb/agree.sp", "agree")
    codes = need(measures, *(f"code{k}" for k in range(CHANNELS)))
    levels = need(measures, *(f"vin{k}_level" for k in range(CHANNELS)))
    return codes, levels


def main():
    from ancad.model import ModelError
    from ancad.model_bench import BenchError, build_die

    try:
        codes, levels = transistor_codes()
        _, _, folder = spice.environment()
        die, _ = build_die(folder)
        model = [die.convert(channel, level) for channel, level in enumerate(levels)]
        agree = compare(codes, model)
    except (MeasureError, BenchError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for channel in range(CHANNELS):
        print(f"code{channel} = {codes[channel]:.0f}")
        print(f"model_code{channel} = {model[channel]}")
    print(f"agree_lsb = {agree:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
