# ============================================================================
# selftest_cases.py    self-test verdicts of the RTL around the model
# ============================================================================

import cocotb

from hebedge import model
from tb.harness import Checks, parameters, STATUS, PASS, FAIL, LIMIT, FREQUENCY
from tb.cases import start, searched, verdict

VERDICT_CYCLES = 24000
LIMIT_CODES    = 80         # threshold offset beyond the 64 codes of reach
LIMIT_START    = 3


async def judge(dut, name, expected, setting_up):
    """One case: the verdict bits read over SPI against the expected verdict ('pass' or a fail flag)."""
    checks = Checks(name, dut._log)
    bench = await setting_up()
    done = await bench.run(VERDICT_CYCLES, until=verdict)
    status = await bench.read(STATUS)
    if expected == "pass":
        right = bool(status & PASS) and not status & FAIL
    else:
        right = bool(status & FAIL) and not status & PASS and bool(status & expected)
    checks.check(done is not None and right, f"wrong self-test verdict (status {status:#04x})")
    checks.close(status=status, verdict_cycles=done)


@cocotb.test()
async def trimmed(dut):
    settings = parameters()
    await judge(dut, "trimmed", "pass", lambda: start(dut, settings))


@cocotb.test()
async def fast(dut):
    settings = parameters()
    await judge(dut, "fast", FREQUENCY, lambda: start(dut, settings, search=False, codes=searched(settings, 1),
                                                      knobs={"open_loop_ratio": 1.01}))


@cocotb.test()
async def slow(dut):
    settings = parameters()
    await judge(dut, "slow", FREQUENCY, lambda: start(dut, settings, search=False, codes=searched(settings, 1),
                                                      knobs={"open_loop_ratio": 0.99}))


@cocotb.test()
async def trim_limit(dut):
    settings = parameters()
    offset = LIMIT_CODES * settings.trim_step_v[1]
    await judge(dut, "trim_limit", LIMIT,
                lambda: start(dut, settings, search=False, codes=searched(settings, 1),
                              trims=(model.TRIM_NOMINAL, LIMIT_START, model.TRIM_NOMINAL),
                              offsets_v=(0.0, offset, 0.0)))
