"""The model command bench: block decks for one die at one corner, then the die's figures."""

import dataclasses
import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from ancad import linearity, spectrum
from ancad.measure import MeasureError, need, read_measures
from ancad.mismatch import cap_weights, switching_point
from ancad.model import CHANNELS, CODES, Die, ModelError
from ancad.spice import LOG_ERROR

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "tb"

# SNDR record: a sine at -1 dBFS, 4096 samples at 1 MS/s, one bin below Nyquist (499.8 kHz)
SAMPLE_RATE = 1e6
RECORD = 4096
SINE_NEAR = SAMPLE_RATE / 2 - SAMPLE_RATE / RECORD
SINE_DBFS = -1.0

# Seed of the SNDR record's noise, whatever the die
NOISE_SEED = 20261224


class BenchError(Exception):
    pass


@dataclasses.dataclass
class Run:
    measures: dict
    cpu_seconds: float
    log: pathlib.Path


def deck_body(path):
    """A deck without its title, its own cell includes and .end, for the run's header and netlist."""
    lines = path.read_text().splitlines()[1:]
    kept = [line for line in lines
            if not re.match(r"\s*\.include\s+\S*cells/", line, re.I) and line.strip().lower() != ".end"]
    return "\n".join(kept)


def simulate(name, workdir, params=None):
    """Run tb/NAME.sp on the corner's header and netlist in the working folder. Returns its measures."""
    deck = DECKS / f"{name}.sp"
    title = deck.read_text().splitlines()[0]
    overrides = "".join(f".param {key}={value!r}\n" for key, value in (params or {}).items())
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    run = workdir / f"{name}.sp"
    run.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{deck_body(deck)}\n{overrides}.end\n")

    log = workdir / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", run.name], cwd=workdir, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice ended with {done.returncode} on {name}; see {log}")
    if found := LOG_ERROR.search(text):
        raise BenchError(f"{name}: '{found.group(0).strip()}'; see {log}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return Run(read_measures(text), seconds, log)


def catt_units(netlist):
    """Units of Catt: the cmim area between N' and X over that of one LSB unit, from the netlist."""
    catt, units = 0.0, []
    for line in pathlib.Path(netlist).read_text().splitlines():
        match = re.match(r"\s*x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)", line, re.I)
        if not match:
            continue
        nodes = {match[1].lower(), match[2].lower()}
        sizes = dict(re.findall(r"\b([wl])\s*=\s*([\d.]+)u\b", match[3], re.I))
        if len(sizes) != 2:
            raise BenchError(f"a cmim without w and l in um: {line.strip()}")
        area = float(sizes["w"]) * float(sizes["l"])
        if nodes == {"np", "x"}:
            catt += area
        elif "x" in nodes and any(re.fullmatch(r"xb\d", node) for node in nodes):
            units.append(area)
    if not catt or not units:
        raise BenchError("the netlist has no cmim between N' and X, or none between X and an LSB bottom")
    return catt / float(np.median(units))


def offset_search(measures, clocks):
    """Switching point of one search, from its rows of P - N and decision."""
    rows = list(zip(need(measures, *(f"pn{k}" for k in clocks)),
                    need(measures, *(f"decision{k}" for k in clocks))))
    return switching_point(rows)


def decision_time(measures, searches):
    """Time from the clock to the falling comparator output at 0.5 mV, from the searches' own
    decisions: regeneration makes it fall straight with the logarithm of the overdrive."""
    overdrives, times = [], []
    for clocks, offset in searches:
        for clock in clocks:
            pn, delay = need(measures, f"pn{clock}", f"delay{clock}")
            if 0.1e-3 <= abs(pn - offset) <= 4e-3:
                overdrives.append(math.log(abs(pn - offset)))
                times.append(delay)
    if len(times) < 3 or np.ptp(overdrives) < 1:
        raise BenchError("too few decisions between 0.1 and 4 mV of overdrive for the decision time")
    slope, intercept = np.polyfit(overdrives, times, 1)
    if slope >= 0:
        raise BenchError("the decision time does not fall as the overdrive grows")
    return intercept + slope * math.log(0.5e-3)


# Decisions of model_comparator at each common-mode level
SEARCHES = {"mid": range(0, 8), "high": range(9, 13), "low": range(14, 18)}


def build_die(workdir, seed=NOISE_SEED):
    """A die from the block decks at the corner and sample of $SIGNOFF_HEADER, and its figures."""
    workdir = pathlib.Path(workdir)
    vref = os.environ.get("SIGNOFF_VREF")
    if vref is None:
        raise BenchError("SIGNOFF_VREF is not set")
    figures = {"vref": float(vref), "catt_units": catt_units(os.environ.get("SIGNOFF_NETLIST", ""))}
    cpu = 0.0

    # capacitor weights of the four channels and the LSB array
    weights = simulate("model_weights", workdir)
    cpu += weights.cpu_seconds
    names = [f"chan{c}_{k}" for c in range(CHANNELS) for k in range(10)]
    names += [f"lsb_{node}{k}" for node in "nx" for k in range(10)]
    figures |= dict(zip(names, need(weights.measures, *names)))

    # comparator switching point against N, with the die's own g and LSB ratio for the steps
    gain = sum(figures[f"chan0_{k}"] for k in range(10))
    ratio = sum(figures[f"lsb_n{k}"] for k in range(10))
    comparator = simulate("model_comparator", workdir, {"gain": gain, "lsb_ratio": ratio})
    cpu += comparator.cpu_seconds
    found = comparator.measures
    searches = []
    for level, clocks in SEARCHES.items():
        figures[f"offset_{level}"] = offset_search(found, clocks)
        figures[f"cm_{level}"], = need(found, f"cm_{level}")
        searches.append((clocks, figures[f"offset_{level}"]))
    if not figures["cm_low"] + 0.02 < figures["cm_mid"] < figures["cm_high"] - 0.02:
        raise BenchError("N does not step by the common-mode levels")
    figures["hold_offset"], = need(found, "pn0")
    figures["t_dec"] = decision_time(found, searches)

    # comparator noise, a .noise estimate
    noise = simulate("comp_noise", workdir)
    cpu += noise.cpu_seconds
    figures["noise_v"] = need(noise.measures, "vn_mv")[0] * 1e-3

    # sampling lag against the input level
    sampling = simulate("model_sampling", workdir)
    cpu += sampling.cpu_seconds
    count = sum(1 for name in sampling.measures if name.startswith("sample_level"))
    names = [f"sample_{kind}{k}" for kind in ("level", "tau") for k in range(count)]
    figures |= dict(zip(names, need(sampling.measures, *names)))

    figures["cpu_s"] = cpu
    return Die.from_figures(figures, seed), figures


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    return values[int(np.argmax(np.abs(values)))]


def sine_record(die, channel):
    """Codes of a coherent sine near 500 kHz at -1 dBFS, with the input's slope at each sample."""
    frequency = spectrum.coherent_frequency(SAMPLE_RATE, RECORD, SINE_NEAR)
    amplitude = die.vref / 2 * 10 ** (SINE_DBFS / 20)
    phase = 2 * np.pi * frequency * np.arange(RECORD) / SAMPLE_RATE
    vin = die.vref / 2 + amplitude * np.sin(phase)
    slope = amplitude * 2 * np.pi * frequency * np.cos(phase)
    return die.convert_many(channel, vin, slope), frequency


# Ramp of the code histogram where the transitions do not rise: points per LSB
RAMP_DENSITY = 32


def static_linearity(die, channel):
    """DNL and INL of a channel from its exact transitions, or from the code histogram of a fine,
    noiseless ramp where a threshold lies above the next one (the code between is missing)."""
    levels = die.transitions(channel)
    if np.all(np.diff(levels) >= 0):
        return linearity.from_transitions(levels), levels
    lsb = die.vref / CODES
    ramp = np.arange(-2 * lsb, die.vref + 2 * lsb, lsb / RAMP_DENSITY)
    counts = np.bincount(die.convert_many(channel, ramp, noisy=False), minlength=CODES)
    return linearity.from_histogram(counts), levels


def die_figures(die, figures):
    """The model bench's figures of one die."""
    lsb = die.vref / CODES
    report = {}

    # static linearity, endpoint-corrected, and untrimmed offset and gain, worst of four channels
    dnl, inl, offsets, gains, sndr = [], [], [], [], []
    for channel in range(CHANNELS):
        static, levels = static_linearity(die, channel)
        dnl.append(linearity.worst(static.dnl))
        inl.append(linearity.worst(static.inl))
        offsets.append(levels[0] / lsb - 1)
        gains.append((levels[-1] - levels[0]) / lsb - (CODES - 2))
        codes, frequency = sine_record(die, channel)
        sndr.append(spectrum.sndr_db(codes, SAMPLE_RATE, frequency))
    report["dnl_lsb"] = max(dnl)
    report["inl_lsb"] = max(inl)
    report["sndr_db"] = min(sndr)
    report["offset_lsb"] = worst_signed(offsets)
    report["gain_err_lsb"] = worst_signed(gains)

    # channel 0 and the LSB array from the capacitor weights alone, as cap_weights gave them
    weights = {f"chan{k}": figures[f"chan0_{k}"] for k in range(10)}
    weights |= {f"lsb{k}": -figures[f"lsb_n{k}"] for k in range(10)}
    arrays = cap_weights(weights)
    report["carry_step_lsb"] = arrays["carry_step_lsb"]
    report["array_dnl_lsb"] = arrays["dnl_lsb"]
    report["dnl_511_lsb"] = arrays["dnl_511_lsb"]
    report["lsb_scale_pct"] = arrays["lsb_scale_pct"]

    # comparator, in LSB at P, which is g VREF / 1024 for channel 0
    at_p = die.arrays[0].gain * lsb
    switching = [figures[f"offset_{level}"] for level in SEARCHES]
    report["comp_offset_lsb"] = figures["offset_mid"] / at_p
    report["offset_change_lsb"] = (max(switching) - min(switching)) / at_p
    report["hold_offset_lsb"] = figures["hold_offset"] / at_p
    report["noise_est_mv"] = figures["noise_v"] * 1e3
    report["t_dec_ns"] = figures["t_dec"] * 1e9

    taus = [figures[name] for name in figures if name.startswith("sample_tau")]
    report["sample_tau_ns"] = float(np.mean(taus)) * 1e9
    report["sample_tau_spread_ps"] = float(np.ptp(taus)) * 1e12
    report["g"] = die.arrays[0].gain
    report["catt_units"] = figures["catt_units"]
    report["ngspice_cpu_s"] = figures["cpu_s"]
    plausible(report)
    return report


# Bounds outside which a figure means a broken run rather than a poor die
PLAUSIBLE = {"dnl_lsb": (0, 32), "inl_lsb": (0, 64), "sndr_db": (10, 63), "g": (0.5, 1),
             "noise_est_mv": (0, 5), "t_dec_ns": (0.1, 8), "sample_tau_ns": (0.1, 100),
             "catt_units": (0.5, 8)}


def plausible(report):
    for name, (low, high) in PLAUSIBLE.items():
        if not low <= report[name] <= high:
            raise BenchError(f"{name} = {report[name]:.6g} lies outside {low} to {high}")
    for name, value in report.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")


def main(argv):
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        die, figures = build_die(workdir)
        (workdir / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
        report = die_figures(die, figures)
    except (BenchError, MeasureError, ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
