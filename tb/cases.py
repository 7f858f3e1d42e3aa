# ============================================================================
# cases.py    cases of the logic testbench around the chip model
# ============================================================================

import dataclasses

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from hebedge import model
from tb.harness import (Bench, Checks, Metastability, parameters, control_word, CONTROL, START_CODES,
                        START_ZERO, START_HIGH, START_LOW, CODES, TRIM_ZERO, TRIM_HIGH, TRIM_LOW,
                        SEQUENCE, LOCK, REF_LOST, DONE, PASS, FAIL, LIMIT, FREQUENCY, CALIBRATED, PERIOD_PS,
                        SPI_HALF_PS, APERTURE_PS)

OUTPUTS        = ("mode", "sync", "rstb", "pfd_arm", "band", "trim_zero", "trim_high", "trim_low", "icp",
                  "preset", "tap", "lock", "ref_lost", "miso")
START_CYCLES   = 4000
LOCK_CYCLES    = 600
VERDICT_CYCLES = 8000
RELEASE_ERROR  = 0.04
SETTLE_CYCLES  = 200       # comparator thresholds settle in 10 us after a ladder tap change
ABSENT_CYCLES  = 400       # 20 us with no reference from reset
STALL_CYCLES   = 60
RAIL_SHARE     = 3         # imbalance at the rail code against the code above it, 1 to this
PHASES         = (0.0, 0.25, 0.5, 0.75, 0.99)     # restart fractions of a VCO cycle
WINDOW_CYCLES  = 256
LOCK_TOLERANCE = 1         # completions a window in lock may be off
COUNT_LIMIT    = 5         # completions off in a window before the sequence starts again, 2% of 256
RESTART_LIMIT  = 3         # slips before a give-up
SLIP_CYCLES    = 40        # restart to a slip caught, over the 32-cycle blanking and the synchroniser
MONITOR_CYCLES = 1024
FIRST_LOCK_VPP = 0.96      # top of the reference amplitude range, where REFM edge 1 comes earliest
DITHER_CYCLES  = (model.PASS_LIMIT + 1) * 3 * (WINDOW_CYCLES + 4)     # passes of up to three windows


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

async def start(dut, settings, mode=1, search=True, calibrate=True, codes=None, trims=None, knobs=None, **chip):
    """A bench around a new chip model, with the start registers written before REF0 runs."""
    bench = Bench(dut, model.Chip(settings, mode=mode, **chip))
    for knob, value in (knobs or {}).items():
        setattr(bench.chip, knob, value)
    await bench.reset()
    if codes is not None:
        await bench.write(START_CODES, codes[0] | codes[1] << 4)
    if trims is not None:
        for address, code in zip((START_ZERO, START_HIGH, START_LOW), trims):
            await bench.write(address, code)
    await bench.write(CONTROL, control_word(mode=mode, search=search, calibrate=calibrate))
    return bench


async def locked_at_960(dut, name, ahead):
    """A bench started in band and tap with calibration off, run to lock; (settings, checks, bench)."""
    settings = parameters()
    checks = Checks(name, dut._log)
    bench = await start(dut, settings, search=False, calibrate=False, codes=searched(settings, 1))
    checks.check(await bench.run(LOCK_CYCLES, until=Bench.locked) is not None, f"no lock {ahead}")
    return settings, checks, bench


def searched(settings, mode):
    band, tap, _ = model.band_search(settings, mode)
    return band, tap


def quiet(checks, bench):
    gap = bench.calibration_gap
    checks.check(gap is not None and gap >= SETTLE_CYCLES,
                 f"a calibration window counted {gap} cycles after a preset or tap change")


def replayed(checks, bench):
    """The RTL's codes window by window against the model's rule on the same counts."""
    replay = bench.replay
    checks.check(replay.windows > 0, "no calibration window seen")
    checks.check(not replay.mismatches,
                 f"RTL codes against the model's rule (window, RTL, model): {replay.mismatches[:3]}")
    calibrated = int(bench.dut.u_calibration.calibrated.value) == 1
    checks.check(calibrated == replay.calibrated,
                 f"RTL calibrated {int(calibrated)}, the model's rule {int(replay.calibrated)}")
    return dict(windows=replay.windows, passes=replay.passes)


def armed(checks, bench):
    """The arm level at each of the model's PFD releases and the PFD at each restart, as figures for the
    case's record."""
    checks.check(bench.releases > 0, "no PFD release in the model to hold pfd_arm against")
    checks.check(bench.arm_errors == 0, f"{bench.arm_errors} of {bench.releases} PFD releases with pfd_arm not "
                 f"high from the REF0 rise before the capture")
    errors = bench.restart_errors
    checks.check(not errors, f"{len(errors)} of {len(bench.restarts)} restarts without the PFD closed at the "
                 f"capture and opened at the divider's release: {errors[:3]}")
    return dict(arm_timing_errors=bench.arm_errors, releases=bench.releases, restarts=len(bench.restarts),
                restart_errors=len(errors), stopped_syncs=bench.stopped_syncs)


def verdict(bench):
    return int(bench.dut.u_sequencer.selftest_done.value) == 1


