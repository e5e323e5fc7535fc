"""Tester sweep of one channel through the forced-code mode, around one model die."""

import cocotb

from analog import monitored, write_results
from ancad import tester

CHANNEL = 0
DECISIONS = 23
FRAMES_PER_TRANSITION = 5


@cocotb.test()
async def sweep(dut):
    die, bench, check, monitor = monitored(dut)
    cmpo = {}
    bench.listeners.append(lambda rise, state, inputs, held, evaluation: cmpo.__setitem__(rise, state["cmpo"]))

    await bench.start()
    await bench.after_rise(4)
    dut.en.value = 1
    await bench.after_rise(2)
    dut.ch.value = CHANNEL
    dut.tm.value = 1
    first = None

    # A frame of n decisions decides at rises 2 to n + 1 after its start, the last because SOC
    # is high again there, and CMPO gives each decision at the next rise. SOC stays high, so the
    # next frame starts 5 rises after the last decision.
    async def measure(code, level, decisions):
        nonlocal first
        bench.vin[CHANNEL] = level
        dut.fcode.value = code
        dut.soc.value = 1
        started = monitor.starts
        while monitor.starts == started:
            await bench.after_rise()
        start = bench.rise
        if first is None:
            first = start
        if decisions > 2:
            dut.soc.value = 0
            await bench.after_rise(decisions)
            dut.soc.value = 1
        await bench.after_rise(start + decisions + 2 - bench.rise)
        return sum(cmpo.pop(rise) for rise in range(start + 3, start + decisions + 3))

    found = await tester.sweep(measure, die.vref / 1024, decisions=DECISIONS,
                               frames_per_transition=FRAMES_PER_TRANSITION)
    await bench.after_rise(4)
    cycles = bench.rise - first
    dut._log.info("swept %d transitions in %d clocks, %d checks, %d failures", len(found.levels), cycles,
                  check.count, check.failures)
    write_results({"levels": found.levels.tolist(), "noise": found.noise, "cycles": cycles,
                   "frames": len(found.frames), "checks": check.count, "failures": check.failures})
