# ============================================================================
# test_model.py    known-answer tests of the phase-domain model
# ============================================================================

import copy
import dataclasses
import json
import math
import re
import types
from pathlib import Path

import numpy as np
import pytest

from hebedge import model

CASES = Path(__file__).parent / "cases"
PS    = 1e-12
MV    = 1e-3


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

def ideal(**changes):
    """Balanced pump, equal delays, exact thresholds at code 64 and straight tuning lines."""
    data = json.loads((CASES / "ideal.json").read_text())
    volts = np.array(data.pop("band_volts"))
    slope = data.pop("band_slope_per_v")
    bands = {}
    for mode, row in data.pop("band_hz_at_900mv").items():
        for band, f900 in enumerate(row):
            bands[(int(mode), band)] = (volts, f900 * (1 + slope * (volts - 0.9)))
    fields = {key: tuple(value) if isinstance(value, list) else value for key, value in data.items()}
    fields.update(changes)
    return model.Parameters(bands=bands, **fields)


def scaled_filter(parameters, factor):
    """The same loop shape at 1/factor of the bandwidth."""
    return dataclasses.replace(parameters, c1_f=parameters.c1_f * factor, c2_f=parameters.c2_f * factor,
                               icp_up_a=tuple(i / factor for i in parameters.icp_up_a),
                               icp_dn_a=tuple(i / factor for i in parameters.icp_dn_a))


# ----------------------------------------------------------------------------
# Filter and VCO integration
# ----------------------------------------------------------------------------

def test_filter_step_matches_closed_form():
    p = ideal()
    loop = model.Loop(p, 1, 6, 0.9)
    loop.current = 20e-6
    s = 7e-9
    _, vbar, u = loop._gain(s)
    total = p.c1_f + p.c2_f
    tau = p.r1_ohm * p.c1_f * p.c2_f / total
    expected = 0.9 + 20e-6 * s / total + 20e-6 * p.r1_ohm * (p.c1_f / total) ** 2 * (1 - math.exp(-s / tau))
    assert vbar + p.c1_f / total * u == pytest.approx(expected, abs=1e-12)


def test_vco_cycles_match_numeric_integral():
    p = ideal()
    loop = model.Loop(p, 1, 6, 0.9)
    loop.u = 0.01
    loop.current = -30e-6
    s = 12e-9
    gained, _, _ = loop._gain(s)
    time = np.linspace(0, s, 20001)
    total = p.c1_f + p.c2_f
    tau = p.r1_ohm * p.c1_f * p.c2_f / total
    u_inf = -30e-6 * p.r1_ohm * p.c1_f / total
    v = 0.9 - 30e-6 * time / total + p.c1_f / total * (u_inf + (0.01 - u_inf) * np.exp(-time / tau))
    f = 960e6 * (1 + 0.6 * (v - 0.9))
    assert gained == pytest.approx(np.trapezoid(f, time), rel=1e-9)


def test_gauss_points_agree_across_a_knot():
    p = ideal()
    loop = model.Loop(p, 1, 6, 0.59)
    loop.current = 50e-6
    s = 15e-9
    gained, _, _ = loop._gain(s)
    assert loop.tuning.segment(0.59) != loop.tuning.segment(loop.vctrl + 50e-6 * s / 56.5e-12)
    closed = loop.tuning.intercept[0] * s
    loop_straight = model.Loop(p, 1, 6, 0.59)
    loop_straight.current = 50e-6
    loop_straight.tuning.inner = []
    loop_straight.tuning.intercept = loop_straight.tuning.intercept[:1]
    loop_straight.tuning.slope = loop_straight.tuning.slope[:1]
    assert gained == pytest.approx(loop_straight._gain(s)[0], rel=1e-9)
    assert closed < gained


# ----------------------------------------------------------------------------
# Reference edges
# ----------------------------------------------------------------------------

def test_edges_sit_at_their_phases():
    p = ideal()
    offsets = model.edge_offsets(p, 0.8, (64, 64, 64), (0, 0, 0))
    degrees = [(t - 300 * PS) * p.reference_hz * 360 for t in offsets]
    assert degrees == pytest.approx(model.EDGE_DEGREES, abs=1e-9)


def test_higher_threshold_delays_rise_and_advances_fall():
    p = ideal()
    base = model.edge_offsets(p, 0.8, (64, 64, 64), (0, 0, 0))
    for c in range(3):
        offsets = [0.0, 0.0, 0.0]
        offsets[c] = 2 * MV
        moved = model.edge_offsets(p, 0.8, (64, 64, 64), offsets)
        rise, fall = model.RISING_EDGE[c], model.FALLING_EDGE[c]
        assert moved[rise] - base[rise] > 15 * PS
        assert moved[fall] - base[fall] < -15 * PS
        assert all(moved[k] == base[k] for k in range(6) if k not in (rise, fall))


def test_zero_crossing_slope():
    # 1 mV at the zero crossing of a 0.8 Vpp sine at 20 MHz through g_c = 0.98 moves an edge by 1/(0.98 * 50.3 mV/ns)
    p = ideal()
    base = model.edge_offsets(p, 0.8, (64, 64, 64), (0, 0, 0))
    moved = model.edge_offsets(p, 0.8, (65, 64, 64), (0, 0, 0))
    expected = 1 * MV / 0.98 / (2 * math.pi * 20e6 * 0.4)
    assert moved[0] - base[0] == pytest.approx(expected, rel=1e-4)


def test_measured_comparator_jitter_returns_at_nominal_amplitude():
    p = ideal(noise=types.SimpleNamespace(comparator_sigma_s=(6 * PS, 7 * PS, 8 * PS)))
    assert model.comparator_noise(p)[0] == pytest.approx(6 * PS * 0.98 * 2 * math.pi * 20e6 * 0.4)
    sigma = model.edge_noise(p, 0.8, (64, 64, 64), (0, 0, 0))
    assert [s / PS for s in sigma] == pytest.approx([6, 7, 7, 6, 8, 8])
    quieter = model.edge_noise(p, 0.96, (64, 64, 64), (0, 0, 0))
    assert quieter[0] == pytest.approx(6 * PS * 0.8 / 0.96)


# ----------------------------------------------------------------------------
# Loop against its averaged continuous-time limit
# ----------------------------------------------------------------------------