async def startup(dut, name, mode, absent=0):
    """Start-up to a self-test verdict, with the reference held off for `absent` cycles from reset."""
    settings = parameters()
    checks = Checks(name, dut._log)
    outcomes = model.search_outcomes(settings, mode)
    bench = await start(dut, settings, mode=mode, knobs={"reference_present": not absent})
    if absent:
        await without_reference(checks, bench, absent)

    cycles = await bench.run(START_CYCLES, until=Bench.locked)
    checks.check(cycles is not None, "no lock from start-up")
    band = bench.level("band")
    found = (band, bench.level("tap"))
    checks.check(found in outcomes, f"band and tap {found}, model's search gives {sorted(outcomes)}")
    checks.check(bench.level("mode") == mode, "mode pin")
    checks.check("give_up" not in bench.states, "a restart failed three times")

    bench.watch()
    done = await bench.run(VERDICT_CYCLES, until=verdict)
    checks.check(done is not None, "no self-test verdict")
    checks.check("acquire" not in bench.states and bench.locked(), "lock lost during calibration")
    status = await bench.status()
    checks.check(status & PASS and not status & FAIL, f"self-test of a trimmed loop did not pass (status {status:#04x})")
    checks.check(not status & LIMIT, "trim-limit flag")
    trims = tuple(bench.level(name) for name in ("trim_zero", "trim_high", "trim_low"))
    vctrl = model.lock_voltage(settings, mode, band)
    expected, _ = model.calibrate(settings, mode, 0.8, (0.0, 0.0, 0.0), band, vctrl)
    # Comparator noise makes the signs near balance random, so each code may end one step away
    near = all(abs(code - model_code) <= 1 for code, model_code in zip(trims, expected))
    checks.check(near, f"trims {trims}, model's calibration gives {tuple(expected)}")
    quiet(checks, bench)
    figures = replayed(checks, bench)
    checks.close(lock_cycles=cycles, verdict_cycles=done, trims=list(trims), calibration_gap=bench.calibration_gap,
                 **figures, **armed(checks, bench))


async def without_reference(checks, bench, cycles):
    """No reference from reset: loss flagged and read over SPI, with the divider running on the VCO."""
    cleared = 0
    rises = 0
    for _ in range(cycles):
        observation = await bench.cycle()
        cleared += bench.level("ref_lost") == 0
        rises += sum(1 for _, name, level in observation.events if name == "fbclk" and level == 1)
    checks.check(cleared == 0, f"ref_lost low in {cleared} of {cycles} cycles with no reference")
    checks.check(rises > 0, "FBCLK did not run with no reference")
    checks.check(bench.level("rstb") == 1, "divider held in reset with no reference")
    checks.check(bench.level("pfd_arm") == 0 and bench.level("preset") == 1,
                 "PFD armed or preset off with no reference")
    status = await bench.status()
    checks.check(status & REF_LOST and not status & LOCK, f"status {status:#04x} with no reference")
    bench.chip.reference_present = True


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_test(dut):
    """Every input held, reset asserted and released: no output bit may be X or Z."""
    for name in ("ref0", "fbclk", "high", "low", "sck", "mosi"):
        getattr(dut, name).value = 0
    dut.bb.value = 0
    dut.csn.value = 1
    dut.rst_n.value = 0
    await Timer(100, unit="ns")
    dut.rst_n.value = 1
    await Timer(100, unit="ns")
    unknown = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        bad = sum(1 for bit in text if bit not in "01")
        if bad:
            dut._log.error("output %s reads %s after reset", name, text)
        unknown += bad
    Checks("reset", dut._log).close(reset_unknowns=unknown)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

@cocotb.test()
async def startup_960(dut):
    await startup(dut, "startup_960", 1)


@cocotb.test()
async def startup_720(dut):
    await startup(dut, "startup_720", 0)


@cocotb.test()
async def late_reference(dut):
    await startup(dut, "late_reference", 1, absent=ABSENT_CYCLES)


# ----------------------------------------------------------------------------
# Release at the edge of the preset error
# ----------------------------------------------------------------------------

async def release(dut, name, mode, error):
    """Preset where the band runs `error` off target, restart at the worst phase, and no slip allowed."""
    settings = parameters()
    checks = Checks(name, dut._log)
    band, _ = searched(settings, mode)
    tuning = model.Tuning(*settings.bands[(mode, band)])
    voltage = tuning.voltage(model.target_hz(settings, mode) * (1 + error))
    taps = list(settings.taps_v)
    taps[1] = voltage
    shifted = dataclasses.replace(settings, taps_v=tuple(taps))
    trims, _ = model.calibrate(settings, mode, 0.8, (0.0, 0.0, 0.0), band, model.lock_voltage(settings, mode, band))
    worst = max(PHASES, key=lambda phase: model.lock_time(settings, mode, error, phase, trims=trims, span=6e-6))
    bench = await start(dut, shifted, mode=mode, search=False, calibrate=False, codes=(band, 1), trims=trims)

    # Every restart lands at the phase that the model finds slowest to settle
    restart = bench.chip.loop.restart
    bench.chip.loop.restart = lambda fraction=None: restart(worst)

    cycles = await bench.run(LOCK_CYCLES, until=Bench.locked)
    checks.check(cycles is not None, f"no lock within {LOCK_CYCLES} cycles of release")
    restarts = int(bench.dut.u_sequencer.restarts.value)
    checks.check(restarts == 0, f"{restarts} restarts after release")
    await bench.run(40)
    errors = [abs(e) for e in bench.last[2].pfd_errors_s if e == e]
    checks.check(bench.locked() and errors and max(errors) < 100e-12, "PFD errors above 100 ps after lock")
    checks.check(bench.last[2].idx_at_ref0 == 0, "pattern not aligned after lock")
    checks.close(lock_cycles=cycles, restart_phase=worst, **armed(checks, bench))


