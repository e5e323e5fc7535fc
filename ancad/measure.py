"""Figures of the transistor benches, computed from the measures that each deck writes to its log.

Run as a bench's post script: python3 -m ancad.measure BENCH reads $SIGNOFF_DIR/run.log and
prints 'name = value' lines. Any measure that is missing, failed or unreadable stops it with an error.
"""

import math
import os
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# Bench clock: rise n at T0 + n * PERIOD
T0 = 50e-9
PERIOD = 62.5e-9


class MeasureError(Exception):
    pass


def read_measures(text):
    """{name: value} of every 'name = number' line; a name that ngspice reports as failed maps to nan."""
    found = {}
    for line in text.splitlines():
        failed = re.match(r"\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", line, re.I)
        if failed:
            found[(failed[1] or failed[2]).lower()] = math.nan
            continue
        match = LINE.match(line)
        if match:
            value = match[2].rstrip(",")
            found[match[1].lower()] = float(value) if re.fullmatch(NUMBER, value) else math.nan
    return found


def need(measures, *names):
    """The named values, or an error naming what is missing or failed."""
    values = []
    for name in names:
        value = measures.get(name.lower())
        if value is None:
            raise MeasureError(f"measure {name} is missing")
        if not math.isfinite(value):
            raise MeasureError(f"measure {name} failed or is not a number")
        values.append(value)
    return values


def code_error(codes, expected):
    """Largest |code - ideal| in LSB over the conversions."""
    if not codes or len(codes) != len(expected):
        raise MeasureError("codes and ideal codes differ in number")
    for code in codes:
        ten_bit_code(code)
    return max(abs(code - ideal) for code, ideal in zip(codes, expected))


def ten_bit_code(code):
    """The code as an int, or an error where it is no 10-bit code."""
    if code != round(code) or not 0 <= code <= 1023:
        raise MeasureError(f"code {code} is not a 10-bit code")
    return int(round(code))


def clock_index(time):
    """The clock rise at or before a time, counted from rise 0 of the bench clock."""
    return math.floor((time - T0) / PERIOD + 1e-6)


def start_clock(enable_time, hold_time):
    """Which clock rise after EN the hold followed: 1 is the first rise after EN."""
    if hold_time <= enable_time:
        raise MeasureError("the hold came before EN rose")
    return clock_index(hold_time) - clock_index(enable_time)


def terminal_peak(measures):
    """Highest voltage across a device terminal pair among the boosted and coupled nodes: VGB, P and
    the tops against VSS (gates at 0 V on P's select switch, on a closed TPk and on the comparator's
    input pair), a top below VSS against an off-gate at VGB, an LSB bottom below VSS against its
    driver's gate at VREF, and one above VREF against a gate at 0 V."""
    vref, vgb, p_peak, low, high, top_high, top_low = need(
        measures, "vref_level", "vgb_peak", "p_peak", "xb_low", "xb_high", "top_high", "top_low")
    return max(vgb, p_peak, vref - low, high, top_high, vgb - top_low)


# VREF is watched for at least this long after the hold
HOLD_AFTER = 3e-9


def vref_at_hold(measures):
    """Largest move of VREF in the window that the deck watches around a hold, against VREF just
    before the window. The hold must lie inside the window, with time to spare after it."""
    before, high, low = need(measures, "vref_before", "vref_high", "vref_low")
    hold, start, end = need(measures, "t_hold", "vref_from", "vref_to")
    if not start <= hold <= end - HOLD_AFTER:
        raise MeasureError(f"the hold at {hold * 1e9:.2f} ns lies outside VREF's window "
                           f"{start * 1e9:.2f} to {end * 1e9:.2f} ns")
    if high < low:
        raise MeasureError("VREF's highest value lies below its lowest")
    return max(high - before, before - low)


def vgb_margin(measures, conversions):
    """Lowest kicked VGB minus the highest node that a PMOS with its off-gate at VGB switches (P, N,
    N', X and the tops), each over the same window of one conversion; the worst conversion."""
    margins = []
    for k in range(1, conversions + 1):
        vgb, node = need(measures, f"vgb_low{k}", f"node_high{k}")
        margins.append(vgb - node)
    return min(margins)


def threshold(code, decision):
    """Threshold in LSB that decision c1 .. c10 of a conversion to code compares at: the bits above
    it as the code has them, its own bit set and the bits below it clear."""
    code = ten_bit_code(code)
    if not 1 <= decision <= 10:
        raise MeasureError(f"decision c{decision} does not exist")
    above = 11 - decision
    return (code >> above << above) | 1 << (10 - decision)


