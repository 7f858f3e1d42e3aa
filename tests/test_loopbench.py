# ============================================================================
# test_loopbench.py    codes and lock judgement of the loop bench
# ============================================================================

import numpy as np
import pytest

from hebedge import loopbench
from hebedge.loopbench import BenchError, bits


def test_bits_are_msb_first():
    assert bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert bits(5, 3) == [1, 0, 1]
    assert bits(1, 2) == [0, 1]


@pytest.mark.parametrize("code", [-1, 128])
def test_bits_out_of_range(code):
    with pytest.raises(BenchError):
        bits(code)


# ----------------------------------------------------------------------------
# Lock judgement on a written lock table
# ----------------------------------------------------------------------------

VDD     = 1.8
GRID    = 0.1e-9
PHASES  = (0, 30, 150, 180, 210, 330)
OFFSETS = np.array([30, -20, 5, 0, -45, 10]) * 1e-12


def ramp_wave(time, rises, falls, edge=1e-9):
    corners = [(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, VDD) for t in rises]
    corners += [(t - edge / 2, VDD) for t in falls] + [(t + edge / 2, 0.0) for t in falls]
    corners.sort()
    times, levels = zip(*corners)
    return np.interp(time, times, levels)


def write_lock(folder, shift=0, swap=False, drift=0.0, swap_pump=False, name="settle", stop=1.5e-6):
    """A locked loop with a decaying step and per-edge offsets, in the columns of the bench's run tables."""
    time = np.arange(0.0, stop + GRID / 2, GRID)
    cycles = int(stop / loopbench.PERIOD)
    refm = np.array([loopbench.SINE_START + (c + p / 360) * loopbench.PERIOD for c in range(cycles) for p in PHASES])
    refm = refm[refm < stop - 5e-9]
    index = np.arange(refm.size) % 6
    after = np.maximum(refm - loopbench.STEP_AT, 0)
    errors = OFFSETS[index] + 200e-12 * np.exp(-after / 60e-9) * (refm > loopbench.STEP_AT) + drift * after / 1e-6
    div = refm + errors
    # the pump's pulse crosses R1: the control voltage steps by +-0.5 V for |error| after each edge
    vctrl = np.full(time.size, 0.84)
    for t, error in zip(refm, errors):
        sign = np.sign(error) * (-1 if swap_pump else 1)
        vctrl[(time >= t + 0.2e-9) & (time < t + 0.2e-9 + max(abs(error), GRID))] += 0.5 * sign
    columns = {
        "refm": ramp_wave(time, refm, refm + 2e-9),
        "div": ramp_wave(time, div, div + 2e-9),
        "ref0": ramp_wave(time, refm[index == 0], refm[index == 0] + 25e-9),
        "clkout": VDD / 2 * (1 + np.sin(2 * np.pi * loopbench.OUTPUT_HZ * time)),
        "vctrl": vctrl,
        "idd": np.full(time.size, -5e-3),
    }
    middles = (refm[:-1] + refm[1:]) / 2
    owner = (np.searchsorted(middles, time) + shift) % 6
    for k in range(6):
        columns[f"i{k}"] = np.where(owner == k, VDD, 0.0)
    for k in range(6):
        chosen = index == k
        late = (errors[chosen] < 0) != swap
        level = np.full(time.size, 0.0)
        for t, value in zip(refm[chosen], late):
            level[time >= t + 1e-9] = VDD * value
        columns[f"bb{k}"] = level
    columns["vco_out"] = columns["clkout"]
    _, names = loopbench.lock_probes()
    assert list(columns) == names[:len(columns)]
    for other in names[len(columns):]:
        columns[other] = np.full(time.size, 0.9)
    rows = np.column_stack([time] + [columns[other] for other in names])
    np.savetxt(folder / f"{name}.txt", rows, fmt="%.12e")
    return {"folder": folder, "vdd": VDD}


def test_settled_table_passes_with_known_figures(tmp_path, capsys):
    failures, _, _, _ = loopbench.judge_lock(write_lock(tmp_path), "settle", settling=True)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert failures == []
    assert float(printed["phase_error_ps"]) == pytest.approx(45, abs=0.5)
    assert float(printed["edge4_error_ps"]) == pytest.approx(-45, abs=0.5)
    assert float(printed["edge0_error_ps"]) == pytest.approx(30, abs=0.5)
    assert float(printed["freq_error_ppm"]) < 1
    assert int(printed["signs_judged"]) > 10
    assert int(printed["pump_sign_faults"]) == 0


def test_locked_table_gives_power_and_no_drift_judgement(tmp_path, capsys):
    setup = write_lock(tmp_path, name="locked", stop=loopbench.LOCKED_STOP)
    failures, _, _, _ = loopbench.judge_lock(setup, "locked", settling=False)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert failures == []
    assert float(printed["power_mw"]) == pytest.approx(9.0, rel=1e-3)
    assert float(printed["dj_pp_ps"]) < 2  # the 0.1 ns grid of a 960 MHz sine leaves about 1 ps
    assert "settle_drift_ps" not in printed


def test_pattern_three_edges_off_fails(tmp_path):
    failures, _, _, _ = loopbench.judge_lock(write_lock(tmp_path, shift=3), "settle", settling=True)
    assert any("IDX reads 3" in failure for failure in failures)