def continuous_step(p, kvco_hz, f_out, update_hz, step, times):
    """Error r + y of the averaged loop, x' = A x - I f_u b (r + y), from rest."""
    total = p.c1_f + p.c2_f
    tau = p.r1_ohm * p.c1_f * p.c2_f / total
    share = p.c1_f / total
    kappa = kvco_hz / f_out
    current = (p.icp_up_a[1] + p.icp_dn_a[1]) / 2
    b = np.array([1 / total, 1 / p.c2_f, 0.0])
    a = np.array([[0, 0, 0], [0, -1 / tau, 0], [kappa, kappa * share, 0]]) - current * update_hz * np.outer(b, [0, 0, 1])
    force = -current * update_hz * b * step
    values, vectors = np.linalg.eig(a)
    inverse = np.linalg.inv(vectors)
    errors = []
    for t in times:
        exp_at = (vectors @ np.diag(np.exp(values * t)) @ inverse).real
        x = np.linalg.solve(a, (exp_at - np.eye(3)) @ force)
        errors.append(step + x[2])
    return np.array(errors)


def test_event_model_meets_averaged_loop_at_low_bandwidth():
    p = scaled_filter(ideal(), 10)
    step = 100 * PS
    times, errors = model.step_response(p, 1, 6, 0.9, (64, 64, 64), step, 6e-6, settle=20)
    after = times > 0
    expected = continuous_step(p, 0.6 * 960e6, 960e6, 120e6, step, times[after])
    assert errors[after][0] == pytest.approx(step, abs=2 * PS)
    assert np.max(np.abs(errors[after] - expected)) < 0.03 * step


def test_linearised_loop_meets_event_model_at_full_bandwidth():
    # the transfer functions come from the linearised loop, sampling included, so it must follow the events
    p = ideal()
    step = 50 * PS
    times, errors = model.step_response(p, 1, 6, 0.9, (64, 64, 64), step, 2e-6, settle=40)
    linear = model.Linear(p, 1, 6, 0.9)
    x = np.zeros(3)
    found = []
    for n in range(45):
        last = 0.0
        for t in linear.times:
            x = linear.phi(t - last) @ x
            since = n * linear.period + t - linear.period / 4
            r = step if since > 0 else 0.0
            found.append((since, r + x[2]))
            x = linear.m @ x + linear.g * r
            last = t
        x = linear.phi(linear.period - last) @ x
    since, expected = np.array(found).T
    after = (since > 0) & (since < 2e-6)
    events = np.interp(since[after], times[times > 0], errors[times > 0])
    assert np.max(np.abs(events - expected[after])) < 0.03 * step
    assert np.min(expected[after]) < -0.05 * step


def test_linear_transfer_meets_averaged_loop_at_low_bandwidth():
    p = scaled_filter(ideal(), 10)
    total = p.c1_f + p.c2_f
    tau = p.r1_ohm * p.c1_f * p.c2_f / total
    frequencies = np.array([50e3, 200e3, 500e3, 1e6])
    s = 2j * np.pi * frequencies
    z = (1 + s * p.r1_ohm * p.c1_f) / (s * total * (1 + s * tau))
    open_loop = 50e-6 / 10 * 120e6 * z * 0.6 / s
    expected = open_loop / (1 + open_loop)
    found = model.transfer(p, 1, 6, 0.9, frequencies)
    radians = 2 * np.pi * 960e6
    assert np.abs(found["reference"] / radians - expected).max() < 0.02
    assert np.allclose(found["vco"], 1 - found["reference"] / radians)


def test_pump_noise_is_an_input_referred_error_below_the_bandwidth():
    # well inside a slow loop a current i stands for an edge error i / (I_cp f_update)
    p = scaled_filter(ideal(), 10)
    found = model.transfer(p, 1, 6, 0.9, [2e3])
    expected = 2 * np.pi * 960e6 / (5e-6 * 120e6)
    assert abs(found["pump"][0]) == pytest.approx(expected, rel=0.01)
    assert abs(found["vco"][0]) < 0.01


def test_bandwidth_of_the_ideal_loop():
    p = ideal()
    f3, peaking = model.bandwidth(p, 1, 6, 0.9)
    assert 4.5e6 < f3 < 5.5e6
    assert 0.5 < peaking < 1.5
    f3_half, _ = model.bandwidth(dataclasses.replace(p, icp_up_a=(25e-6,) * 3, icp_dn_a=(25e-6,) * 3), 1, 6, 0.9)
    assert f3_half < 0.7 * f3


# ----------------------------------------------------------------------------
# Spur from a known pattern error
# ----------------------------------------------------------------------------

def pattern_spur(rise_s, fall_s):
    """20 MHz spur of a low-gain loop whose zero comparator has the given rise and fall delay errors."""
    p = scaled_filter(ideal(), 10)
    p = dataclasses.replace(p, delay_rise_s=(300 * PS + rise_s, 300 * PS, 300 * PS),
                            delay_fall_s=(300 * PS + fall_s, 300 * PS, 300 * PS))
    loop = model.Loop(p, 1, 6, 0.9, divider_phase=rise_s * p.reference_hz)
    loop.cycles_for(4)
    _, lateness = model.probe_cycle(loop, 480)
    return model.spur_levels(lateness, 960e6)[0], p


def test_threshold_pattern_gives_its_spur():
    delta = 50 * PS
    found, p = pattern_spur(delta, -delta)
    # charge -I delta at 0 and +I delta at T/2 gives |Q_1| = 2 I delta / T
    current = p.icp_up_a[1]
    omega = 2 * math.pi * p.reference_hz
    total = p.c1_f + p.c2_f
    tau = p.r1_ohm * p.c1_f * p.c2_f / total
    z = abs((1 + 1j * omega * p.r1_ohm * p.c1_f) / (1j * omega * total * (1 + 1j * omega * tau)))
    charge = 2 * current * delta * p.reference_hz
    expected = 20 * math.log10(2 * math.pi * 0.6 * 960e6 * z * charge / omega)
    assert found == pytest.approx(expected, abs=0.5)


def test_common_delay_gives_no_20mhz_spur():
    delta = 50 * PS
    threshold, _ = pattern_spur(delta, -delta)
    common, _ = pattern_spur(delta, delta)
    assert common < threshold - 20


def test_spur_levels_of_a_sine():
    points = 480
    t = np.arange(points + 1) / points / 20e6
    amplitude = 3 * PS
    lateness = amplitude * np.sin(2 * np.pi * 20e6 * t) + 1 * PS * np.cos(2 * np.pi * 40e6 * t) + 0.2e-3 * t
    levels = model.spur_levels(lateness, 960e6)
    assert levels[0] == pytest.approx(20 * math.log10(2 * math.pi * 960e6 * amplitude / 2), abs=0.01)
    assert levels[1] == pytest.approx(20 * math.log10(2 * math.pi * 960e6 * 1 * PS / 2), abs=0.01)


