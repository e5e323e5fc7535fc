"""Capacitor weights on P - N and the comparator's switching point, as the model bench measures them.

Also the post script of the cap_weights bench: python3 -m ancad.mismatch cap_weights reads
$SIGNOFF_DIR/run.log and prints 'name = value' lines.
"""

import sys

from ancad.measure import MeasureError, from_measures, need, post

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


def main(argv):
    return post("ancad.mismatch", {"cap_weights": from_measures(cap_weights)}, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
