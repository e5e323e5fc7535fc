"""Self-checking bench of sar_ctrl around one model die, and its reset test."""

import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from analog import (CHANNELS, OUTPUTS, PERIOD_PS, Bench, Checks, idle_now, load_die, monitored, read,
                    wait_ns, write_results)

SEED = 20261224


class Stimulus:
    def __init__(self, bench, monitor, check, rng):
        self.bench = bench
        self.dut = bench.dut
        self.monitor = monitor
        self.check = check
        self.rng = rng

    def random_inputs(self):
        for channel in range(CHANNELS):
            self.bench.vin[channel] = self.rng.uniform(0.0, self.bench.vref)

    def near_transition(self, channel, code):
        """An input within 2 LSB of the die's transition, so that forced decisions go both ways."""
        level = self.monitor.die.transitions(channel)[(code or 512) - 1]
        return level + self.rng.uniform(-2, 2) * self.bench.vref / 1024

    async def clocks(self, count):
        if count:
            await self.bench.after_rise(count)

    async def power_up(self):
        await self.bench.after_rise(1, self.rng.choice([1.0, 32.25]))
        self.dut.en.value = 1

    async def drop_en(self):
        """EN low anywhere in the present half clock, every output idle at once, EN back later."""
        await wait_ns(self.rng.uniform(0.5, 30.0))
        self.dut.en.value = 0
        self.monitor.en_dropped()
        await Timer(1, unit="ps")
        idle_now(self.dut, self.check, "just after EN fell")
        self.dut.soc.value = self.rng.randint(0, 1)
        self.dut.tm.value = self.rng.randint(0, 1)
        await self.clocks(self.rng.randint(1, 3))
        self.dut.soc.value = 0
        self.dut.tm.value = 0
        await self.power_up()

    async def conversions(self, count, back_to_back, move_inputs):
        dut = self.dut
        await self.bench.after_rise()
        for _ in range(count):
            dut.ch.value = self.rng.randrange(CHANNELS)
            dut.soc.value = 1
            await self.bench.after_rise()
            if not back_to_back:
                dut.soc.value = 0
            for _ in range(14):
                if move_inputs:
                    dut.ch.value = self.rng.randrange(CHANNELS)
                    if not back_to_back:
                        dut.soc.value = self.rng.random() < 0.3
                    if self.rng.random() < 0.3:
                        self.bench.vin[self.rng.randrange(CHANNELS)] = self.rng.uniform(0, self.bench.vref)
                await self.bench.after_rise(1, self.rng.uniform(1.0, 30.0) if move_inputs else 1.0)
            if not back_to_back:
                dut.soc.value = 0
                await self.clocks(self.rng.randint(0, 20))
        dut.soc.value = 0
        await self.clocks(17)

    async def forced_frames(self, count, back_to_back):
        """Forced frames of random FCODE, each ended by SOC after 2 to 30 decisions."""
        dut = self.dut
        await self.bench.after_rise()
        for _ in range(count):
            channel = self.rng.randrange(CHANNELS)
            code = self.rng.randrange(1024)
            self.bench.vin[channel] = self.near_transition(channel, code)
            decisions = self.rng.choice([2, 2, 3, 5, 9, 10, 11, 17, 30])
            dut.ch.value = channel
            dut.fcode.value = code
            dut.tm.value = 1
            dut.soc.value = 1
            started = self.monitor.starts
            while self.monitor.starts == started:
                await self.bench.after_rise()
            if decisions > 2:
                dut.soc.value = 0
                await self.clocks(decisions)
                dut.soc.value = 1
            dut.fcode.value = self.rng.randrange(1024)
            await self.clocks(2)
            if not back_to_back:
                dut.soc.value = 0
                await self.clocks(self.rng.randint(3, 12))
        dut.soc.value = 0
        await self.clocks(8)
        dut.tm.value = 0

    async def leave_test_mode(self, half_clocks):
        """A forced frame that TM falling ends in the given half clock after its start, then a
        conversion."""
        dut = self.dut
        dut.ch.value = self.rng.randrange(CHANNELS)
        dut.fcode.value = self.rng.randrange(1024)
        dut.tm.value = 1
        dut.soc.value = 1
        await self.bench.after_rise()
        dut.soc.value = 0
        for half in range(half_clocks):
            if half % 2:
                await RisingEdge(dut.clk)
            else:
                await FallingEdge(dut.clk)
        await wait_ns(self.rng.uniform(1.0, 30.0))
        dut.tm.value = 0
        await self.clocks(20)
        await self.conversions(1, False, False)

    async def enter_test_mode_during_conversion(self):
        dut = self.dut
        dut.fcode.value = self.rng.randrange(1024)
        dut.ch.value = self.rng.randrange(CHANNELS)
        dut.soc.value = 1
        await self.bench.after_rise()
        dut.soc.value = 0
        await self.clocks(self.rng.randint(0, 13))
        dut.tm.value = 1
        await self.clocks(16)
        dut.tm.value = 0