def test_spur_levels_refuse_short_input():
    with pytest.raises(ValueError):
        model.spur_levels([0.0, 1.0, 2.0], 960e6)
    with pytest.raises(ValueError):
        model.spur_levels([math.nan] * 100, 960e6)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def baseline_trims():
    return model.calibrate(ideal(), 1, 0.8, (0, 0, 0), 6, 0.9)


def test_calibration_of_an_ideal_front_end(baseline_trims):
    trims, flags = baseline_trims
    assert all(abs(code - 64) <= 1 for code in trims)
    assert flags == (False, False, False)


@pytest.mark.parametrize("comparator", [0, 1, 2])
def test_positive_offset_ends_lower(baseline_trims, comparator):
    offsets = [0.0, 0.0, 0.0]
    offsets[comparator] = 6 * MV
    trims, flags = model.calibrate(ideal(), 1, 0.8, offsets, 6, 0.9)
    base, _ = baseline_trims
    assert base[comparator] - 7 <= trims[comparator] <= base[comparator] - 5
    assert all(abs(trims[c] - base[c]) <= 1 for c in range(3) if c != comparator)
    assert not any(flags)


def test_sign_change_keeps_smaller_imbalance():
    # D goes +30 at code 50 to -10 at code 49: 49 is kept
    codes, previous, done, flags = [49, 64, 64], [(50, 30), None, None], [False, True, True], [False] * 3
    model.calibration_step(codes, previous, [-10, 0, 0], done, flags)
    assert codes[0] == 49 and done[0]

    # D goes +10 at code 50 to -30 at code 49: 50 is kept
    codes, previous, done = [49, 64, 64], [(50, 10), None, None], [False, True, True]
    model.calibration_step(codes, previous, [-30, 0, 0], done, flags)
    assert codes[0] == 50 and done[0]

    # D goes -10 at code 70 to +30 at code 71: 70 is kept
    codes, previous, done = [71, 64, 64], [(70, -10), None, None], [False, True, True]
    model.calibration_step(codes, previous, [30, 0, 0], done, flags)
    assert codes[0] == 70 and done[0]

    # a tie keeps the earlier code
    codes, previous, done = [49, 64, 64], [(50, 20), None, None], [False, True, True]
    model.calibration_step(codes, previous, [-20, 0, 0], done, flags)
    assert codes[0] == 50 and done[0]


def test_steps_toward_balance():
    codes, previous, done, flags = [64, 64, 64], [None] * 3, [False] * 3, [False] * 3
    model.calibration_step(codes, previous, [40, -40, 0], done, flags)
    assert codes == [63, 65, 64]
    assert done == [False, False, True]


def test_trim_limit_flag():
    codes, previous, done, flags = [0, 127, 64], [None] * 3, [False, False, True], [False] * 3
    model.calibration_step(codes, previous, [5, -5, 0], done, flags)
    assert codes == [0, 127, 64]
    assert done == [True, True, True]
    assert flags == [True, True, False]


class Balances:
    """Window counts from straight imbalance lines, D = 10 (code - balance), each balance a function of the codes."""

    def __init__(self, trims, *balances):
        self.trims = tuple(trims)
        self.balances = balances
        self.windows = 0

    def set_trims(self, trims):
        self.trims = tuple(trims)

    def counts(self, loop, rng):
        self.windows += 1
        counts = [128] * 6
        for c, balance in enumerate(self.balances):
            counts[model.RISING_EDGE[c]] += round(10 * (self.trims[c] - balance(self.trims)))
        return counts


def run_passes(monkeypatch, stub):
    monkeypatch.setattr(model, "window_counts", stub.counts)
    passes = []
    trims, flags = model.calibrate_loop(stub, windows=40, passes=passes)
    return trims, flags, passes


def test_second_pass_moves_a_code(monkeypatch):
    # The zero comparator balances 2 codes lower once the +A/2 trim is below 62
    stub = Balances((64, 64, 64), lambda codes: 63.6 if codes[1] >= 62 else 61.6,
                    lambda codes: 60.4, lambda codes: 64.3)
    trims, flags, passes = run_passes(monkeypatch, stub)
    assert passes == [(64, 60, 64), (62, 60, 64), (62, 60, 64)]
    assert trims == (62, 60, 64) and flags == (False, False, False)
    assert stub.windows == 11


def test_second_pass_moves_no_code(monkeypatch):
    stub = Balances((64, 64, 64), lambda codes: 63.6, lambda codes: 60.4, lambda codes: 64.3)
    trims, flags, passes = run_passes(monkeypatch, stub)
    assert passes == [(64, 60, 64), (64, 60, 64)]
    assert trims == (64, 60, 64) and flags == (False, False, False)
    assert stub.windows == 7


def test_first_pass_at_balance_ends_calibration(monkeypatch):
    stub = Balances((64, 64, 64), lambda codes: 63.6, lambda codes: 64.4, lambda codes: 64.3)
    trims, _, passes = run_passes(monkeypatch, stub)
    assert passes == [(64, 64, 64)] and stub.windows == 2


def test_limit_repeats_and_keeps_its_flag(monkeypatch):
    stub = Balances((64, 2, 64), lambda codes: 63.6, lambda codes: -5.0, lambda codes: 64.3)
    trims, flags, passes = run_passes(monkeypatch, stub)
    assert passes == [(64, 0, 64), (64, 0, 64)]
    assert trims == (64, 0, 64) and flags == (False, True, False)


@pytest.mark.parametrize("start, balance, end", [(2, 0.4, 0), (125, 126.6, 127)])
def test_ending_on_an_end_code_raises_the_flag(monkeypatch, start, balance, end):
    stub = Balances((64, start, 64), lambda codes: 63.6, lambda codes: balance, lambda codes: 64.3)
    trims, flags, passes = run_passes(monkeypatch, stub)
    assert trims == (64, end, 64) and flags == (False, True, False)


def test_ending_next_to_an_end_code_raises_no_flag(monkeypatch):
    stub = Balances((64, 3, 64), lambda codes: 63.6, lambda codes: 1.4, lambda codes: 64.3)
    trims, flags, passes = run_passes(monkeypatch, stub)
    assert trims == (64, 1, 64) and flags == (False, False, False)