def lsb_at_p(code, pn_c4, pn_c5):
    """One LSB of the input as P - N shows it, from P - N before decisions c4 and c5 of one
    conversion: between them only channel capacitor 1 (32 LSB) moves, so the two thresholds lie
    32 LSB apart and P - N = (threshold - input) LSB at P before each."""
    lsb = (pn_c4 - pn_c5) / (threshold(code, 4) - threshold(code, 5))
    if not lsb > 0:
        raise MeasureError(f"P - N before c4 and c5 ({pn_c4 * 1e3:.4g} and {pn_c5 * 1e3:.4g} mV) "
                           "do not step the way the code says")
    return lsb


def conv(measures):
    expected = [3, 341, 682, 1020]
    codes = need(measures, *(f"code{k}" for k in range(4)))
    return {
        **{f"code{k}": code for k, code in enumerate(codes)},
        "code_err_lsb": code_error(codes, expected),
        "vref_hold_mv": vref_at_hold(measures) * 1e3,
        "vgb_margin_v": vgb_margin(measures, 4),
    }


def conv_edges(measures):
    code, = need(measures, "code0")
    return {"code0": code, "code_err_lsb": code_error([code], [1020])}


def wake(measures):
    """Two wakes: A with EN rising while CLK is low, so the first kick follows the hold while P, N
    and the tops float, and B with EN rising while CLK is high, so the kick comes 31 ns before the
    hold. A is followed by a conversion of the same input whose kick came before its hold, and the
    difference of P - N before their last decisions is what the late kick left on the sample."""
    code_a, code_b, code_again = need(measures, "code_a", "code_b", "code_again")
    enable_a, enable_b, hold_a, hold_b = need(measures, "t_en1", "t_en2", "t_hold1", "t_hold2")
    vgb_a, vgb_b = need(measures, "vgb_hold1", "vgb_hold2")
    first, again = need(measures, "pn_first", "pn_again")
    lsb_first = lsb_at_p(code_a, *need(measures, "pn4_first", "pn5_first"))
    lsb_again = lsb_at_p(code_again, *need(measures, "pn4_again", "pn5_again"))
    vref, = need(measures, "vref_level")
    return {
        "code_a": code_a,
        "code_b": code_b,
        "code_again": code_again,
        "code_err_lsb": code_error([code_a, code_b], [3, 1020]),
        "start_clock": max(start_clock(enable_a, hold_a), start_clock(enable_b, hold_b)),
        "vgb_hold_v": min(vgb_a, vgb_b),
        "vgb_step_lsb": abs(sample_at_last_decision(code_a, first, lsb_first)
                            - sample_at_last_decision(code_again, again, lsb_again)),
        "lsb_p_mv": lsb_first * 1e3,
        "g": lsb_first * 1024 / vref,
        "vgb_margin_v": vgb_margin(measures, 3),
    }


def sample_at_last_decision(code, pn, lsb):
    """The input in LSB that P - N before the last decision of a conversion to code shows. That
    decision compares at threshold(code, 10), and P - N is (threshold - input) times one LSB at P,
    positive when the input lies below the threshold (the comparator then gives 1)."""
    return threshold(code, 10) - pn / lsb


def wake_vgb(measures):
    """One wake with VGB at a chosen level when EN rises."""
    code, = need(measures, "code_a")
    vgb_enable, vgb_hold = need(measures, "vgb_en", "vgb_hold1")
    return {"code_a": code, "code_err_lsb": code_error([code], [3]), "vgb_en_v": vgb_enable,
            "vgb_hold_v": vgb_hold}


def power(measures):
    vdd, vref, vddd = need(measures, "p_vdd", "p_vref", "p_vddd")
    if vdd <= 0 or vref <= 0 or vddd <= 0:
        raise MeasureError("a supply delivered no power")
    return {"p_uw": (vdd + vref) * 1e6, "p_vdd_uw": vdd * 1e6, "p_vref_uw": vref * 1e6,
            "p_vddd_uw": vddd * 1e6}


def powerdown(measures):
    """Pin currents with EN low and pin power with EN high and no conversion. Each pin counts with
    its magnitude, so a pin that sinks current is not netted against one that sources it."""
    currents = need(measures, "i_off_vdd", "i_off_vddd", "i_off_vref")
    powers = need(measures, "p_idle_vdd", "p_idle_vddd", "p_idle_vref")
    names = ("vdd", "vddd", "vref")
    figures = {"i_off_na": sum(abs(current) for current in currents) * 1e9,
               "p_idle_uw": sum(abs(power) for power in powers) * 1e6}
    figures |= {f"i_off_{name}_na": current * 1e9 for name, current in zip(names, currents)}
    figures |= {f"p_idle_{name}_uw": power * 1e6 for name, power in zip(names, powers)}
    return figures