@cocotb.test()
async def release_960_fast(dut):
    await release(dut, "release_960_fast", 1, RELEASE_ERROR)


@cocotb.test()
async def release_960_slow(dut):
    await release(dut, "release_960_slow", 1, -RELEASE_ERROR)


@cocotb.test()
async def release_720_fast(dut):
    await release(dut, "release_720_fast", 0, RELEASE_ERROR)


@cocotb.test()
async def release_720_slow(dut):
    await release(dut, "release_720_slow", 0, -RELEASE_ERROR)


# ----------------------------------------------------------------------------
# First lock from the reset codes at the top amplitude
# ----------------------------------------------------------------------------

def trims_of(bench):
    return tuple(bench.level(pin) for pin in ("trim_zero", "trim_high", "trim_low"))


def reset_codes(bench):
    return trims_of(bench) == (model.TRIM_NOMINAL,) * 3


def latest_release(settings, mode):
    """(delay, fraction): the restart fraction whose PFD release falls latest after the REF0 rise."""
    frequency = model.target_hz(settings, mode)
    fractions = set(PHASES)
    if settings.restart_sweep is not None:
        fractions |= {float(point[0]) for point in settings.restart_sweep[mode]}
    return max((fraction / frequency + model.restart_timing(settings, mode, fraction, frequency)[1], fraction)
               for fraction in fractions)


async def first_lock(dut, name, mode):
    """Lock before calibration, trims at their reset code, at the top amplitude with the +A/2 offset 3 sigma
    low, and the restart at the phase of the latest release: REFM edge 1 comes earliest here, and a release
    after it slips the pattern and spends a restart.

    Band search is skipped, with its band and tap written as start codes, since it moves neither the trims
    nor the release.
    """
    settings = parameters()
    checks = Checks(name, dut._log)
    offsets = (0.0, -3 * settings.comparator_sigma_v, 0.0)
    _, worst = latest_release(settings, mode)
    bench = await start(dut, settings, mode=mode, search=False, codes=searched(settings, mode),
                        amplitude_vpp=FIRST_LOCK_VPP, offsets_v=offsets)
    restart = bench.chip.loop.restart
    bench.chip.loop.restart = lambda fraction=None: restart(worst)

    # The release against REFM edge 1 of the same cycle
    released = await bench.run(START_CYCLES, until=lambda b: b.releases > 0)
    checks.check(released is not None, "no PFD release from start-up")
    edges = bench.chip.loop.offsets()
    edge = edges[1] - edges[0]
    release = bench.last[2].released_at if released is not None else None
    at = "no" if release is None else f"{release * 1e9:.3f} ns"
    checks.check(release is not None and release < edge,
                 f"PFD release {at} after REF0, not before REFM edge 1 at {edge * 1e9:.3f} ns")
    checks.check(reset_codes(bench), f"trims {trims_of(bench)} at the release, not the reset codes")

    cycles = await bench.run(LOCK_CYCLES, until=Bench.locked)
    checks.check(cycles is not None, f"no lock within {LOCK_CYCLES} cycles of the release")
    checks.check(len(bench.restarts) == 1 and "give_up" not in bench.states,
                 f"{len(bench.restarts)} restarts to the first lock, not 1")
    checks.check(bench.last[2].idx_at_ref0 == 0, "pattern not aligned at lock")
    checks.check(reset_codes(bench), f"trims {trims_of(bench)} at lock, not the reset codes")
    timing = dict(release_ns=release * 1e9, margin_ns=(edge - release) * 1e9) if release is not None else {}
    checks.close(lock_cycles=cycles, restart_phase=worst, edge1_ns=edge * 1e9, **timing, **armed(checks, bench))


@cocotb.test()
async def first_lock_960(dut):
    await first_lock(dut, "first_lock_960", 1)


@cocotb.test()
async def first_lock_720(dut):
    await first_lock(dut, "first_lock_720", 0)


# ----------------------------------------------------------------------------
# Pattern three edges off
# ----------------------------------------------------------------------------

@cocotb.test()
async def shifted_pattern(dut):
    settings, checks, bench = await locked_at_960(dut, "shifted_pattern", "before the shift")

    # The pattern 4,16,4 repeats every three edges, so only IDX moves
    loop = bench.chip.loop
    loop.index = (loop.index + 3) % 6
    bench.watch()
    caught = await bench.run(8, until=lambda b: b.level("sync") == 1)
    checks.check(caught is not None, "shifted pattern not caught within 8 cycles")
    relock = await bench.run(LOCK_CYCLES, until=Bench.locked)
    checks.check(relock is not None, "no lock after the restart")
    await bench.run(4)
    checks.check(bench.last[2].idx_at_ref0 == 0, "IDX at REF0's rise is not 0 after relock")
    checks.close(caught_cycles=caught, relock_cycles=relock, **armed(checks, bench))


# ----------------------------------------------------------------------------
# Self-test verdicts
# ----------------------------------------------------------------------------