def test_flag_outlasts_a_step_off_the_limit():
    codes, start, previous, done, flags = [60, 0, 64], [64, 2, 64], [(61, 5), None, None], [True] * 3, [False, True, False]
    assert not model.calibration_pass_end(codes, start, previous, done)
    assert start == [60, 0, 64] and previous == [None] * 3 and done == [False] * 3
    model.calibration_step(codes, previous, [0, -20, 0], done, flags)
    assert codes == [60, 1, 64] and flags == [False, True, False]


def test_pass_end_without_a_move():
    codes, start, previous, done = [60, 0, 64], [60, 0, 64], [(61, 5), None, None], [True] * 3
    assert model.calibration_pass_end(codes, start, previous, done)
    assert done == [True] * 3


class Dither(Balances):
    """A -A/2 channel whose first window of a pass reads +-15 and its later ones +-12, with its balance
    between codes 121 and 122, so that every pass ends on the code it moved to; the other two at balance."""

    def counts(self, loop, rng):
        self.windows += 1
        counts = [128] * 6
        size = 15 if self.windows % 2 else 12
        counts[model.RISING_EDGE[2]] += size if self.trims[2] >= 122 else -size
        return counts


def test_dithering_calibration_ends_at_the_pass_limit(monkeypatch):
    stub = Dither((64, 64, 122))
    trims, flags, passes = run_passes(monkeypatch, stub)
    assert model.PASS_LIMIT == 8
    assert passes == [(64, 64, 121), (64, 64, 122)] * 4
    assert trims == (64, 64, 122) and flags == (False, False, False)
    assert stub.windows == 16


def test_calibration_out_of_windows_fails(monkeypatch):
    stub = Balances((64, 64, 64), lambda codes: 30.4, lambda codes: 64.4, lambda codes: 64.3)
    monkeypatch.setattr(model, "window_counts", stub.counts)
    with pytest.raises(model.ModelError):
        model.calibrate_loop(stub, windows=20)


def test_calibration_pinned_by_a_large_offset():
    trims, flags = model.calibrate(ideal(), 1, 0.8, (0, 0, -80 * MV), 6, 0.9)
    assert trims[2] == 127
    assert flags == (False, False, True)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def with_counts(counts):
    """Ideal parameters whose bands give the wanted search counts at tap 1 (0.9 V) in mode 1."""
    p = ideal()
    bands = dict(p.bands)
    for band, count in enumerate(counts):
        volts, _ = bands[(1, band)]
        f = (count + 0.5) / 256 * 960e6
        bands[(1, band)] = (volts, f * (1 + 0.6 * (volts - 0.9)))
    return dataclasses.replace(p, bands=bands)


def test_band_search_picks_nearest_256_in_both_orders():
    assert model.band_search(with_counts([180, 200, 220, 250, 263, 280, 300, 320]), 1)[0] == 3
    assert model.band_search(with_counts([180, 200, 220, 243, 259, 280, 300, 320]), 1)[0] == 4
    assert model.band_search(with_counts([180, 200, 220, 250, 262, 280, 300, 320]), 1)[0] == 3


def test_band_search_count():
    band, tap, count = model.band_search(ideal(), 1)
    assert (band, count) == (6, 256)
    assert tap == model.preset_tap(256)


def test_preset_tap_thresholds():
    low, middle, high = model.TAP_THRESHOLDS
    assert [model.preset_tap(n) for n in (low - 1, low, middle - 1, middle, high - 1, high)] == [3, 2, 2, 1, 1, 0]


def with_taps(taps_v, slope=0.6):
    """Ideal parameters with straight tuning lines of the given K_vco/f at 0.9 V and the given taps."""
    p = ideal(taps_v=taps_v)
    bands = {}
    for key, (volts, hertz) in p.bands.items():
        f900 = np.interp(0.9, volts, hertz)
        bands[key] = (volts, f900 * (1 + slope * (volts - 0.9)))
    return dataclasses.replace(p, bands=bands)


def brute_force_worst(parameter_sets):
    """Smallest worst release error over every threshold triple, by trying them all."""
    counts = set()
    for p in parameter_sets:
        for mode in model.PATTERNS:
            band, _, _ = model.band_search(p, mode)
            counts.update(model.release_errors(p, mode, band))
    span = range(min(counts), max(counts) + 2)
    best = math.inf
    for low in span:
        for middle in span[span.index(low):]:
            for high in span[span.index(middle):]:
                worst = max(abs(model.worst_release_error(p, mode, (low, middle, high)))
                            for p in parameter_sets for mode in model.PATTERNS)
                best = min(best, worst)
    return best


def test_tap_thresholds_where_the_tap_errors_cross():
    # Ratios of 0.97, 1, 1.03 and 1.06 over counts 246 to 267: tap 1 and tap 2 cross at 252.2,
    # tap 1 and tap 0 at 259.9, and tap 3 is worse than tap 2 from the lowest count up.
    p = with_taps((0.85, 0.9, 0.95, 1.0))
    thresholds, worst = model.tap_thresholds([p])
    assert thresholds == (246, 253, 260)
    assert worst == pytest.approx(1 - 0.97 * 260 / 256, abs=1e-9)
    assert abs(model.worst_release_error(p, 0, thresholds)) == pytest.approx(worst, abs=1e-9)


def test_tap_thresholds_match_a_full_search_in_both_orders():
    shallow = with_taps((0.85, 0.9, 0.95, 1.0))
    steep = with_taps((0.85, 0.9, 0.95, 1.0), slope=1.2)
    first = model.tap_thresholds([shallow, steep])
    second = model.tap_thresholds([steep, shallow])
    assert first == second
    assert first[1] > model.tap_thresholds([shallow])[1]
    assert first[1] == pytest.approx(brute_force_worst([shallow, steep]), abs=1e-9)
    worst = max(abs(model.worst_release_error(p, mode, first[0])) for p in (shallow, steep) for mode in (0, 1))
    assert worst == pytest.approx(first[1], abs=1e-9)


def test_tap_thresholds_need_parameters():
    with pytest.raises(model.ModelError):
        model.tap_thresholds([])


# ----------------------------------------------------------------------------
# Lock and the chip
# ----------------------------------------------------------------------------