@cocotb.test()
async def self_check(dut):
    _, bench, check, monitor = monitored(dut)
    stimulus = Stimulus(bench, monitor, check, random.Random(SEED))
    await bench.start()
    stimulus.random_inputs()
    await bench.after_rise(4)
    await stimulus.power_up()

    for round in range(10):
        stimulus.random_inputs()
        await stimulus.conversions(8, True, round % 2 == 1)
        stimulus.random_inputs()
        await stimulus.conversions(8, False, round % 2 == 1)

    # EN dropped in every half clock of a conversion and of a forced frame
    for half in range(32):
        for forced in (0, 1):
            stimulus.random_inputs()
            dut.tm.value = forced
            dut.ch.value = half % CHANNELS
            dut.soc.value = 1
            await bench.after_rise()
            dut.soc.value = 0
            for step in range(half):
                await (RisingEdge(dut.clk) if step % 2 else FallingEdge(dut.clk))
            await stimulus.drop_en()
            dut.tm.value = 0
            await stimulus.conversions(1, False, False)

    for round in range(4):
        await stimulus.forced_frames(60, round % 2 == 0)
        stimulus.random_inputs()
        await stimulus.conversions(4, round % 2 == 0, True)

    for half in range(40):
        await stimulus.leave_test_mode(half)
    for _ in range(8):
        await stimulus.enter_test_mode_during_conversion()
        await stimulus.conversions(2, False, False)

    check(monitor.conversions >= 300, f"only {monitor.conversions} conversions were checked")
    check(monitor.forced_decisions >= 2500, f"only {monitor.forced_decisions} forced decisions were checked")
    dut._log.info("%d checks, %d failures, %d conversions, %d forced frames with %d decisions",
                  check.count, check.failures, monitor.conversions, monitor.forced_frames,
                  monitor.forced_decisions)
    write_results({"failures": check.failures, "checks": check.count, "conversions": monitor.conversions,
                   "forced_frames": monitor.forced_frames, "forced_decisions": monitor.forced_decisions,
                   "clocks": bench.rise})


@cocotb.test()
async def reset(dut):
    """Every output known at every edge and between edges once EN has risen. The controller starts
    from Icarus's unknown power-up state, with SOC, CH and TM unknown while EN is low and FCODE
    unknown until the first forced frame."""
    die = load_die()
    bench = Bench(dut, die)
    check = Checks(dut._log)
    rng = random.Random(SEED + 1)
    await bench.start()
    for name in ("soc", "tm"):
        getattr(dut, name).value = LogicArray("X")
    dut.ch.value = LogicArray("XX")
    dut.fcode.value = LogicArray("X" * 10)
    unknown = 0

    async def watch(edge):
        nonlocal unknown
        while True:
            await edge(dut.clk)
            for delay in (0, PERIOD_PS // 4):
                if delay:
                    await Timer(delay, unit="ps")
                await ReadOnly()
                if read(dut.en) == 1:
                    for name in OUTPUTS:
                        if not check(read(getattr(dut, name)) is not None, f"{name} unknown"):
                            unknown += 1

    await bench.after_rise(3)
    cocotb.start_soon(watch(RisingEdge))
    cocotb.start_soon(watch(FallingEdge))
    for wake in range(8):
        await (bench.after_rise(1, rng.uniform(1, 30)) if wake % 2 else bench.after_fall(1, rng.uniform(1, 30)))
        dut.soc.value = 0
        dut.tm.value = 0
        dut.ch.value = 0
        dut.en.value = 1
        for _ in range(60):
            await bench.after_rise(1, rng.uniform(1, 30))
            dut.soc.value = rng.random() < 0.4
            dut.ch.value = rng.randrange(CHANNELS)
            forced = rng.random() < 0.3
            dut.tm.value = forced
            if forced:
                dut.fcode.value = rng.randrange(1024)
            bench.vin[rng.randrange(CHANNELS)] = rng.uniform(0, bench.vref)
        await wait_ns(rng.uniform(1, 60))
        dut.en.value = 0
        bench.en_dropped()
        await bench.after_rise(2)
    dut._log.info("%d checks, %d unknown outputs", check.count, unknown)
    write_results({"reset_unknown": unknown, "checks": check.count})
