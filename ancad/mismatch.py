"""Figures of the mismatch benches: capacitor weights on P - N and comparator offset against common mode.

Run as a bench's post script: python3 -m ancad.mismatch BENCH reads $SIGNOFF_DIR/run.log and prints
'name = value' lines. A missing, failed or implausible figure stops it with an error.
"""

import sys

from ancad.measure import LSB_AT_P, MeasureError, from_measures, need, post

# Channel array halves, then the LSB array's, in the bottom order of the core's ports
CHANNEL = ["u8", "u4", "u2", "u1", "u1s", "d8", "d4", "d2", "d1", "d1s"]
LSB_ARRAY = ["xu16", "xu8", "xu4", "xu2", "xu1", "xd16", "xd8", "xd4", "xd2", "xd1"]
NOMINAL = dict(zip(CHANNEL + LSB_ARRAY, [256, 128, 64, 32, 32, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1, 16, 8, 4, 2, 1]))

# Capacitor moved after decisions c1 to c9, for a 1 (input above) and a 0
MOVES = [("d8", "u8"), ("d4", "u4"), ("d2", "u2"), ("d1", "u1"),
         ("xu16", "xd16"), ("xu8", "xd8"), ("xu4", "xd4"), ("xu2", "xd2"), ("xu1", "xd1")]


def weights(measures):
    """Weight of every capacitor in LSB at the input, from P - N over each bottom's step.

    A channel capacitor moves P by C / C_P of its step and an LSB capacitor moves N. The ten channel
    capacitors together are the whole input range, 1024 LSB, so their sum sets the LSB and the
    weights need no value of g or C_P."""
    channel = need(measures, *(f"chan{k}" for k in range(10)))
    lsb = need(measures, *(f"lsb{k}" for k in range(10)))
    if min(channel) <= 0:
        raise MeasureError("a channel capacitor does not raise P - N")
    if max(lsb) >= 0:
        raise MeasureError("an LSB capacitor does not lower P - N")
    gain = sum(channel)
    unit = gain / 1024
    found = {name: value / unit for name, value in zip(CHANNEL, channel)}
    found.update({name: -value / unit for name, value in zip(LSB_ARRAY, lsb)})
    return found, gain


def thresholds(found):
    """Input level in LSB of every transition T(1) .. T(1023), as the split switching sets it.

    T(k) is compared at decision c(10 - p), where 2^p is the lowest set bit of k, after the
    decisions above it have taken the bits of k. Every threshold starts from the U half at VREF."""
    start = sum(found[name] for name in CHANNEL[:5])
    levels = []
    for k in range(1, 1024):
        lowest = (k & -k).bit_length() - 1
        level = start
        for index in range(9 - lowest):
            above, below = MOVES[index]
            if (k >> (9 - index)) & 1:
                level += found[above]
            else:
                level -= found[below]
        levels.append(level)
    return levels


def dnl(levels):
    """DNL of codes 1 .. 1022 from the thresholds, as {code: LSB}."""
    return {k: levels[k] - levels[k - 1] - 1 for k in range(1, 1023)}


def cap_weights(measures):
    found, gain = weights(measures)
    steps = dnl(thresholds(found))
    carries = [steps[32 * m - 1] for m in range(1, 32)]
    figures = {f"{name}_lsb": value for name, value in found.items()}
    figures.update({
        "gain": gain,
        "lsb_scale_pct": (sum(found[name] for name in LSB_ARRAY) / 62 - 1) * 100,
        "carry_step_lsb": max(abs(step) for step in carries),
        "dnl_511_lsb": steps[511],
        "dnl_lsb": max(abs(step) for step in steps.values()),
    })
    return figures


# Decisions of comp_cm at each common-mode level, and the name of its N level against VREF
LEVELS = {"mid": (range(0, 11), "cm_mid"), "high": (range(12, 22), "cm_high"), "low": (range(23, 33), "cm_low")}


def switching_point(rows):
    """P - N at which a search's decisions change: between the highest P - N decided 0 (P below N)
    and the lowest decided 1. A search never decides against an earlier one in a noiseless run, so a
    bracket that closes by more than its last step means the table is wrong."""
    decisions = [round(decision) for _, decision in rows]
    if any(decision not in (0, 1) or abs(decision - value) > 0.1 for decision, (_, value) in zip(decisions, rows)):
        raise MeasureError("a decision is neither 0 nor 1")
    lows = [level for (level, _), decision in zip(rows, decisions) if decision == 0]
    highs = [level for (level, _), decision in zip(rows, decisions) if decision == 1]
    if not lows or not highs:
        raise MeasureError("the decisions of a search do not change, so the offset lies outside its range")
    low, high = max(lows), min(highs)
    if low > high + abs(rows[-1][0] - rows[-2][0]):
        raise MeasureError(f"decisions contradict each other between {high * 1e3:.4f} and {low * 1e3:.4f} mV")
    return (low + high) / 2


def comp_cm(measures):
    figures = {}
    offsets = {}
    for name, (decisions, level) in LEVELS.items():
        rows = list(zip(need(measures, *(f"pn{k}" for k in decisions)),
                        need(measures, *(f"decision{k}" for k in decisions))))
        offsets[name] = switching_point(rows)
        figures[f"cm_{name}_mv"] = need(measures, level)[0] * 1e3
    if not figures["cm_low_mv"] + 20 < figures["cm_mid_mv"] < figures["cm_high_mv"] - 20:
        raise MeasureError("N does not step by the common-mode levels")
    for name, offset in offsets.items():
        figures[f"offset_{name}_lsb"] = offset / LSB_AT_P
    figures["offset_lsb"] = figures["offset_mid_lsb"]
    figures["offset_change_lsb"] = (max(offsets.values()) - min(offsets.values())) / LSB_AT_P
    return figures


BENCHES = {"cap_weights": cap_weights, "comp_cm": comp_cm}


def main(argv):
    return post("ancad.mismatch", {name: from_measures(bench) for name, bench in BENCHES.items()}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