def test_lock_time_from_a_release_error():
    p = ideal()
    fast = model.lock_time(p, 1, 0.04, 0.5, trims=(64, 64, 64))
    slow = model.lock_time(p, 1, -0.04, 0.5, trims=(64, 64, 64))
    assert 0.3e-6 < fast < 3e-6
    assert 0.3e-6 < slow < 3e-6
    assert model.lock_time(p, 1, 0.005, 0.5, trims=(64, 64, 64)) < fast


def test_chip_locks_aligned():
    p = ideal()
    chip = model.Chip(p)
    controls = dict(band=6, trim=(64, 64, 64), tap=1, preset=True, pfd_arm=False, sync=False, icp=1, mode=1, rstb=True)
    chip.cycle(controls)
    chip.cycle(dict(controls, sync=True, pfd_arm=True))
    for _ in range(100):
        observation = chip.cycle(dict(controls, preset=False, pfd_arm=True))
    assert observation.frequency_hz == pytest.approx(960e6, rel=1e-6)
    assert np.nanmax(np.abs(observation.pfd_errors_s)) < 5 * PS
    events = observation.events
    assert [t for t, _, _ in events] == sorted(t for t, _, _ in events)
    fbclk = [(t, level) for t, name, level in events if name == "fbclk"]
    assert fbclk[-1][1] == 1 and fbclk[-1][0] > 45e-9
    assert observation.idx_at_ref0 == 0


@pytest.mark.parametrize("cycles", [16, model.PRESET_CYCLES])
def test_chip_preset_charges_toward_its_tap(cycles):
    p = ideal()
    chip = model.Chip(p)
    controls = dict(band=6, trim=(64, 64, 64), tap=3, preset=True, pfd_arm=False, sync=False, icp=1, mode=1, rstb=True)
    for _ in range(cycles):
        held = chip.cycle(controls).vctrl_v
    released = chip.cycle(dict(controls, preset=False)).vctrl_v
    step = p.taps_v[3] - p.taps_v[1]
    assert (p.taps_v[3] - held) / step == pytest.approx(math.exp(-(cycles - 1) * 50e-9 / model.PRESET_TAU_S), rel=1e-6)
    assert (p.taps_v[3] - released) / step == pytest.approx(math.exp(-cycles * 50e-9 / model.PRESET_TAU_S), rel=1e-6)


def test_preset_hold_leaves_under_two_percent():
    assert math.exp(-model.PRESET_CYCLES * 50e-9 / model.PRESET_TAU_S) < 0.02
    assert math.exp(-16 * 50e-9 / model.PRESET_TAU_S) > 0.3


def test_chip_signs_follow_an_offset():
    p = ideal()
    chip = model.Chip(p, offsets_v=(0, 5 * MV, 0))
    controls = dict(band=6, trim=(64, 64, 64), tap=1, preset=False, pfd_arm=True, sync=False, icp=1, mode=1, rstb=True)
    chip.cycle(dict(controls, sync=True))
    for _ in range(60):
        observation = chip.cycle(controls)
    signs = {name: level for _, name, level in observation.events if name.startswith("bb")}
    assert signs["bb1"] == 1 and signs["bb2"] == 0
    assert observation.pfd_errors_s[1] > 50 * PS
    assert observation.pfd_errors_s[2] < -50 * PS


def test_chip_open_loop_ratio():
    chip = model.Chip(ideal())
    chip.open_loop_ratio = 1.01
    observation = chip.cycle(dict(band=6, preset=False, pfd_arm=True))
    assert observation.frequency_hz == pytest.approx(1.01 * 960e6)


# ----------------------------------------------------------------------------
# Imperfect corner
# ----------------------------------------------------------------------------

def imperfect(**changes):
    """Unequal thresholds, delays, trim steps and pump currents, as a measured corner has them."""
    fields = dict(threshold_error_v=(1.5 * MV, -1.8 * MV, 2.5 * MV), trim_step_v=(1.0 * MV, 0.96 * MV, 1.04 * MV),
                  delay_rise_s=(300 * PS, 340 * PS, 280 * PS), delay_fall_s=(330 * PS, 310 * PS, 300 * PS),
                  icp_up_a=(52e-6,) * 3, icp_dn_a=(48e-6,) * 3, sampler_offset_s=3 * PS)
    fields.update(changes)
    return ideal(**fields)


def test_threshold_error_spur_through_the_loop():
    # a 1 mV zero-comparator offset delays edge 0 and advances edge 3 by delta = 1 mV / (g_c (A/2) w);
    # the charge -I_dn delta at 0 and +I_up delta at T/2 has |Q_1| = (I_up + I_dn) delta / T, which the
    # closed loop passes as y = (K/f) Z Q_1 / (jw (1 + G)), G = (K/f) Z 6 I / (T jw)
    p = imperfect()
    omega = 2 * math.pi * p.reference_hz
    delta = 1 * MV / (p.coupling_gain * 0.4 * omega)
    lateness = []
    for offsets in ((0, 0, 0), (1 * MV, 0, 0)):
        loop = model.locked_loop(p, 1, 6, 0.9, offsets_v=offsets)
        loop.cycles_for(200)
        loop.ref_log.clear()
        loop.bb_log.clear()
        loop.div_log.clear()
        lateness.append(model.probe_cycle(loop, 480)[1])
    found = model.spur_levels(lateness[1] - lateness[0], 960e6)[0]

    total = p.c1_f + p.c2_f
    tau = p.r1_ohm * p.c1_f * p.c2_f / total
    z = (1 + 1j * omega * p.r1_ohm * p.c1_f) / (1j * omega * total * (1 + 1j * omega * tau))
    kappa = 0.6 * 960e6 / 960e6
    period = 1 / p.reference_hz
    loop_gain = kappa * z * 6 * 50e-6 / (period * 1j * omega)
    charge = (52e-6 + 48e-6) * delta / period
    y = kappa * z * charge / (1j * omega * (1 + loop_gain))
    expected = 20 * math.log10(2 * math.pi * 960e6 * abs(y))
    assert found == pytest.approx(expected, abs=1.0)


def test_calibration_codes_of_an_imperfect_corner():
    # each comparator balances its two edges: x = (d_fall - d_rise) (A/2) w cos(theta) / 2 at the source,
    # so code = 64 + (g_c x - e) / q
    p = imperfect()
    omega = 2 * math.pi * p.reference_hz
    trims, flags = model.calibrate(p, 1, 0.8, (0, 0, 0), 6, 0.9)
    for c, angle in enumerate((0, 30, 30)):
        x = (p.delay_fall_s[c] - p.delay_rise_s[c]) * 0.4 * omega * math.cos(math.radians(angle)) / 2
        expected = 64 + (p.coupling_gain * x - p.threshold_error_v[c]) / p.trim_step_v[c]
        assert abs(trims[c] - expected) < 1.0, (c, trims[c], expected)
    assert flags == (False, False, False)


