"""sar_ctrl in Icarus with one model die as its analog side, for the cocotb benches."""

import copy
import json
import os
import pickle

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

PERIOD_PS = 62500
CHANNELS = 4

# Idle levels of the switch and driver outputs
IDLE = {"tp": 0b1111, "pre": 1, "sel": 0, "stg": 1, "up_n": (1 << 40) - 1, "dn": 0,
        "xb_n": 0b11111_00000, "cmp_en": 0, "kick": 0, "refresh": 1, "done": 0, "dout": 0, "cmpo": 0}
OUTPUTS = ("dout", "done", "cmpo", "tp", "pre", "sel", "stg", "up_n", "dn", "xb_n", "kick", "refresh",
           "cmp_en")


def load_die():
    with open(os.environ["ANCAD_DIE"], "rb") as file:
        return pickle.load(file)


def write_results(results):
    with open(os.environ["ANCAD_RESULTS"], "w") as file:
        json.dump(results, file, indent=1)


def read(handle):
    """The value of a signal as an integer, or None while any bit is X or Z."""
    value = handle.value
    if hasattr(value, "is_resolvable") and not value.is_resolvable:
        return None
    return int(value)


async def wait_ns(delay):
    """A delay rounded to the simulator's picosecond."""
    await Timer(round(delay * 1000), unit="ps")


def bits(value, start, count):
    return [(value >> (start + i)) & 1 for i in range(count)]


class Checks:
    """Counts of checks and failures, with the first failures logged."""

    def __init__(self, log):
        self.log = log
        self.count = 0
        self.failures = 0

    def __call__(self, ok, what):
        self.count += 1
        if not ok:
            self.failures += 1
            if self.failures <= 30:
                self.log.error("FAIL at %.1f ns: %s", cocotb.utils.get_sim_time("ns"), what)
        return ok