async def failing_selftest(dut, name, flag, **chip):
    settings = parameters()
    checks = Checks(name, dut._log)
    trims = chip.pop("trims", None)
    bench = await start(dut, settings, search=False, codes=searched(settings, 1), trims=trims, **chip)
    done = await bench.run(VERDICT_CYCLES, until=verdict)
    checks.check(done is not None, "no self-test verdict")
    status = await bench.status()
    checks.check(status & FAIL and not status & PASS, f"self-test did not fail (status {status:#04x})")
    checks.check(status & flag, f"flag {flag:#04x} not set (status {status:#04x})")
    return bench, checks, dict(verdict_cycles=done, status=status)


@cocotb.test()
async def calibration_limit(dut):
    """The +A/2 comparator 80 mV high, beyond its trim range, from a start code near the bottom."""
    bench, checks, figures = await failing_selftest(dut, "calibration_limit", LIMIT, offsets_v=(0.0, 0.08, 0.0),
                                                    trims=(64, 3, 64))
    checks.check(bench.level("trim_high") == 0, f"trim_high ends at {bench.level('trim_high')}, not 0")
    calibrated = int(bench.dut.u_calibration.calibrated.value)
    checks.check(calibrated == 1, "calibration did not end with the +A/2 trim held at its limit")
    quiet(checks, bench)
    figures.update(replayed(checks, bench))
    checks.close(calibration_gap=bench.calibration_gap, **figures, **armed(checks, bench))


@cocotb.test()
async def loop_fast(dut):
    bench, checks, figures = await failing_selftest(dut, "loop_fast", FREQUENCY, knobs={"open_loop_ratio": 1.01})
    checks.close(**figures, **armed(checks, bench))


@cocotb.test()
async def loop_slow(dut):
    bench, checks, figures = await failing_selftest(dut, "loop_slow", FREQUENCY, knobs={"open_loop_ratio": 0.99})
    checks.close(**figures, **armed(checks, bench))


def high_imbalance(settings, mode, band, vctrl, trims, offset):
    """Expected +A/2 imbalance of a locked loop, the late share of its rising edge less that of its falling
    edge, at trims (zero, high, low) and an offset of the +A/2 comparator."""
    loop = model.locked_loop(settings, mode, band, vctrl, trims, offsets_v=(0.0, offset, 0.0))
    loop.cycles_for(64)
    loop.bb_log.clear()
    loop.cycle()
    late = {index: loop.late_probability(k, margin) for _, k, index, margin in loop.bb_log}
    return late[model.RISING_EDGE[1]] - late[model.FALLING_EDGE[1]]


def rail_offset(settings, mode, band, vctrl):
    """+A/2 offset that leaves the expected imbalance at trim code 0 negative and RAIL_SHARE times smaller
    than the positive one at code 1, so calibration from code 0 ends there without asking past it."""
    def expected(offset, code):
        trims = (model.TRIM_NOMINAL, code, model.TRIM_NOMINAL)
        return high_imbalance(settings, mode, band, vctrl, trims, offset)

    balanced, _ = model.calibrate(settings, mode, 0.8, (0.0, 0.0, 0.0), band, vctrl)
    low = (balanced[1] - 2) * settings.trim_step_v[1]
    high = (balanced[1] + 2) * settings.trim_step_v[1]
    for _ in range(30):
        middle = (low + high) / 2
        if RAIL_SHARE * expected(middle, 0) + expected(middle, 1) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@cocotb.test()
async def calibration_rail(dut):
    """The +A/2 balance just above trim code 0, from start code 0: calibration ends on 0 and flags a limit."""
    settings = parameters()
    band, _ = searched(settings, 1)
    vctrl = model.lock_voltage(settings, 1, band)
    offset = rail_offset(settings, 1, band, vctrl)
    trims = (model.TRIM_NOMINAL, 0, model.TRIM_NOMINAL)
    expected, flags = model.calibrate(settings, 1, 0.8, (0.0, offset, 0.0), band, vctrl, trims=trims)
    bench, checks, figures = await failing_selftest(dut, "calibration_rail", LIMIT, offsets_v=(0.0, offset, 0.0),
                                                    trims=trims)
    checks.check(expected[1] == 0 and flags[1],
                 f"model's calibration gives +A/2 code {expected[1]} and flag {flags[1]}, not 0 with its flag")
    checks.check(bench.level("trim_high") == 0, f"trim_high ends at {bench.level('trim_high')}, not 0")
    limit = int(bench.dut.u_calibration.u_high.limit.value)
    checks.check(limit == 0, "the +A/2 channel asked past code 0")
    checks.check(int(bench.dut.u_calibration.calibrated.value) == 1, "calibration did not end")
    quiet(checks, bench)
    figures.update(replayed(checks, bench))
    checks.close(offset_mv=offset * 1e3, calibration_gap=bench.calibration_gap, **figures, **armed(checks, bench))


# ----------------------------------------------------------------------------
# Calibration that dithers to the pass limit
# ----------------------------------------------------------------------------