def charge_share(measures):
    """g, P - N per volt on channel 0's bottoms, from the deck's own step of every bottom."""
    base, stepped, bottom_base, bottom_stepped = need(measures, "pn_base", "pn_cal", "bottom_base", "bottom_cal")
    if abs(bottom_stepped - bottom_base) < 1e-3:
        raise MeasureError("the bottoms did not step for the charge share")
    g = (stepped - base) / (bottom_stepped - bottom_base)
    if not 0.5 < g < 1:
        raise MeasureError(f"charge share {g:.4g} is no share of the bottoms' step")
    return g


def comp_delay(measures):
    """Slower of the two decisions, each at an overdrive within 5 % of the 0.5 mV asked for at P."""
    positive, negative = need(measures, "od_pos", "od_neg")
    for overdrive in (positive, -negative):
        if not 0.475e-3 <= overdrive <= 0.525e-3:
            raise MeasureError(f"overdrive {overdrive * 1e3:.3f} mV is not 0.5 mV of the right sign")
    rise, fall = need(measures, "t_pos", "t_neg")
    if rise <= 0 or fall <= 0:
        raise MeasureError("a decision came before its clock")
    return {"t_dec_ns": max(rise, fall) * 1e9, "t_pos_ns": rise * 1e9, "t_neg_ns": fall * 1e9,
            "od_pos_mv": positive * 1e3, "od_neg_mv": negative * 1e3, "g": charge_share(measures)}


def decision_table(text):
    """The rows (P - N before a decision, decision) that the offset deck prints as a table."""
    lines = text.splitlines()
    header = next((k for k, line in enumerate(lines) if line.split()[:3] == ["Index", "pn_seen", "decision"]), None)
    if header is None:
        raise MeasureError("the log has no table of decisions")
    rows = []
    for line in lines[header + 2:]:
        words = line.split()
        if len(words) != 3 or not words[0].isdigit():
            break
        try:
            rows.append((float(words[1]), float(words[2])))
        except ValueError:
            raise MeasureError(f"unreadable row of the decision table: {line.strip()}") from None
    if len(rows) < 3:
        raise MeasureError("the decision table has fewer than three rows")
    return rows


def switching_point(rows):
    """P - N at which the decisions change, from decisions taken over a rising ramp of P - N.

    Counting the P < N decisions, rather than looking for the first change, keeps one flicker near
    the switching point from moving it by more than a step."""
    levels = [value for value, _ in rows]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("P - N does not rise from one decision to the next")
    decisions = [round(decision) for _, decision in rows]
    if any(decision not in (0, 1) for decision in decisions):
        raise MeasureError("a decision is neither 0 nor 1")
    lows = len(decisions) - sum(decisions)
    if not 0 < lows < len(decisions):
        raise MeasureError("the decisions do not change over the ramp")
    return (levels[lows - 1] + levels[lows]) / 2


def comp_offset(text):
    """Switching point of the comparator in mV at P, and in LSB of the input through the deck's own g."""
    rows = decision_table(text)
    offset = switching_point(rows)
    step = (rows[-1][0] - rows[0][0]) / (len(rows) - 1)
    measures = read_measures(text)
    g = charge_share(measures)
    vref, = need(measures, "vref_level")
    lsb = g * vref / 1024
    return {"offset_mv": offset * 1e3, "offset_lsb": abs(offset) / lsb, "step_mv": step * 1e3, "g": g,
            "lsb_p_mv": lsb * 1e3}


BENCHES = {"conv": conv, "conv_edges": conv_edges, "wake": wake, "wake_vgb": wake_vgb, "power": power,
           "powerdown": powerdown, "comp_delay": comp_delay}
TERMINALS = ("conv", "conv_edges", "wake", "wake_vgb")


def post(module, benches, argv):
    """A bench's post script: reads $SIGNOFF_DIR/run.log, hands its text to the bench's function and
    prints the figures as 'name = value' lines. A missing log or measure exits with 1."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {'|'.join(benches)}", file=sys.stderr)
        return 2
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        figures = benches[argv[1]](log.read_text(errors="replace"))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def from_measures(bench):
    """A bench function of the measures, as one of the log's text."""
    return lambda text: bench(read_measures(text))


def with_terminals(bench):
    def figures(text):
        measures = read_measures(text)
        return bench(measures) | {"terminal_peak_v": terminal_peak(measures)}
    return figures


def main(argv):
    benches = {name: with_terminals(bench) if name in TERMINALS else from_measures(bench)
               for name, bench in BENCHES.items()}
    benches["comp_offset"] = comp_offset
    return post("ancad.measure", benches, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