class Bench:
    """Clock, inputs and the die's comparator around sar_ctrl.

    At every rise the comparator of the die decides if cmp_en is high, from the bottoms that the
    controller drives on the selected channel and the level that channel held at its hold, and CMP
    follows 1 ns later. A channel holds its input at the rise where its TP opens."""

    def __init__(self, dut, die):
        self.dut = dut
        self.die = die
        self.vin = [0.0] * CHANNELS
        self.held = [0.0] * CHANNELS
        self.rise = 0
        self.last_tp = IDLE["tp"]
        self.listeners = []
        self.vref = die.vref

    async def start(self):
        dut = self.dut
        dut.en.value = 0
        dut.soc.value = 0
        dut.ch.value = 0
        dut.tm.value = 0
        dut.fcode.value = 0
        dut.cmp.value = 0
        cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False))
        cocotb.start_soon(self._rises())

    def bottoms(self, channel, up_n, dn):
        """Channel bottoms 1 (VREF) or 0 (VSS), or None where a bottom floats or its driver fights."""
        levels = []
        for u, d in zip(bits(up_n, 10 * channel, 10), bits(dn, 10 * channel, 10)):
            if u != d:
                return None
            levels.append(1 - u)
        return levels

    @staticmethod
    def lsb_bottoms(xb_n):
        # each LSB bottom passes a kit inverter and a two-stage driver
        return [1 - b for b in bits(xb_n, 0, 10)]

    async def _rises(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            self.rise += 1
            state = {name: read(getattr(dut, name)) for name in OUTPUTS}
            inputs = {name: read(getattr(dut, name)) for name in ("en", "soc", "ch", "tm", "fcode")}

            held = []
            tp = state["tp"]
            if tp is not None:
                for channel in range(CHANNELS):
                    if (self.last_tp >> channel) & 1 and not (tp >> channel) & 1:
                        self.held[channel] = self.vin[channel]
                        held.append(channel)
                self.last_tp = tp

            decision = None
            if state["cmp_en"] == 1 and None not in (state["sel"], state["up_n"], state["dn"], state["xb_n"]):
                sel = state["sel"]
                channel = sel.bit_length() - 1
                bottoms = self.bottoms(channel, state["up_n"], state["dn"]) if sel else None
                if sel and sel == 1 << channel and bottoms is not None:
                    lsb = self.lsb_bottoms(state["xb_n"])
                    decision = self.die.decide(channel, self.held[channel], bottoms, lsb)
                else:
                    lsb = None
                evaluation = {"sel": sel, "channel": channel, "bottoms": bottoms, "lsb": lsb,
                              "decision": decision}
            else:
                evaluation = None

            for listener in self.listeners:
                listener(self.rise, state, inputs, held, evaluation)

            await Timer(1, unit="ns")
            if decision is not None:
                dut.cmp.value = decision

    def en_dropped(self):
        self.last_tp = IDLE["tp"]

    # Stimulus: inputs change 1 ns after an edge, or at a given time into the half clock

    async def after_rise(self, count=1, delay_ns=1.0):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
        await wait_ns(delay_ns)

    async def after_fall(self, count=1, delay_ns=1.0):
        for _ in range(count):
            await FallingEdge(self.dut.clk)
        await wait_ns(delay_ns)


class Monitor:
    """Frame by frame expectations of the controller, from its pins alone.

    A start comes at every rise with EN and SOC high while no frame runs, or at the last rise of
    one (16 rises after a conversion's start, 5 after a forced frame's last decision), and never
    otherwise. A conversion decides at rises 2 to 11 after its start and publishes at rise 12 the
    code that die.convert gives for the held level, with the die's noise generator set back to its
    state at the hold so that both see the same comparator noise. A forced frame decides at every
    rise from 2 until the first rise that finds TM low, or SOC high from rise 3 on, with the bottoms
    that the die lists for its transition, and CMPO carries each decision at the next rise. DONE
    stays low and DOUT keeps the last code through forced frames."""

    def __init__(self, bench, check):
        self.bench = bench
        self.die = bench.die
        self.check = check
        self.states = self.die.threshold_states()
        self.frame = None
        self.last_code = 0
        self.last_forced_decision = None
        self.conversions = 0
        self.forced_frames = 0
        self.forced_decisions = 0
        self.starts = 0
        bench.listeners.append(self.on_rise)

    def en_dropped(self):
        self.frame = None
        self.last_code = 0
        self.last_forced_decision = None
        self.bench.en_dropped()

    def free_at(self):
        frame = self.frame
        if frame is None:
            return None
        if not frame["forced"]:
            return frame["start"] + 16
        return None if frame["last"] is None else frame["last"] + 5

    def on_rise(self, rise, state, inputs, held, evaluation):
        check = self.check
        if None in inputs.values():
            check(False, f"input unknown at rise {rise}: {inputs}")
            return
        if not inputs["en"]:
            return
        for name, value in state.items():
            if not check(value is not None, f"{name} unknown at rise {rise}"):
                return

        cmpo_expected = self.last_forced_decision or 0
        self.last_forced_decision = None
        check(state["cmpo"] == cmpo_expected, f"CMPO {state['cmpo']}, expected {cmpo_expected}")

        # start
        free = self.free_at()
        if free is not None and rise > free:
            self.frame = None
        may_start = self.frame is None or rise == free
        start = bool(inputs["soc"]) and may_start
        check(len(held) <= 1, f"channels {held} held at once")
        check(bool(held) == start, f"hold {held} at rise {rise}, start expected {start}")
        if start and held:
            channel = held[0]
            check(channel == inputs["ch"], f"channel {channel} held, CH is {inputs['ch']}")
            code = inputs["fcode"]
            self.frame = {"start": rise, "channel": channel, "forced": bool(inputs["tm"]),
                          "transition": code if code else 512, "level": self.bench.held[channel],
                          "noise": copy.deepcopy(self.die.rng), "last": None}
            self.starts += 1
            if self.frame["forced"]:
                self.forced_frames += 1

        frame = self.frame
        decide = False
        if frame is not None and rise > frame["start"]:
            since = rise - frame["start"]
            if frame["forced"]:
                if frame["last"] is None and (not inputs["tm"] or (inputs["soc"] and since >= 3)):
                    frame["last"] = rise
                decide = since >= 2 and (frame["last"] is None or rise <= frame["last"])
            else:
                decide = 2 <= since <= 11
        check((evaluation is not None) == decide,
              f"comparator {'fired' if evaluation else 'idle'} at rise {rise}, expected {decide}")

        if evaluation is not None and frame is not None:
            channel = frame["channel"]
            check(evaluation["sel"] == 1 << channel, f"SEL {evaluation['sel']:04b} with channel {channel} held")
            check(evaluation["bottoms"] is not None, f"a bottom of channel {channel} not driven")
            check(((state["tp"] >> channel) & 1) == 0 and state["pre"] == 0 and state["stg"] == 0,
                  "comparator fired while tracking")
            if frame["forced"] and evaluation["decision"] is not None:
                row = frame["transition"] - 1
                expected = (self.states[0][row].tolist(), self.states[1][row].tolist())
                check((evaluation["bottoms"], evaluation["lsb"]) == expected,
                      f"forced bottoms {evaluation['bottoms']} {evaluation['lsb']} at transition "
                      f"{frame['transition']}, expected {expected}")
                self.last_forced_decision = evaluation["decision"]
                self.forced_decisions += 1

        # result
        publish = frame is not None and not frame["forced"] and rise == frame["start"] + 12
        done = frame is not None and not frame["forced"] and 12 <= rise - frame["start"] <= 15
        check(state["done"] == int(done), f"DONE {state['done']} at rise {rise}, expected {int(done)}")
        if publish:
            twin = copy.copy(self.die)
            twin.rng = frame["noise"]
            code = twin.convert(frame["channel"], frame["level"])
            check(state["dout"] == code, f"channel {frame['channel']} at {frame['level'] * 1e3:.4f} mV "
                                         f"converted to {state['dout']}, the die gives {code}")
            self.last_code = state["dout"]
            self.conversions += 1
        else:
            check(state["dout"] == self.last_code, f"DOUT {state['dout']} changed from {self.last_code}")


def monitored(dut):
    """The die of $ANCAD_DIE, a bench around it, its checks and a monitor of every conversion."""
    die = load_die()
    bench = Bench(dut, die)
    check = Checks(dut._log)
    return die, bench, check, Monitor(bench, check)


def idle_now(dut, check, what):
    """Every output at its idle level, read at once."""
    for name, idle in IDLE.items():
        value = read(getattr(dut, name))
        check(value == idle, f"{name} = {value} {what}, idle is {idle}")