# ----------------------------------------------------------------------------
# Detector charge against skew
# ----------------------------------------------------------------------------

SKEWS = tuple(s * PS for s in (-300, -100, -50, -25, 0, 25, 50, 100, 300))


def with_detector(gain_a, balance_s=0.0):
    """Ideal parameters whose measured edge-pair charge is gain_a (skew - balance_s)."""
    return ideal(pfd_skew_s=SKEWS, pfd_charge_c=tuple(gain_a * (s - balance_s) for s in SKEWS))


def test_detector_gain_and_balance_from_the_curve():
    p = with_detector(60e-6, balance_s=4 * PS)
    assert model.detector_balance(p) == pytest.approx(4 * PS, abs=0.01 * PS)
    assert model.detector_gain(p, 0.85) == pytest.approx(60e-6, rel=1e-6)
    assert model.detector_gain(ideal(), 0.85) == pytest.approx(50e-6, rel=1e-6)


@pytest.mark.parametrize("skew", [40 * PS, -40 * PS])
def test_excess_charge_lands_at_the_reset(skew):
    # the event model gives I s, so the excess of a 60 uA curve is +-10 uA x 40 ps on C2
    p = with_detector(60e-6)
    loop = model.Loop(p, 1, 6, 0.9)
    vbar, u = loop.vbar, loop.u
    loop.up_at, loop.dn_at = 0.0, skew
    loop._reset()
    assert (loop.vbar - vbar) * (p.c1_f + p.c2_f) == pytest.approx(10e-6 * skew, rel=1e-6)
    assert (loop.u - u) * p.c2_f == pytest.approx(10e-6 * skew, rel=1e-6)


def test_bandwidth_follows_the_measured_gain():
    f_measured, _ = model.bandwidth(with_detector(60e-6), 1, 6, 0.9)
    f_scaled, _ = model.bandwidth(ideal(icp_up_a=(60e-6,) * 3, icp_dn_a=(60e-6,) * 3), 1, 6, 0.9)
    f_static, _ = model.bandwidth(ideal(), 1, 6, 0.9)
    assert f_measured == pytest.approx(f_scaled, rel=1e-6)
    assert f_measured > 1.08 * f_static


def test_detector_curve_must_reach_and_rise():
    with pytest.raises(ValueError, match="reach"):
        ideal(pfd_skew_s=(-50 * PS, 0.0, 50 * PS), pfd_charge_c=(-2e-15, 0.0, 2e-15))
    with pytest.raises(ValueError, match="together"):
        ideal(pfd_skew_s=SKEWS)
    with pytest.raises(ValueError, match="cross zero"):
        model.detector_gain(ideal(pfd_skew_s=SKEWS, pfd_charge_c=(1e-15,) * len(SKEWS)), 0.85)


# ----------------------------------------------------------------------------
# Restart and release
# ----------------------------------------------------------------------------

def first_div_after_restart(p, mode, fraction):
    loop = model.Loop(p, mode, 6, 0.9)
    loop.disable()
    start = loop.t
    loop.restart(fraction)
    loop.cycle()
    return start, [t for t, _ in loop.div_log if t > start], loop.tuning.frequency(0.9)


@pytest.mark.parametrize("mode", [1, 0])
def test_restart_delay_places_edge_one(mode):
    # chip-like restart: edge 0 on the clock rise before the capture, so edge 1 comes short - 1 cycles after it
    period = 1 / ideal().bands[(mode, 6)][1][2]
    delays = [0.0, 0.0]
    delays[mode] = -period + 250 * PS
    p = ideal(restart_delay_s=tuple(delays))
    start, rises, frequency = first_div_after_restart(p, mode, 0.4)
    short = model.PATTERNS[mode][0]
    assert rises[0] - start == pytest.approx((0.4 - 1 + short) / frequency + 250 * PS, abs=0.5 * PS)
    start, rises, frequency = first_div_after_restart(ideal(), mode, 0.4)
    assert rises[0] - start == pytest.approx(0.4 / frequency + 250 * PS, abs=0.5 * PS)


SWEEP = (((0.10, -1100 * PS, 1300 * PS), (0.50, -900 * PS, 1700 * PS), (0.80, -700 * PS, 2100 * PS)),
         ((0.25, -800 * PS, 1500 * PS), (0.75, -600 * PS, 1900 * PS)))


@pytest.mark.parametrize("mode, fraction, expected", [
    (0, 0.28, (-1100 * PS, 1300 * PS)),
    (0, 0.32, (-900 * PS, 1700 * PS)),
    (0, 0.70, (-700 * PS, 2100 * PS)),
    (0, 0.97, (-1100 * PS, 1300 * PS)),      # 0.13 round the wrap to 0.10, 0.17 back to 0.80
    (0, 0.0, (-1100 * PS, 1300 * PS)),
    (0, 1.0, (-1100 * PS, 1300 * PS)),
    (1, 0.45, (-800 * PS, 1500 * PS)),
    (1, 0.55, (-600 * PS, 1900 * PS)),
    (1, 0.99, (-600 * PS, 1900 * PS)),
    (1, 0.5, (-800 * PS, 1500 * PS)),        # a tie takes the lower fraction
])
def test_restart_timing_takes_the_nearest_point(mode, fraction, expected):
    found = model.restart_timing(ideal(restart_sweep=SWEEP), mode, fraction)
    assert found == pytest.approx(expected, abs=1e-15)


def test_restart_timing_without_a_sweep():
    # the release falls one VCO cycle and the divider delay after the capture, as the FBCLK fall did
    assert model.restart_timing(ideal(), 1, 0.3) == pytest.approx((250 * PS, 1 / 960e6 + 250 * PS), abs=1e-15)
    assert model.restart_timing(ideal(), 0, 0.3) == pytest.approx((250 * PS, 1 / 720e6 + 250 * PS), abs=1e-15)
    assert model.restart_timing(ideal(), 1, 0.3, vco_hz=500e6)[1] == pytest.approx(2e-9 + 250 * PS, abs=1e-15)
    delayed = ideal(restart_delay_s=(-600 * PS, -800 * PS))
    assert model.restart_timing(delayed, 0, 0.3)[0] == pytest.approx(-600 * PS, abs=1e-15)
    assert model.restart_timing(delayed, 1, 0.3)[0] == pytest.approx(-800 * PS, abs=1e-15)


