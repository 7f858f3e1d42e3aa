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


def write_lock(folder, shift=0, swap=False, drift=0.0):
    """A locked loop with a decaying step and per-edge offsets, in the columns of the bench's lock.txt."""
    stop = loopbench.LOCK_STOP
    time = np.arange(0.0, stop + GRID / 2, GRID)
    cycles = int(stop / loopbench.PERIOD)
    refm = np.array([loopbench.SINE_START + (c + p / 360) * loopbench.PERIOD for c in range(cycles) for p in PHASES])
    refm = refm[refm < stop - 5e-9]
    index = np.arange(refm.size) % 6
    after = np.maximum(refm - loopbench.STEP_AT, 0)
    errors = OFFSETS[index] + 200e-12 * np.exp(-after / 60e-9) * (refm > loopbench.STEP_AT) + drift * after / 1e-6
    div = refm + errors
    columns = {
        "refm": ramp_wave(time, refm, refm + 2e-9),
        "div": ramp_wave(time, div, div + 2e-9),
        "ref0": ramp_wave(time, refm[index == 0], refm[index == 0] + 25e-9),
        "clkout": VDD / 2 * (1 + np.sin(2 * np.pi * loopbench.OUTPUT_HZ * time)),
        "vctrl": np.full(time.size, 0.84),
        "idd": np.full(time.size, -5e-3),
    }
    middles = (refm[:-1] + refm[1:]) / 2
    owner = (np.searchsorted(middles, time) + shift) % 6
    for k in range(6):
        columns[f"i{k}"] = np.where(owner == k, VDD, 0.0)
        chosen = index == k
        late = (errors[chosen] < 0) != swap
        level = np.full(time.size, 0.0)
        for t, value in zip(refm[chosen], late):
            level[time >= t + 1e-9] = VDD * value
        columns[f"bb{k}"] = level
    _, names = loopbench.lock_probes()
    for name in names[len(columns):]:
        columns[name] = np.full(time.size, 0.9)
    rows = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(folder / "lock.txt", rows, fmt="%.12e")
    return {"folder": folder, "vdd": VDD}


def test_locked_table_passes_with_known_figures(tmp_path, capsys):
    failures, _, _ = loopbench.judge_lock(write_lock(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert failures == []
    assert float(printed["phase_error_ps"]) == pytest.approx(45, abs=0.5)
    assert float(printed["edge4_error_ps"]) == pytest.approx(-45, abs=0.5)
    assert float(printed["edge0_error_ps"]) == pytest.approx(30, abs=0.5)
    assert float(printed["power_mw"]) == pytest.approx(9.0, rel=1e-3)
    assert float(printed["freq_error_ppm"]) < 1
    assert int(printed["signs_judged"]) > 10


def test_pattern_three_edges_off_fails(tmp_path):
    failures, _, _ = loopbench.judge_lock(write_lock(tmp_path, shift=3))
    assert any("IDX reads 3" in failure for failure in failures)


def test_swapped_sampler_signs_fail(tmp_path):
    failures, _, _ = loopbench.judge_lock(write_lock(tmp_path, swap=True))
    assert any("sampler" in failure for failure in failures)


def test_drifting_loop_fails(tmp_path):
    # 40 ps a microsecond moves the mean by 20 ps between the two windows
    failures, _, _ = loopbench.judge_lock(write_lock(tmp_path, drift=40e-12))
    assert any("moved" in failure for failure in failures)


def test_missing_or_garbled_lock_table_fails(tmp_path):
    with pytest.raises(ValueError):
        loopbench.judge_lock({"folder": tmp_path, "vdd": VDD})
    (tmp_path / "lock.txt").write_text("0 1 2\n1e-9 nan 2\n")
    with pytest.raises(ValueError):
        loopbench.judge_lock({"folder": tmp_path, "vdd": VDD})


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


def transistor_step():
    times = loopbench.STEP_AT + np.arange(1, 60) * loopbench.PERIOD / 6
    errors = -loopbench.PHASE_STEP * np.exp(-(times - loopbench.STEP_AT) / 100e-9)
    return times, errors


def test_step_error_of_a_matching_model_is_zero():
    times, errors = transistor_step()
    assert loopbench.step_error(StepModel(), None, 5, 0.85, {}, times, errors) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("extra", [40e-12, -40e-12])
def test_step_error_counts_a_fixed_difference_either_way(extra):
    times, errors = transistor_step()
    assert loopbench.step_error(StepModel(extra), None, 5, 0.85, {}, times, errors) == pytest.approx(20, abs=0.5)


def test_step_error_of_a_flipped_sign_is_large():
    times, errors = transistor_step()
    assert loopbench.step_error(StepModel(), None, 5, 0.85, {}, times, -errors) > 150


# ----------------------------------------------------------------------------
# Settled level of the trim DAC outputs
# ----------------------------------------------------------------------------

def test_settled_level_known_answer():
    means = [0.9 - 4e-3 * 0.6 ** n for n in (1, 2, 3)]
    assert loopbench.settled_level(means) == pytest.approx(0.9, abs=1e-9)


def test_settled_level_falling_node():
    means = [0.8 + 3e-3 * 0.4 ** n for n in (1, 2, 3)]
    assert loopbench.settled_level(means) == pytest.approx(0.8, abs=1e-9)


def test_settled_level_still_node_keeps_the_last_mean():
    assert loopbench.settled_level([0.9, 0.90001, 0.90001]) == 0.90001


@pytest.mark.parametrize("means", [[0.9, 0.901, 0.903], [0.9, 0.901, 0.8995], [0.9, float("nan"), 0.9]])
def test_settled_level_growing_or_garbled_fails(means):
    with pytest.raises(BenchError):
        loopbench.settled_level(means)
