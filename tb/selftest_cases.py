# ============================================================================
# selftest_cases.py    self-test verdicts of the RTL around the model
# ============================================================================

import itertools

import cocotb

from hebedge import model
from tb.harness import Checks, parameters, PASS, FAIL, LIMIT, FREQUENCY
from tb.cases import start, searched, verdict

VERDICT_CYCLES = 24000
LIMIT_CODES    = 80         # threshold offset beyond the 64 codes of reach
LIMIT_START    = 3
WORST_AMPLITUDES_VPP = (0.64, 0.96)     # the specification's +-20% about 0.8 Vpp


async def judge(dut, name, expected, setting_up):
    """One case: the verdict bits read over SPI against the expected verdict ('pass' or a fail flag)."""
    checks = Checks(name, dut._log)
    bench = await setting_up()
    done = await bench.run(VERDICT_CYCLES, until=verdict)
    status = await bench.status()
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


def worst_trim(settings, mode=1):
    """Amplitude and 3-sigma offsets whose model calibration ends nearest a trim limit."""
    band, _ = searched(settings, mode)
    vctrl = model.lock_voltage(settings, mode, band)
    sigma = 3 * settings.comparator_sigma_v
    cases = []
    for amplitude in WORST_AMPLITUDES_VPP:
        for signs in itertools.product((1, -1), repeat=3):
            offsets = tuple(sigma * sign for sign in signs)
            trims, _ = model.calibrate(settings, mode, amplitude, offsets, band, vctrl)
            cases.append((min(min(trims), model.TRIM_MAX - max(trims)), amplitude, offsets))
    return min(cases)


@cocotb.test()
async def worst_amplitude(dut):
    settings = parameters()
    spare, amplitude, offsets = worst_trim(settings)
    dut._log.info(f"worst trim case: {amplitude} Vpp, offsets {tuple(round(o * 1e3, 2) for o in offsets)} mV, "
                  f"{spare} codes spare in the model")
    await judge(dut, "worst_amplitude", "pass",
                lambda: start(dut, settings, search=False, codes=searched(settings, 1),
                              amplitude_vpp=amplitude, offsets_v=offsets))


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
