"""The datasheet's plots from a sign-off run: python3 -m ancad.plots [RUN [PLOT ...]] (needs matplotlib).

RUN is the folder that `signoff run signoff/ancad.toml` leaves (build/signoff/ancad by default), and
PLOT any of dnl_inl, spectrum, transfer and power (all four by default).
Each model die is rebuilt from the figures.json that its run wrote, so the plots show exactly the
dies that the rows judged.
"""

import json
import pathlib
import re
import sys

import numpy as np

from ancad import linearity, spectrum
from ancad.measure import read_measures
from ancad.model import CHANNELS, CODES, Die
from ancad.model_bench import NOISE_SEED, SAMPLE_RATE, sine_record, static_linearity

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"


def figures_of(folder):
    """{run folder name: {figure: value}} of a bench's runs, from what each printed."""
    found = {}
    for log in sorted(folder.glob("*/command.log")) + sorted(folder.glob("*/post.log")):
        found.setdefault(log.parent.name, {}).update(read_measures(log.read_text(errors="replace")))
    return found


def die(folder):
    return Die.from_figures(json.loads((folder / "figures.json").read_text()), NOISE_SEED)


def worst_run(runs, figure, pick):
    usable = {name: values[figure] for name, values in runs.items() if np.isfinite(values.get(figure, np.nan))}
    if not usable:
        raise SystemExit(f"no run printed {figure}")
    return pick(usable, key=usable.get)


def linearity_plot(plt, model, name):
    worst = die(model / name)
    channels = [static_linearity(worst, channel)[0] for channel in range(CHANNELS)]
    channel = max(range(CHANNELS), key=lambda k: linearity.worst(channels[k].dnl))
    dnl, inl = channels[channel]
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    axes[0].plot(np.arange(1, CODES - 1), dnl, lw=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(np.arange(1, CODES), inl, lw=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"Model, die {name}, channel {channel} (worst DNL of the run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "dnl_inl.png", dpi=100)


def spectrum_plot(plt, model, name):
    worst = die(model / name)
    records = [sine_record(worst, channel) for channel in range(CHANNELS)]
    sndr = [spectrum.sndr_db(codes, SAMPLE_RATE, frequency) for codes, frequency in records]
    channel = int(np.argmin(sndr))
    codes, frequency = records[channel]
    power = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    decibels = 10 * np.log10(power / power.max() + 1e-30)
    bins = np.fft.rfftfreq(len(codes), 1 / SAMPLE_RATE)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(bins / 1e3, decibels, lw=0.5)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB of the carrier")
    axis.set_title(f"Model, die {name}, channel {channel}: {frequency / 1e3:.1f} kHz at -1 dBFS, "
                   f"SNDR {sndr[channel]:.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "spectrum.png", dpi=100)


# one colour a source in both panels of the transfer plot
MODEL, CONV, AGREE = "C0", "C1", "C2"


def transfer_plot(plt, run):
    nominal = die(run / "model" / "tt")
    lsb = nominal.vref / CODES
    ramp = np.linspace(-2 * lsb, nominal.vref + 2 * lsb, 8192)
    codes = nominal.convert_many(0, ramp, noisy=False)
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0))
    axes[0].plot(ramp, codes, lw=0.8, color=MODEL, label="model, channel 0")
    axes[0].set_xlabel("VIN (V)")
    axes[0].set_ylabel("code")
    near = (ramp > 510 * lsb) & (ramp < 514 * lsb)
    axes[1].step(ramp[near] / lsb, codes[near], where="post", lw=0.8, color=MODEL)

    # transistor conversions at tt, conv at code centres and agree at 0.3 LSB from a transition
    conv = read_measures((run / "conv" / "tt" / "run.log").read_text(errors="replace"))
    centres = [3.5, 341.5, 682.5, 1020.5]
    axes[0].plot([c * lsb for c in centres], [conv[f"code{k}"] for k in range(4)], "o", ms=4, color=CONV,
                 label="conv, transistors")
    agree = read_measures((run / "agree" / "tt" / "command.log").read_text(errors="replace"))
    levels = read_measures((run / "agree" / "tt" / "agree.log").read_text(errors="replace"))
    points = [(levels[f"vin{k}_level"], agree[f"code{k}"]) for k in range(4)]
    axes[0].plot(*zip(*points), "s", ms=4, mfc="none", color=AGREE, label="agree, transistors")
    for level, code in points:
        if 510 * lsb < level < 514 * lsb:
            axes[1].plot(level / lsb, code, "s", ms=5, mfc="none", color=AGREE)
    axes[1].set_xlabel("VIN (LSB)")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[1].set_title("at the major carry", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "transfer.png", dpi=100)


def power_plot(plt, run):
    power = read_measures((run / "power" / "tt" / "post.log").read_text())
    idle = read_measures((run / "powerdown" / "tt" / "post.log").read_text())
    supplies = ["VDD", "VREF", "VDDD"]
    converting = [power["p_vdd_uw"], power["p_vref_uw"], power["p_vddd_uw"]]
    waiting = [idle["p_idle_vdd_uw"], idle["p_idle_vref_uw"], idle["p_idle_vddd_uw"]]
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    place = np.arange(len(supplies))
    axis.bar(place - 0.2, converting, 0.4, label="1 MS/s")
    axis.bar(place + 0.2, waiting, 0.4, label="EN high, idle")
    axis.set_xticks(place, supplies)
    axis.set_ylabel("uW")
    axis.set_title("Transistors, extracted core, tt", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(DOC / "power.png", dpi=100)


PLOTS = ("dnl_inl", "spectrum", "transfer", "power")


def main(argv):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "ancad"
    run = run / "spec" if (run / "spec").is_dir() else run
    chosen = set(argv[2:]) or set(PLOTS)
    if chosen - set(PLOTS):
        raise SystemExit(f"plots are {', '.join(PLOTS)}")
    model = run / "model"
    if chosen & {"dnl_inl", "spectrum"}:
        runs = figures_of(model)
        dies = {name: values for name, values in runs.items() if re.search(r"_sample_\d+$", name)}
    if "dnl_inl" in chosen:
        linearity_plot(plt, model, worst_run(dies, "dnl_lsb", max))
    if "spectrum" in chosen:
        spectrum_plot(plt, model, worst_run(dies, "sndr_db", min))
    if "transfer" in chosen:
        transfer_plot(plt, run)
    if "power" in chosen:
        power_plot(plt, run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