def balance_offset(settings, mode, band, vctrl, trims):
    """+A/2 offset at which the expected +A/2 imbalance at `trims` is nil, found within three trim steps."""
    step = settings.trim_step_v[1]
    low, high = -3 * step, 3 * step
    if not high_imbalance(settings, mode, band, vctrl, trims, low) < 0 < high_imbalance(settings, mode, band,
                                                                                         vctrl, trims, high):
        raise model.ModelError(f"no +A/2 balance within three trim steps of trims {trims}")
    for _ in range(30):
        middle = (low + high) / 2
        if high_imbalance(settings, mode, band, vctrl, trims, middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@cocotb.test()
async def calibration_dither(dut):
    """The +A/2 offset puts the balance on one of two neighbouring codes and moves it to the other at every
    new pass, so each pass ends on the neighbour of the code it began on. Calibration ends at the pass limit
    on one of the two, with no limit flag."""
    settings = parameters()
    checks = Checks("calibration_dither", dut._log)
    band, tap = searched(settings, 1)
    vctrl = model.lock_voltage(settings, 1, band)
    balanced, _ = model.calibrate(settings, 1, 0.8, (0.0, 0.0, 0.0), band, vctrl)
    codes = (balanced[1], balanced[1] + 1)
    offsets = [balance_offset(settings, 1, band, vctrl, (balanced[0], code, balanced[2])) for code in codes]
    trims = (balanced[0], codes[0], balanced[2])
    bench = await start(dut, settings, search=False, codes=(band, tap), trims=trims,
                        offsets_v=(0.0, offsets[1], 0.0))
    checks.check(await bench.run(LOCK_CYCLES, until=Bench.locked) is not None, "no lock ahead of calibration")
    bench.watch()

    # Pass n runs with the balance on codes[n % 2], from pass 1 on
    calibration = dut.u_calibration
    count = int(calibration.passes.value)
    ends = []
    ran = None
    for cycle in range(1, DITHER_CYCLES + 1):
        await bench.cycle()
        if int(calibration.passes.value) != count:
            count = int(calibration.passes.value)
            ends.append(bench.level("trim_high"))
            bench.chip.offsets_v = (0.0, offsets[(len(ends) + 1) % 2], 0.0)
        if int(calibration.calibrated.value):
            ends.append(bench.level("trim_high"))
            ran = cycle
            break
    checks.check(ran is not None, f"calibration did not end within {DITHER_CYCLES} cycles ({len(ends)} passes)")
    expected = [codes[n % 2] for n in range(1, model.PASS_LIMIT + 1)]
    checks.check(ends == expected,
                 f"+A/2 codes at the pass ends {ends}, a dither to the pass limit gives {expected}")
    status = await bench.status()
    checks.check(status & CALIBRATED and not status & LIMIT, f"status {status:#04x} after the pass limit")
    checks.check(bench.locked() and "acquire" not in bench.states, "lock lost during calibration")
    quiet(checks, bench)
    figures = replayed(checks, bench)
    checks.close(codes=list(codes), pass_ends=ends, calibration_cycles=ran,
                 offsets_mv=[offset * 1e3 for offset in offsets], calibration_gap=bench.calibration_gap,
                 **figures, **armed(checks, bench))


# ----------------------------------------------------------------------------
# Self-test verdict through a loss of lock
# ----------------------------------------------------------------------------

async def verdict_in_lock(checks, bench, what):
    """Run to the next lock, where no verdict may stand, and on to its own verdict; the status read then."""
    relock = await bench.run(START_CYCLES, until=Bench.locked)
    checks.check(relock is not None, f"no relock {what}")
    status = await bench.status()
    checks.check(not status & (DONE | PASS | FAIL | FREQUENCY), f"verdict standing at the relock {what} "
                 f"(status {status:#04x})")
    done = await bench.run(VERDICT_CYCLES, until=verdict)
    checks.check(done is not None, f"no self-test verdict in the lock {what}")
    return relock, done, await bench.status()


@cocotb.test()
async def relock_after_give_up(dut):
    """A loop 1% fast gives up with a failing verdict, then comes back to frequency, relocks and passes."""
    bench, checks, figures = await failing_selftest(dut, "relock_after_give_up", FREQUENCY,
                                                    knobs={"open_loop_ratio": 1.01})
    checks.check(not bench.locked(), "lock with the loop 1% fast")

    bench.chip.open_loop_ratio = None
    relock, done, status = await verdict_in_lock(checks, bench, "after the give-up")
    checks.check(status & PASS and not status & (FAIL | FREQUENCY),
                 f"self-test of the relocked loop did not pass (status {status:#04x})")
    checks.close(relock_cycles=relock, second_verdict_cycles=done, second_status=status, **figures,
                 **armed(checks, bench))


@cocotb.test()
async def stall_after_pass(dut):
    """A trimmed loop passes, its divider stalls, and no pass may be read until the next lock's verdict."""
    settings = parameters()
    checks = Checks("stall_after_pass", dut._log)
    bench = await start(dut, settings, search=False, codes=searched(settings, 1))
    done = await bench.run(VERDICT_CYCLES, until=verdict)
    checks.check(done is not None, "no self-test verdict")
    status = await bench.status()
    checks.check(status & PASS and status & LOCK, f"self-test of a trimmed loop did not pass (status {status:#04x})")

    bench.chip.divider_stalled = True
    await bench.run(STALL_CYCLES)
    status = await bench.status()
    checks.check(not status & LOCK, f"lock kept with the divider stalled (status {status:#04x})")
    checks.check(not status & (DONE | PASS), f"verdict kept after the stall dropped lock (status {status:#04x})")

    bench.chip.divider_stalled = False
    relock, again, status = await verdict_in_lock(checks, bench, "after the stall")
    checks.check(status & PASS and not status & FAIL, f"self-test after the stall did not pass (status {status:#04x})")
    checks.close(verdict_cycles=done, relock_cycles=relock, second_verdict_cycles=again, **armed(checks, bench))


@cocotb.test()
async def give_up_on_frequency(dut):
    """A divider that slips its pattern after every restart, on a loop at frequency: the give-up restarts the
    divider, its monitor measures the closed loop at frequency, and the verdict fails for the give-up alone."""
    settings = parameters()
    checks = Checks("give_up_on_frequency", dut._log)
    bench = await start(dut, settings, search=False, calibrate=False, codes=searched(settings, 1))

    # The pattern 4,16,4 repeats every three edges, so only IDX moves and the loop stays at frequency
    caught = []
    for slip in range(1, RESTART_LIMIT + 1):
        restarted = await bench.run(START_CYCLES, until=lambda b: b.state() == "acquire")
        checks.check(restarted is not None, f"no restart ahead of slip {slip}")
        loop = bench.chip.loop
        loop.index = (loop.index + 3) % 6
        found = await bench.run(SLIP_CYCLES, until=lambda b: b.state() in ("restart", "give_up"))
        checks.check(found is not None, f"slip {slip} not caught within {SLIP_CYCLES} cycles")
        caught.append(found)
    checks.check(bench.state() == "give_up", f"state {bench.state()} after {RESTART_LIMIT} slips, not give_up")

    # Monitor window, up to the cycle before the return to reset
    last = None
    for _ in range(MONITOR_CYCLES + 8):
        observation = await bench.cycle()
        if bench.state() != "give_up":
            break
        last = observation
    checks.check(bench.state() == "reset", f"state {bench.state()} after the give-up's monitor window")
    sent = bench.restarts.count("give_up")
    checks.check(sent == 1, f"{sent} restarts sent from the give-up, not 1")
    errors = [abs(e) for e in last.pfd_errors_s if e == e] if last else []
    checks.check(last is not None and last.idx_at_ref0 == 0 and errors and max(errors) < 100e-12,
                 "loop not closed and aligned at the end of the give-up's monitor window")

    status = await bench.status()
    checks.check(status & DONE and status & FAIL and not status & PASS,
                 f"give-up verdict not a fail (status {status:#04x})")
    checks.check(not status & FREQUENCY, f"frequency flag on a loop at frequency (status {status:#04x})")
    checks.close(slip_cycles=caught, status=status, **armed(checks, bench))


# ----------------------------------------------------------------------------
# Loss and return of the reference
# ----------------------------------------------------------------------------

@cocotb.test()
async def reference_loss(dut):
    settings = parameters()
    checks = Checks("reference_loss", dut._log)
    bench = await start(dut, settings, calibrate=False)
    checks.check(await bench.run(START_CYCLES, until=Bench.locked) is not None, "no lock before the loss")
    band, tap = bench.level("band"), bench.level("tap")

    bench.chip.reference_present = False
    lost = await bench.run(20, until=lambda b: b.level("ref_lost") == 1)
    checks.check(lost is not None, "loss of reference not flagged within 20 cycles")
    await bench.run(20)
    checks.check(bench.level("preset") == 1, "preset not held while the reference is away")
    checks.check(bench.level("pfd_arm") == 0, "PFD left armed while the reference is away")
    checks.check(bench.level("lock") == 0, "lock kept while the reference is away")
    checks.check(bench.level("rstb") == 1, "divider held in reset while the reference is away")

    bench.chip.reference_present = True
    bench.watch()
    back = await bench.run(20, until=lambda b: b.level("ref_lost") == 0)
    checks.check(back is not None, "loss of reference still flagged 20 cycles after its return")
    relock = await bench.run(LOCK_CYCLES, until=Bench.locked)
    checks.check(relock is not None, "no relock after the reference returned")
    checks.check("search" not in bench.states, "band search ran again after the reference returned")
    checks.check((bench.level("band"), bench.level("tap")) == (band, tap), "band or tap lost with the reference")
    checks.close(flag_cycles=lost, relock_cycles=relock, **armed(checks, bench))


# ----------------------------------------------------------------------------
# Stalled divider
# ----------------------------------------------------------------------------

@cocotb.test()
async def divider_stall(dut):
    settings = parameters()
    checks = Checks("divider_stall", dut._log)
    bench = await start(dut, settings, calibrate=False)
    checks.check(await bench.run(START_CYCLES, until=Bench.locked) is not None, "no lock before the stall")

    bench.chip.divider_stalled = True
    bench.watch()
    dropped = await bench.run(40, until=lambda b: b.state() == "reset")
    checks.check(dropped is not None, "watchdog did not return the sequencer to reset within 40 cycles")
    checks.check(bench.level("lock") == 0, "lock kept with the divider stalled")
    await bench.run(100)

    bench.chip.divider_stalled = False
    bench.watch()
    relock = await bench.run(START_CYCLES, until=Bench.locked)
    checks.check(relock is not None, "no relock after the divider resumed")
    checks.check("search" in bench.states, "band search did not run after the stall")
    checks.close(watchdog_cycles=dropped, relock_cycles=relock, **armed(checks, bench))


# ----------------------------------------------------------------------------
# Count errors with the pattern aligned
# ----------------------------------------------------------------------------

def window_started(bench):
    return bench.state() == "locked" and int(bench.dut.u_sequencer.timer.value) == 1


async def miscounted(checks, bench, completions, cycles, until):
    """Completions added or dropped from the next cycle on; the cycles run until `until` holds, or None."""
    bench.watch()
    before = bench.miscounted
    bench.chip.miscount(completions)
    count = await bench.run(cycles, until=until)
    changed = bench.miscounted - before
    checks.check(changed == completions, f"the model changed {changed:+d} completions, not {completions:+d}")
    return count


@cocotb.test()
async def bad_window(dut):
    """Windows in lock off by one, two and five completions, each starting at a window's first cycle."""
    settings, checks, bench = await locked_at_960(dut, "bad_window", "before the count errors")

    # Within the lock tolerance
    ended = await miscounted(checks, bench, LOCK_TOLERANCE, WINDOW_CYCLES + 1, window_started)
    checks.check(ended == WINDOW_CYCLES, f"next window started after {ended} cycles in lock")
    checks.check(bench.locked() and bench.states == {"locked"},
                 f"lock dropped on a window {LOCK_TOLERANCE:+d} completion off (states {sorted(bench.states)})")

    # Beyond the lock tolerance, up to the count-error limit
    drops = []
    for completions in (-(LOCK_TOLERANCE + 1), COUNT_LIMIT):
        dropped = await miscounted(checks, bench, completions, WINDOW_CYCLES + 1, lambda b: not b.locked())
        checks.check(dropped == WINDOW_CYCLES,
                     f"lock dropped after {dropped} cycles on a window {completions:+d} completions off")
        checks.check(bench.state() == "acquire", f"state {bench.state()} after a window {completions:+d} off")
        relock = await bench.run(WINDOW_CYCLES + 1, until=Bench.locked)
        checks.check(relock == WINDOW_CYCLES, f"relock after {relock} cycles, not at the next window")
        checks.check(bench.states == {"locked", "acquire"},
                     f"states {sorted(bench.states)} around a window {completions:+d} completions off")
        drops.append(dropped)

    checks.check(bench.last[2].idx_at_ref0 == 0, "IDX at REF0's rise is not 0")
    checks.close(drop_cycles=drops, **armed(checks, bench))


@cocotb.test()
async def count_error_search(dut):
    """Windows in lock one completion past the count-error limit, each way, send the sequence back to band search."""
    settings = parameters()
    checks = Checks("count_error_search", dut._log)
    outcomes = model.search_outcomes(settings, 1)
    bench = await start(dut, settings, calibrate=False)
    checks.check(await bench.run(START_CYCLES, until=Bench.locked) is not None, "no lock from start-up")

    drops, relocks = [], []
    for completions in (-(COUNT_LIMIT + 1), COUNT_LIMIT + 1):
        dropped = await miscounted(checks, bench, completions, WINDOW_CYCLES + 1, lambda b: b.state() == "reset")
        checks.check(dropped == WINDOW_CYCLES,
                     f"reset after {dropped} cycles on a window {completions:+d} completions off")
        checks.check(bench.states == {"locked", "reset"} and not bench.locked(),
                     f"states {sorted(bench.states)}, lock {bench.level('lock')} at a window {completions:+d} off")
        relock = await bench.run(START_CYCLES, until=Bench.locked)
        checks.check(relock is not None, f"no relock after a window {completions:+d} completions off")
        checks.check("search" in bench.states, f"band search did not run after a window {completions:+d} off")
        found = (bench.level("band"), bench.level("tap"))
        checks.check(found in outcomes, f"band and tap {found} after the search, model's search gives {sorted(outcomes)}")
        drops.append(dropped)
        relocks.append(relock)

    await bench.run(4)
    checks.check(bench.last[2].idx_at_ref0 == 0, "IDX at REF0's rise is not 0 after relock")
    checks.close(drop_cycles=drops, relock_cycles=relocks, **armed(checks, bench))


# ----------------------------------------------------------------------------
# Mode change
# ----------------------------------------------------------------------------

@cocotb.test()
async def mode_change(dut):
    settings, checks, bench = await locked_at_960(dut, "mode_change", "at 960 MHz")

    await bench.write(CONTROL, control_word(mode=0, calibrate=False))
    bench.watch()
    dropped = await bench.run(8, until=lambda b: not b.locked())
    checks.check(dropped is not None, "lock kept after the mode change")
    relock = await bench.run(START_CYCLES, until=Bench.locked)
    checks.check(relock is not None, "no lock after the change to 720 MHz")
    checks.check(bench.level("mode") == 0, "mode pin still 1")
    checks.check("search" in bench.states, "the sequence did not run again")
    bands = sorted({band for band, _ in model.search_outcomes(settings, 0)})
    checks.check(bench.level("band") in bands, f"band {bench.level('band')} at 720 MHz, model's search gives {bands}")
    await bench.run(8)
    checks.check(bench.last[2].idx_at_ref0 == 0 and abs(bench.last[2].frequency_hz / 720e6 - 1) < 1e-3,
                 "loop not at 720 MHz and aligned")
    checks.close(relock_cycles=relock, **armed(checks, bench))


# ----------------------------------------------------------------------------
# Registers over SPI
# ----------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    settings = parameters()
    checks = Checks("registers", dut._log)
    bench = await start(dut, settings, search=False, calibrate=False, codes=searched(settings, 1))

    # Reset values before any write of this frame set
    reads = {address: await bench.read(address) for address in (START_ZERO, START_HIGH, START_LOW)}
    checks.check(all(value == 64 for value in reads.values()), f"trim start codes after reset {reads}")

    # Write and read back while the reference runs
    written = {START_ZERO: 0x15, START_HIGH: 0x6A, START_LOW: 0x01, START_CODES: 0x32}
    task = cocotb.start_soon(bench.run(400, until=Bench.locked))
    for address, value in written.items():
        await bench.write(address, value)
    for address, value in written.items():
        read = await bench.read(address)
        checks.check(read == value, f"register {address:#04x} reads {read:#04x} after {value:#04x}")
    control = await bench.read(CONTROL)
    checks.check(control == control_word(mode=1, search=False, calibrate=False),
                 f"control reads {control:#04x}")
    await task
    checks.check(bench.locked(), "no lock")

    # Status and working codes against the pins
    status = await bench.status()
    codes = await bench.read(CODES)
    checks.check(status & LOCK and not status & REF_LOST, f"status {status:#04x} in lock")
    checks.check(codes & 0x07 == bench.level("band") and (codes >> 4) & 3 == bench.level("tap")
                 and codes >> 7 == bench.level("mode"), f"codes {codes:#04x} against the pins")
    for address, pin in ((TRIM_ZERO, "trim_zero"), (TRIM_HIGH, "trim_high"), (TRIM_LOW, "trim_low")):
        read = await bench.read(address)
        checks.check(read == bench.level(pin), f"{pin} reads {read}, pin {bench.level(pin)}")
    sequence = await bench.read(SEQUENCE)
    checks.check(sequence & 0x0F == 6, f"sequence state {sequence & 0x0F} in lock")
    checks.check(await bench.read(0x7F) == 0, "unused address reads non-zero")
    checks.close(**armed(checks, bench))


# ----------------------------------------------------------------------------
# Settings written across REF0 rises
# ----------------------------------------------------------------------------

# Each register swaps between two words that differ in every bit of a field
SWAPS         = ((CONTROL, (control_word(icp=1, search=False, calibrate=False),
                            control_word(icp=2, search=False, calibrate=False))),
                 (START_CODES, (0x14, 0x23)),
                 (START_ZERO, (64, 63)),
                 (START_HIGH, (63, 64)),
                 (START_LOW, (64, 63)))
SWAP_WRITES   = 30
LAST_RISE_PS  = 32 * SPI_HALF_PS      # frame start to the sixteenth SCK rise


def settings_seen(dut):
    """The settings as the REF0 domain holds them, one tuple a register."""
    sequencer, calibration = dut.u_sequencer, dut.u_calibration
    return {
        CONTROL: (int(sequencer.mode_request.value), int(dut.icp.value), int(sequencer.search_enable.value),
                  int(sequencer.calibrate_enable.value)),
        START_CODES: (int(sequencer.band_start.value), int(sequencer.tap_start.value)),
        START_ZERO: int(calibration.zero_start.value),
        START_HIGH: int(calibration.high_start.value),
        START_LOW: int(calibration.low_start.value),
    }


def settings_of(address, data):
    if address == CONTROL:
        return (data & 1, data >> 1 & 3, data >> 3 & 1, data >> 4 & 1)
    if address == START_CODES:
        return (data & 7, data >> 4 & 3)
    return data


@cocotb.test()
async def settings_crossing(dut):
    """Every write ends inside a REF0 synchroniser's aperture, and REF0 must never hold a mixed word."""
    settings = parameters()
    checks = Checks("settings_crossing", dut._log)
    codes = (4, 1)
    bench = await start(dut, settings, search=False, calibrate=False, codes=codes)
    metastability = Metastability(dut, seed=30)
    metastability.start()
    # Reset words are held until the first ones written arrive
    allowed = {address: {settings_of(address, word) for word in words} for address, words in SWAPS}
    allowed[CONTROL].add(settings_of(CONTROL, control_word()))
    allowed[START_CODES].add(settings_of(START_CODES, codes[0] | codes[1] << 4))
    for address in (START_ZERO, START_HIGH, START_LOW):
        allowed[address].add(64)

    # REF0 values after every rise
    mixed = []

    async def watch():
        while True:
            await dut.ref0.rising_edge
            await Timer(2, unit="ps")
            for address, value in settings_seen(dut).items():
                if value not in allowed[address]:
                    mixed.append((address, value))

    # REF0 rises every period from the run's start, and each write's last SCK rise lands just ahead of one
    watcher = cocotb.start_soon(watch())
    origin = get_sim_time("ps")
    cycles = (SWAP_WRITES + 2) * (LAST_RISE_PS + 3 * SPI_HALF_PS) // PERIOD_PS + 20
    task = cocotb.start_soon(bench.run(cycles))
    last = {}
    for index in range(SWAP_WRITES):
        address, words = SWAPS[index % len(SWAPS)]
        word = words[index // len(SWAPS) % 2]
        ahead = 100 + (index * 197) % (APERTURE_PS - 200)
        now = get_sim_time("ps")
        rise = origin + ((now + LAST_RISE_PS + ahead - origin) // PERIOD_PS + 1) * PERIOD_PS
        await Timer(rise - ahead - LAST_RISE_PS - now, unit="ps")
        await bench.write(address, word)
        last[address] = settings_of(address, word)
    await task
    watcher.cancel()

    checks.check(metastability.resolved > 0, "no input changed inside a synchroniser's aperture")
    checks.check(not mixed, f"{len(mixed)} REF0 cycles held a word never written (register, value): {mixed[:3]}")
    seen = settings_seen(dut)
    checks.check(all(seen[address] == value for address, value in last.items()),
                 f"REF0 settings {seen} after the last writes {last}")
    checks.close(writes=SWAP_WRITES, resolved=metastability.resolved, mixed=len(mixed), **armed(checks, bench))