@pytest.mark.parametrize("fraction", [1.5, -0.1, math.nan, "half", None])
def test_restart_timing_refuses_a_garbled_fraction(fraction):
    with pytest.raises(ValueError, match="fraction"):
        model.restart_timing(ideal(restart_sweep=SWEEP), 1, fraction)


def test_restart_timing_refuses_an_unknown_mode():
    with pytest.raises(ValueError, match="mode"):
        model.restart_timing(ideal(restart_sweep=SWEEP), 2, 0.5)


@pytest.mark.parametrize("sweep, match", [
    (SWEEP[:1], "2 modes"),
    (SWEEP + SWEEP[:1], "2 modes"),
    ("sweep", "2 modes"),
    (((), SWEEP[1]), "no point"),
    ((tuple(reversed(SWEEP[0])), SWEEP[1]), "rise in fraction"),
    ((SWEEP[0][:1] * 2, SWEEP[1]), "rise in fraction"),
    ((((1.0, 0.0, 1e-9),), SWEEP[1]), "outside"),
    ((((-0.2, 0.0, 1e-9),), SWEEP[1]), "outside"),
    ((((0.2, math.nan, 1e-9),), SWEEP[1]), "finite"),
    ((((0.2, 0.0),), SWEEP[1]), "3 values"),
    (((0.2,), SWEEP[1]), "fraction, edge0_s and release_s"),
    ((((0.2, "late", 1e-9),), SWEEP[1]), "not a number"),
])
def test_garbled_restart_sweep_fails(sweep, match):
    with pytest.raises(ValueError, match=match):
        ideal(restart_sweep=sweep)


def test_swept_restart_places_edge_one_and_the_release():
    # fraction 0.4 takes the 0.5 point of mode 0: edge 0 900 ps before the capture, release 1.7 ns after it
    p = ideal(restart_sweep=SWEEP)
    loop = model.Loop(p, 0, 6, 0.9)
    loop.disable()
    start = loop.t
    loop.restart(0.4)
    loop.arm()
    loop.cycle()
    frequency = loop.tuning.frequency(0.9)
    capture = start + 0.4 / frequency
    rises = [t for t, _ in loop.div_log if t > start]
    assert rises[0] - capture == pytest.approx(-900 * PS + 3 / frequency, abs=0.5 * PS)
    assert loop.released_at - capture == pytest.approx(1700 * PS, abs=0.5 * PS)
    assert loop.restarted_at == start


CONTROLS = dict(band=6, trim=(64, 64, 64), tap=1, preset=True, pfd_arm=False, sync=False, icp=1, mode=1, rstb=True)


def test_chip_releases_at_the_sweep_release_instant():
    chip = model.Chip(ideal(restart_sweep=SWEEP))
    chip.cycle(CONTROLS)
    before = chip.cycle(dict(CONTROLS, sync=True, pfd_arm=True))
    assert before.released_at is None and not chip.loop.enabled
    fraction = math.ceil(chip.loop.cycles) - chip.loop.cycles
    frequency = chip.loop.frequency()
    release = 1500 * PS if min(abs(fraction - 0.25), 1 - abs(fraction - 0.25)) < abs(fraction - 0.75) else 1900 * PS
    observation = chip.cycle(dict(CONTROLS, preset=False, pfd_arm=True))
    assert observation.released_at == pytest.approx(fraction / frequency + release, abs=1e-15)
    assert observation.restarted_at == 0.0
    assert chip.loop.enabled


@pytest.mark.parametrize("arms", [(False, False), (True, False)])
def test_chip_release_needs_pfd_arm_in_the_restart_cycle(arms):
    # the sync cycle's level does not matter; the level through the restart's own cycle does
    chip = model.Chip(ideal(restart_sweep=SWEEP))
    chip.cycle(dict(CONTROLS, sync=True, pfd_arm=arms[0]))
    observation = chip.cycle(dict(CONTROLS, preset=False, pfd_arm=arms[1]))
    assert observation.released_at is None and not chip.loop.enabled


def test_chip_release_with_pfd_arm_raised_at_the_capture():
    chip = model.Chip(ideal(restart_sweep=SWEEP))
    chip.cycle(dict(CONTROLS, sync=True))
    observation = chip.cycle(dict(CONTROLS, preset=False, pfd_arm=True))
    assert observation.released_at is not None and chip.loop.enabled


def test_chip_pfd_arm_without_a_restart_releases_nothing():
    chip = model.Chip(ideal(restart_sweep=SWEEP))
    chip.cycle(dict(CONTROLS, sync=True))
    chip.cycle(dict(CONTROLS, preset=False))
    released = [chip.cycle(dict(CONTROLS, preset=False, pfd_arm=True)).released_at for _ in range(40)]
    assert released == [None] * 40 and not chip.loop.enabled


def test_chip_pfd_arm_low_disables_at_once():
    chip = model.Chip(ideal(restart_sweep=SWEEP))
    running = dict(CONTROLS, preset=False, pfd_arm=True)
    chip.cycle(dict(CONTROLS, sync=True, pfd_arm=True))
    for _ in range(60):
        chip.cycle(running)
    assert chip.loop.enabled
    vbar = chip.loop.vbar
    chip.cycle(dict(running, pfd_arm=False))
    assert not chip.loop.enabled and chip.loop.vbar == vbar
    observation = chip.cycle(running)
    assert observation.released_at is None and not chip.loop.enabled and chip.loop.vbar == vbar


def test_chip_refuses_an_unknown_control():
    with pytest.raises(ValueError, match="pfd_en"):
        model.Chip(ideal()).cycle(dict(CONTROLS, pfd_en=True))


@pytest.mark.parametrize("prior", [0.0, 0.5])
def test_chip_restart_releases_one_clock_after_the_capture(prior):
    # edge 0 of a chip restart lies before the capture; the restart window holds FBCLK high from the
    # REF0 rise to one clock after the capture, whatever IDX was before
    period = 1 / ideal().bands[(1, 6)][1][2]
    p = ideal(restart_delay_s=(-period + 250 * PS, -period + 250 * PS))
    loop = model.Loop(p, 1, 6, 0.9, trims=(64, 64, 64), divider_phase=prior)
    start = loop.t
    loop.disable()
    loop.restart(0.4)
    loop.arm()
    loop.cycle()
    assert loop.released_at - start == pytest.approx(1.4 * period + 250 * PS, abs=0.5 * PS)