def test_pattern_three_edges_off_fails_in_the_locked_run(tmp_path):
    setup = write_lock(tmp_path, shift=3, name="locked", stop=loopbench.LOCKED_STOP)
    failures, _, _, _ = loopbench.judge_lock(setup, "locked", settling=False)
    assert any("IDX reads 3" in failure for failure in failures)


def test_swapped_sampler_signs_fail(tmp_path):
    failures, _, _, _ = loopbench.judge_lock(write_lock(tmp_path, swap=True), "settle", settling=True)
    assert any("sampler" in failure for failure in failures)


def test_swapped_pump_outputs_fail(tmp_path):
    setup = write_lock(tmp_path, swap_pump=True, name="locked", stop=loopbench.LOCKED_STOP)
    failures, _, _, _ = loopbench.judge_lock(setup, "locked", settling=False)
    assert any("pump corrections" in failure for failure in failures)


def test_drifting_loop_fails(tmp_path):
    # 40 ps a microsecond moves the mean by 20 ps between the two windows
    failures, _, _, _ = loopbench.judge_lock(write_lock(tmp_path, drift=40e-12), "settle", settling=True)
    assert any("moved" in failure for failure in failures)


def test_missing_or_garbled_lock_table_fails(tmp_path):
    with pytest.raises(ValueError):
        loopbench.judge_lock({"folder": tmp_path, "vdd": VDD}, "settle", settling=True)
    (tmp_path / "settle.txt").write_text("0 1 2\n1e-9 nan 2\n")
    with pytest.raises(ValueError):
        loopbench.judge_lock({"folder": tmp_path, "vdd": VDD}, "settle", settling=True)


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

class StepModel:
    """Decaying step response in the model's sign (late reference positive), plus a fixed error."""

    def __init__(self, extra=0.0):
        self.extra = extra

    def step_response(self, parameters, mode, band, vctrl, trims, step_s, duration_s):
        times = np.arange(0.0, duration_s, loopbench.PERIOD / 6)
        return times, step_s * np.exp(-times / 100e-9) + self.extra


def transistor_step(offsets=True):
    """Transistor errors after the step, with each index's own static error when offsets is set."""
    times = loopbench.STEP_AT + np.arange(1, 240) * loopbench.PERIOD / 6
    indices = np.arange(times.size) % 6
    errors = -loopbench.PHASE_STEP * np.exp(-(times - loopbench.STEP_AT) / 100e-9)
    if offsets:
        errors = errors + OFFSETS[indices]
    return times, errors, indices


def test_step_error_of_a_matching_model_is_zero():
    times, errors, indices = transistor_step(offsets=False)
    assert loopbench.step_error(StepModel(), None, 5, 0.85, {}, times, errors, indices) == pytest.approx(0, abs=0.5)


def test_step_error_leaves_out_static_pattern_errors(capsys):
    times, errors, indices = transistor_step()
    assert loopbench.step_error(StepModel(), None, 5, 0.85, {}, times, errors, indices) == pytest.approx(0, abs=0.5)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["static_difference_ps"]) == pytest.approx(45, abs=0.5)


class SlowModel(StepModel):
    """A step response with a different time constant, either slower or faster than the transistors'."""

    def __init__(self, tau):
        super().__init__()
        self.tau = tau

    def step_response(self, parameters, mode, band, vctrl, trims, step_s, duration_s):
        times = np.arange(0.0, duration_s, loopbench.PERIOD / 6)
        return times, step_s * np.exp(-times / self.tau)


def expected_decay_difference(tau):
    """Largest difference, in percent of the step, after scaling the model to the first edge at 8.33 ns."""
    times = np.arange(1, 240) * loopbench.PERIOD / 6
    transistors = np.exp(-times / 100e-9)
    model = np.exp(-times / tau) * transistors[0] / np.exp(-times[0] / tau)
    step = transistors[0] / np.exp(-times[0] / tau)
    return np.max(np.abs(model - transistors)) / step * 100


@pytest.mark.parametrize("tau", [200e-9, 50e-9])
def test_step_error_counts_a_different_decay_either_way(tau):
    # a model twice as slow or twice as fast differs by about a quarter of the step
    times, errors, indices = transistor_step()
    value = loopbench.step_error(SlowModel(tau), None, 5, 0.85, {}, times, errors, indices)
    assert value == pytest.approx(expected_decay_difference(tau), abs=0.5)
    assert 20 < value < 30


def test_step_error_takes_the_step_the_transistors_saw(capsys):
    # a 20% larger step on the transistors is followed exactly by the model at that step
    times, errors, indices = transistor_step(offsets=False)
    assert loopbench.step_error(StepModel(), None, 5, 0.85, {}, times, 1.2 * errors, indices) == pytest.approx(0, abs=0.5)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_seen_ps"]) == pytest.approx(240, abs=1)


def test_step_error_of_a_flipped_sign_fails():
    times, errors, indices = transistor_step(offsets=False)
    with pytest.raises(BenchError):
        loopbench.step_error(StepModel(), None, 5, 0.85, {}, times, -errors, indices)


def test_step_error_of_a_step_three_times_too_large_fails():
    times, errors, indices = transistor_step(offsets=False)
    with pytest.raises(BenchError):
        loopbench.step_error(StepModel(), None, 5, 0.85, {}, times, 3 * errors, indices)