def test_calibration_refuses_a_shifted_pattern():
    loop = model.Loop(ideal(), 1, 6, 0.9, divider_phase=0.5)
    with pytest.raises(ValueError, match="IDX at REF0 is 3"):
        model.calibrate_loop(loop)


def test_lock_time_refuses_a_shifted_pattern():
    loop = model.released_loop(ideal(), 1, 0.02, 0.5, trims=(64, 64, 64))
    loop.index = (loop.index + 3) % 6
    with pytest.raises(ValueError, match="IDX at REF0"):
        model.settle_time(loop)
    assert 0 < model.settle_time(model.released_loop(ideal(), 1, 0.02, 0.5, trims=(64, 64, 64))) < 3e-6


# ----------------------------------------------------------------------------
# Completions added or dropped at FBCLK
# ----------------------------------------------------------------------------

def locked_chip():
    chip = model.Chip(ideal())
    controls = dict(band=6, trim=(64, 64, 64), tap=1, preset=True, pfd_arm=False, sync=False, icp=1, mode=1, rstb=True)
    chip.cycle(controls)
    chip.cycle(dict(controls, sync=True, pfd_arm=True))
    running = dict(controls, preset=False, pfd_arm=True)
    for _ in range(60):
        chip.cycle(running)
    return chip, running


def fbclk_window(chip, controls, cycles=40):
    """FBCLK rises, FBCLK levels at the REF0 rises, IDX at REF0, changes reported and PFD errors over a window."""
    rises = 0
    level = None
    levels = set()
    indices = set()
    changes = 0
    errors = []
    for _ in range(cycles):
        observation = chip.cycle(controls)
        if level is not None:
            levels.add(level)
        indices.add(observation.idx_at_ref0)
        changes += observation.miscounted
        errors.append(observation.pfd_errors_s)
        for _, name, value in observation.events:
            if name == "fbclk":
                rises += level == 0 and value == 1
                level = value
    return rises, levels, indices, changes, errors


@pytest.mark.parametrize("completions", [-5, 5, -1])
def test_miscount_moves_the_count_and_keeps_the_alignment(completions):
    chip, running = locked_chip()
    plain = copy.deepcopy(chip)
    chip.miscount(completions)
    rises, levels, indices, changes, errors = fbclk_window(chip, running)
    plain_rises, _, _, _, plain_errors = fbclk_window(plain, running)
    assert plain_rises == 40
    assert rises == plain_rises + completions
    assert changes == completions
    assert levels == {1} and indices == {0}
    assert np.array_equal(np.array(errors), np.array(plain_errors), equal_nan=True)


def test_miscount_waits_for_the_released_pfd():
    chip = model.Chip(ideal())
    chip.miscount(-3)
    controls = dict(band=6, trim=(64, 64, 64), tap=1, preset=True, pfd_arm=False, sync=False, icp=1, mode=1, rstb=True)
    assert sum(chip.cycle(controls).miscounted for _ in range(20)) == 0


@pytest.mark.parametrize("garbled", [2.5, "3", True, None])
def test_garbled_miscount_fails(garbled):
    with pytest.raises(ValueError, match="whole number"):
        model.Chip(ideal()).miscount(garbled)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_missing_band_fails():
    p = ideal()
    bands = dict(p.bands)
    del bands[(0, 3)]
    with pytest.raises(ValueError, match="mode 0, band 3"):
        dataclasses.replace(p, bands=bands)


def test_non_increasing_tuning_curve_fails():
    p = ideal()
    bands = dict(p.bands)
    volts, hertz = bands[(1, 2)]
    hertz = hertz.copy()
    hertz[2] = hertz[1]
    bands[(1, 2)] = (volts, hertz)
    with pytest.raises(ValueError, match="increase"):
        dataclasses.replace(p, bands=bands)


def test_negative_current_fails():
    with pytest.raises(ValueError, match="icp_dn_a"):
        ideal(icp_dn_a=(50e-6, -50e-6, 50e-6))


def test_nan_parameter_fails():
    with pytest.raises(ValueError, match="r1_ohm"):
        ideal(r1_ohm=math.nan)


def test_bad_control_fails():
    chip = model.Chip(ideal())
    with pytest.raises(ValueError):
        chip.cycle({"trim": (64, 128, 64)})


# ----------------------------------------------------------------------------
# Constants that the model and the RTL's package both hold
# ----------------------------------------------------------------------------

def package_constant(name):
    text = (Path(__file__).resolve().parent.parent / "rtl" / "hebedge_pkg.sv").read_text()
    found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    assert len(found) == 1, f"{name} is not in the RTL's package once"
    return int(found[0])


@pytest.mark.parametrize("name", ["PASS_LIMIT", "PRESET_CYCLES"])
def test_model_and_rtl_agree_on(name):
    assert getattr(model, name) == package_constant(name)


def test_package_constant_missing_fails():
    with pytest.raises(AssertionError, match="not in the RTL's package"):
        package_constant("NO_SUCH_CONSTANT")


# ----------------------------------------------------------------------------
# Band search outcomes over the window's count
# ----------------------------------------------------------------------------

def ratios_of(monkeypatch, ratios):
    ratios = list(ratios) + [400.0 + n for n in range(model.BANDS - len(ratios))]
    monkeypatch.setattr(model, "search_ratio", lambda parameters, mode, band, vctrl=None: ratios[band])


def test_search_outcomes_at_a_tap_threshold(monkeypatch):
    """263.84 counts 263 or 264, on either side of the 264 threshold: taps 1 and 0 of band 1."""
    ratios_of(monkeypatch, [230.0, 263.84])
    assert model.search_outcomes(None, 1) == {(1, 1), (1, 0)}


def test_search_outcomes_of_an_exact_count(monkeypatch):
    ratios_of(monkeypatch, [230.0, 250.0])
    assert model.search_outcomes(None, 1) == {(1, 1)}


def test_search_outcomes_between_two_bands(monkeypatch):
    """251.5 and 260.5: band 1 only where it counts 260 and band 0 counts 251, a tie keeps the lower band,
    and band 0's two counts fall either side of a 252 threshold."""
    ratios_of(monkeypatch, [251.5, 260.5])
    assert model.search_outcomes(None, 1, thresholds=(238, 252, 264)) == {(1, 1), (0, 1), (0, 2)}
