# ====================================================================
# test_measure.py    Known-answer tests of the measurement code
# ====================================================================

import numpy as np
import pytest

from hebedge import measure

VDD         = 1.8
STEP        = 20e-12
F_NOMINAL   = 960e6
REF_PERIOD  = 50e-9
EDGE_PHASES = (0, 30, 150, 180, 210, 330)
PFD_OFFSETS = (30e-12, -20e-12, 5e-12, 0.0, -45e-12, 10e-12)
PS          = 1e-12


# --------------------------------------------------------------------
# Signal builders
# --------------------------------------------------------------------

def pulse_wave(time, rises, falls, edge=40e-12):
    """Piecewise-linear 0/VDD wave whose mid-level crossings are exactly at rises and falls."""
    corners = []
    for t in rises:
        corners += [(t - edge / 2, 0.0), (t + edge / 2, VDD)]
    for t in falls:
        corners += [(t - edge / 2, VDD), (t + edge / 2, 0.0)]
    corners.sort()
    times, levels = zip(*corners)
    return np.interp(time, times, levels)


def sine_clock(frequency, stop, delay=lambda t: 0.0):
    time = np.arange(0.0, stop, STEP)
    return time, np.sin(2 * np.pi * frequency * (time - delay(time)))


def pattern_edges(cycles, start):
    return np.array([start + (c + phase / 360) * REF_PERIOD
                     for c in range(cycles) for phase in EDGE_PHASES])


def write_table(path, columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f"{x: .9e}" for x in row) + " \n" for row in rows))
    return path


# --------------------------------------------------------------------
# Edges and frequency
# --------------------------------------------------------------------

def test_edge_times_interpolates_each_direction():
    time = np.arange(7.0)
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 0.25])

    assert np.allclose(measure.edge_times(time, value, 0.25, "rise"), [1.25, 6.0])
    assert np.allclose(measure.edge_times(time, value, 0.25, "fall"), [3.75])


def test_edge_times_without_crossing_is_empty():
    time = np.arange(5.0)

    assert measure.edge_times(time, np.full(5, 0.3), 0.9, "rise").size == 0
    assert measure.edge_times(time, np.full(5, 0.3), 0.9, "fall").size == 0


def test_square_wave_edges_keep_their_direction():
    period = 1 / F_NOMINAL
    rises = 0.2e-9 + period * np.arange(20)
    falls = rises + 0.3 * period
    time = np.arange(0.0, 21 * period, 10e-12)
    clock = pulse_wave(time, rises, falls)

    assert np.allclose(measure.edge_times(time, clock, VDD / 2, "rise"), rises, rtol=0, atol=0.01 * PS)
    assert np.allclose(measure.edge_times(time, clock, VDD / 2, "fall"), falls, rtol=0, atol=0.01 * PS)


@pytest.mark.parametrize("offset_ppm", [100.0, -100.0])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_frequency_error_of_offset_sine(offset_ppm, direction):
    time, value = sine_clock(F_NOMINAL * (1 + offset_ppm * 1e-6), 2e-6)
    edges = measure.edge_times(time, value, 0.0, direction)

    error = measure.frequency_error_ppm(edges, F_NOMINAL, 0.1e-6, 1.9e-6)
    frequency = measure.mean_frequency(edges, 0.1e-6, 1.9e-6)

    assert abs(error - offset_ppm) < 0.1
    assert frequency == pytest.approx(F_NOMINAL * (1 + offset_ppm * 1e-6), rel=1e-7)


def test_mean_frequency_needs_three_edges_in_window():
    edges = np.arange(10) * 1e-9

    assert measure.mean_frequency(edges, 1.5e-9, 4.5e-9) == pytest.approx(1e9)
    with pytest.raises(ValueError):
        measure.mean_frequency(edges, 1.5e-9, 3.5e-9)
    with pytest.raises(ValueError):
        measure.mean_frequency(edges, 20e-9, 30e-9)


# --------------------------------------------------------------------
# Phase detector errors per edge index
# --------------------------------------------------------------------

def test_errors_by_index_recovers_known_offsets():
    cycles = 4
    start = 5e-9
    ref = pattern_edges(cycles, start)
    div = ref + np.tile(PFD_OFFSETS, cycles)
    div_falls = np.append((ref[:-1] + ref[1:]) / 2, ref[-1] + 2e-9)
    ref0 = start + REF_PERIOD * np.arange(1, cycles) - 0.3e-9

    time = np.arange(0.0, cycles * REF_PERIOD + 10e-9, 10e-12)
    refm_wave = pulse_wave(time, ref, ref + 0.6e-9)
    div_wave = pulse_wave(time, div, div_falls)
    ref0_wave = pulse_wave(time, ref0, ref0 + REF_PERIOD / 2)

    refm_rises = measure.edge_times(time, refm_wave, VDD / 2, "rise")
    div_rises = measure.edge_times(time, div_wave, VDD / 2, "rise")
    ref0_rises = measure.edge_times(time, ref0_wave, VDD / 2, "rise")

    ref_times, errors = measure.pfd_errors(refm_rises, div_rises, 1e-9)
    indices = measure.edge_index(ref_times, ref0_rises, 1e-9)
    by_index = measure.errors_by_index(ref_times, errors, indices)

    assert list(indices[:6]) == [-1] * 6
    assert list(indices[6:]) == list(range(6)) * (cycles - 1)
    for k, offset in enumerate(PFD_OFFSETS):
        assert by_index[k].size == cycles - 1
        assert np.allclose(by_index[k], offset, rtol=0, atol=0.01 * PS)
    assert measure.worst(errors) == pytest.approx(-45 * PS, abs=0.01 * PS)
    assert measure.worst([measure.worst(by_index[k]) for k in range(6)]) == pytest.approx(-45 * PS, abs=0.01 * PS)


def test_pfd_errors_sign_follows_divider():
    ref = np.array([10e-9, 20e-9, 30e-9])
    div = np.array([10.1e-9, 19.8e-9, 30e-9, 45e-9])

    ref_times, errors = measure.pfd_errors(ref, div, 1e-9)

    assert np.allclose(ref_times, ref)
    assert np.allclose(errors, [0.1e-9, -0.2e-9, 0.0], rtol=0, atol=1e-15)


@pytest.mark.parametrize("values, expected", [
    ([-5, 3], -5),
    ([3, -5], -5),
    ([5, -3], 5),
    ([-3, 5], 5),
    ([1, -2, 4, -3], 4),
])
def test_worst_keeps_sign_in_any_order(values, expected):
    assert measure.worst(values) == expected


# --------------------------------------------------------------------
# Jitter and power
# --------------------------------------------------------------------

def test_tie_of_phase_modulated_clock():
    amplitude = 10 * PS
    cycles_per_modulation = 40
    f_modulation = F_NOMINAL / cycles_per_modulation
    stop = 50 * cycles_per_modulation / F_NOMINAL
    time, value = sine_clock(F_NOMINAL, stop, lambda t: amplitude * np.cos(2 * np.pi * f_modulation * t))
    edges = measure.edge_times(time, value, 0.0, "rise")

    tie = measure.time_interval_error(edges)

    assert tie.size == edges.size
    assert measure.tie_peak_to_peak(edges) == pytest.approx(2 * amplitude, rel=0.01)
    assert np.argmax(tie) % cycles_per_modulation == 0


def test_tie_of_clean_clock_is_zero():
    time, value = sine_clock(F_NOMINAL * (1 + 100e-6), 2e-6)
    edges = measure.edge_times(time, value, 0.0, "rise")

    assert measure.tie_peak_to_peak(edges) < 0.1 * PS


def test_mean_power_of_ramp_current():
    time = np.arange(0.0, 1e-6 + 0.5e-9, 1e-9)
    current = -(1e-3 + 1e-3 * time / 1e-6)

    power = measure.mean_power(time, current, VDD, 0.1003e-6, 0.4003e-6)

    assert power == pytest.approx(VDD * (1e-3 + 1e-3 * 0.2503), rel=1e-9)


# --------------------------------------------------------------------
# Simulator output
# --------------------------------------------------------------------

def test_read_table_paired_columns(tmp_path):
    time = np.arange(5) * STEP
    refm = np.array([0.0, 0.9, 1.8, 1.8, 0.0])
    div = np.array([1.8, 1.8, 0.0, 0.0, 0.9])
    path = write_table(tmp_path / "paired.txt", [time, refm, time, div])

    table = measure.read_table(path, ["refm", "div"])

    assert set(table) == {"time", "refm", "div"}
    assert np.allclose(table["time"], time)
    assert np.allclose(table["refm"], refm)
    assert np.allclose(table["div"], div)


def test_read_table_shared_time_column(tmp_path):
    time = np.arange(4) * STEP
    refm = np.array([0.0, 0.9, 1.8, 0.0])
    div = np.array([1.8, 0.0, 0.0, 0.9])
    path = write_table(tmp_path / "single.txt", [time, refm, div])

    table = measure.read_table(path, ["refm", "div"])

    assert np.allclose(table["refm"], refm)
    assert np.allclose(table["div"], div)


GOOD_ROWS = " 0.0e+00 1.0e+00 0.0e+00 2.0e+00\n 2.0e-11 1.1e+00 2.0e-11 2.1e+00\n"


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    GOOD_ROWS + " 4.0e-11 1.2e+00 4.0e-11\n",
    GOOD_ROWS + " 4.0e-11 1.2e+00 4.0e-11 2.2e+00 9.0e+00\n",
    GOOD_ROWS + " 4.0e-11 high 4.0e-11 2.2e+00\n",
    "time v(refm) time v(div)\n" + GOOD_ROWS,
    GOOD_ROWS + " 4.0e-11 nan 4.0e-11 2.2e+00\n",
    GOOD_ROWS + " 4.0e-11 1.2e+00 4.1e-11 2.2e+00\n",
    GOOD_ROWS + " 1.0e-11 1.2e+00 1.0e-11 2.2e+00\n",
    " 0.0e+00 1.0e+00\n 2.0e-11 1.1e+00\n",
], ids=["empty", "blank", "short row", "long row", "text", "header", "nan",
        "time columns disagree", "decreasing time", "one vector only"])
def test_read_table_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)

    with pytest.raises(ValueError):
        measure.read_table(path, ["refm", "div"])


def test_read_table_rejects_missing_file_and_bad_names(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD_ROWS)

    assert measure.read_table(path, ["refm", "div"])["div"][1] == 2.1
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / "absent.txt", ["refm", "div"])
    with pytest.raises(ValueError):
        measure.read_table(path, [])
    with pytest.raises(ValueError):
        measure.read_table(path, ["time", "div"])
    with pytest.raises(ValueError):
        measure.read_table(path, ["refm", "refm"])


# --------------------------------------------------------------------
# Rejected input
# --------------------------------------------------------------------

TIME  = np.arange(6) * STEP
VALUE = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
EDGES = np.arange(8) * 1e-9


@pytest.mark.parametrize("call", [
    lambda: measure.edge_times([], [], 0.9, "rise"),
    lambda: measure.edge_times(TIME, np.append(VALUE[:-1], np.nan), 0.9, "rise"),
    lambda: measure.edge_times(TIME, VALUE[:-1], 0.9, "rise"),
    lambda: measure.edge_times(TIME[::-1], VALUE, 0.9, "rise"),
    lambda: measure.edge_times(np.append(TIME[:-1], TIME[-2]), VALUE, 0.9, "rise"),
    lambda: measure.edge_times(TIME, VALUE, np.nan, "rise"),
    lambda: measure.edge_times(TIME, VALUE, 0.9, "rising"),
    lambda: measure.edge_times(TIME, VALUE, 0.9, "Fall"),
    lambda: measure.edge_times(TIME, VALUE, 0.9, None),
    lambda: measure.edge_times(TIME, ["a"] * 6, 0.9, "rise"),
    lambda: measure.mean_frequency(np.append(EDGES, np.nan), 0.0, 1e-8),
    lambda: measure.mean_frequency(EDGES[::-1], 0.0, 1e-8),
    lambda: measure.mean_frequency(EDGES, 1e-8, 0.0),
    lambda: measure.frequency_error_ppm(EDGES, 0.0, 0.0, 1e-8),
    lambda: measure.frequency_error_ppm([], F_NOMINAL, 0.0, 1e-8),
], ids=["empty", "nan", "mismatched lengths", "decreasing time", "repeated time",
        "nan level", "direction rising", "direction Fall", "direction none", "text values",
        "frequency nan", "frequency decreasing", "frequency reversed window",
        "ppm zero nominal", "ppm no edges"])
def test_edges_and_frequency_reject_bad_input(call):
    with pytest.raises(ValueError):
        call()


REF  = pattern_edges(3, 5e-9)
REF0 = REF[::6] - 0.3e-9


@pytest.mark.parametrize("call", [
    lambda: measure.pfd_errors([], REF, 1e-9),
    lambda: measure.pfd_errors(REF, [], 1e-9),
    lambda: measure.pfd_errors(REF, np.delete(REF, 4) + 5 * PS, 1e-9),
    lambda: measure.pfd_errors([10e-9, 20e-9, 30e-9], [10e-9, 20e-9, 32e-9], 1e-9),
    lambda: measure.pfd_errors([10e-9, 10.2e-9], [10.1e-9], 1e-9),
    lambda: measure.pfd_errors(REF, REF, 0.0),
    lambda: measure.edge_index(np.sort(np.append(REF, REF[8] + 1e-9)), REF0, 1e-9),
    lambda: measure.edge_index(np.delete(REF, 8), REF0, 1e-9),
    lambda: measure.edge_index(REF, REF0 + 2e-9, 1e-9),
    lambda: measure.edge_index(REF, [REF0[0], REF0[0] + 0.1e-9], 1e-9),
    lambda: measure.edge_index(REF, [], 1e-9),
    lambda: measure.edge_index([], REF0, 1e-9),
    lambda: measure.errors_by_index(REF, np.zeros(REF.size - 1), np.zeros(REF.size, dtype=int)),
    lambda: measure.errors_by_index(REF, np.zeros(REF.size), np.full(REF.size, 6)),
    lambda: measure.errors_by_index(REF, np.zeros(REF.size), np.zeros(REF.size)),
    lambda: measure.errors_by_index(REF, np.full(REF.size, np.nan), np.zeros(REF.size, dtype=int)),
    lambda: measure.worst([]),
    lambda: measure.worst([1.0, np.nan]),
], ids=["no reference edges", "no divider edges", "edge without partner", "divider edge too far", "divider edge matched twice",
        "zero window", "too many edges", "too few edges", "REF0 rise alone", "two REF0 rises on one edge",
        "no REF0 rise", "index no edges", "errors length", "index 6", "float indices", "errors nan",
        "worst empty", "worst nan"])
def test_pfd_and_index_reject_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_edge_index_counts_from_each_ref0_rise():
    indices = measure.edge_index(REF, REF0[1:], 1e-9)

    assert list(indices) == [-1] * 6 + list(range(6)) * 2


RAMP_TIME    = np.arange(11) * 1e-9
RAMP_CURRENT = -1e-3 * np.ones(11)


@pytest.mark.parametrize("call", [
    lambda: measure.time_interval_error(EDGES[:2]),
    lambda: measure.tie_peak_to_peak(np.append(EDGES, np.nan)),
    lambda: measure.tie_peak_to_peak(EDGES[::-1]),
    lambda: measure.mean_power(RAMP_TIME, RAMP_CURRENT[:-1], VDD, 0.0, 5e-9),
    lambda: measure.mean_power(RAMP_TIME, -RAMP_CURRENT, VDD, 0.0, 5e-9),
    lambda: measure.mean_power(RAMP_TIME, RAMP_CURRENT, VDD, 0.0, 20e-9),
    lambda: measure.mean_power(RAMP_TIME, RAMP_CURRENT, VDD, 5e-9, 5e-9),
    lambda: measure.mean_power(RAMP_TIME, RAMP_CURRENT, -VDD, 0.0, 5e-9),
    lambda: measure.mean_power(RAMP_TIME, np.append(RAMP_CURRENT[:-1], np.inf), VDD, 0.0, 5e-9),
    lambda: measure.mean_power([], [], VDD, 0.0, 5e-9),
], ids=["tie two edges", "tie nan", "tie decreasing", "power mismatched lengths",
        "power negative", "power window outside", "power empty window", "power negative vdd",
        "power infinite", "power empty"])
def test_jitter_and_power_reject_bad_input(call):
    with pytest.raises(ValueError):
        call()


# --------------------------------------------------------------------
# Lock judgement
# --------------------------------------------------------------------

def index_lines(time, edges, shift=0):
    """One-hot i0..i5 that change at mid-gap, index k around pattern edge k plus shift."""
    middles = (edges[:-1] + edges[1:]) / 2
    owner = np.searchsorted(middles, time)
    index = (owner + shift) % 6
    return [np.where(index == k, VDD, 0.0) for k in range(6)]


def lock_signals(shift=0, cycles=6):
    time = np.arange(0.0, (cycles + 1) * REF_PERIOD, 0.1e-9)
    edges = pattern_edges(cycles, 10e-9)
    return time, edges, index_lines(time, edges, shift)


def test_index_readings_at_ref0_read_zero_in_lock():
    time, edges, lines = lock_signals()
    rises = edges[::6]
    readings = measure.index_readings(time, lines, rises, VDD / 2)
    assert np.array_equal(readings, np.zeros(rises.size, dtype=int))
    assert np.array_equal(measure.index_readings(time, lines, edges[:12], VDD / 2), np.tile(np.arange(6), 2))
    assert measure.lock_failures(readings, 0, 2 * PS) == []


def test_index_shifted_by_three_fails():
    time, edges, lines = lock_signals(shift=3)
    readings = measure.index_readings(time, lines, edges[::6], VDD / 2)
    assert np.all(readings == 3)
    failures = measure.lock_failures(readings, 0, 2 * PS)
    assert len(failures) == 1 and "reads 3" in failures[0]


def test_index_with_two_lines_high_reads_unknown():
    time, edges, lines = lock_signals()
    lines[4] = np.full(time.size, VDD)
    readings = measure.index_readings(time, lines, edges[::6], VDD / 2)
    assert np.all(readings == -1)
    assert measure.lock_failures(readings, 0, 0.0)


def test_sampler_signs_agree_and_swapped_fail():
    errors = np.array([-80, -40, -20, 0, 25, 35, 90, -31]) * PS
    indices = np.array([0, 1, 2, 3, 4, 5, 0, 1])
    right = errors < 0
    assert measure.sampler_sign_faults(errors, indices, right) == 0
    # only the five errors beyond 30 ps are judged
    assert measure.sampler_sign_faults(errors, indices, ~right) == 5
    assert measure.lock_failures(np.zeros(3, dtype=int), 5, 0.0)[0].startswith("5 sampler")


def test_sampler_sign_of_one_edge_swapped_fails():
    errors = np.array([-80, 45, -60]) * PS
    decisions = errors < 0
    decisions[1] = True
    assert measure.sampler_sign_faults(errors, np.array([0, 1, 2]), decisions) == 1


def settling_case(slope_by_index):
    ref = pattern_edges(20, 0.0)
    indices = np.tile(np.arange(6), 20)
    cycle = np.repeat(np.arange(20), 6)
    offsets = np.array(PFD_OFFSETS)[indices]
    errors = offsets + np.array(slope_by_index)[indices] * cycle
    return ref, errors, indices, ref[-1] + REF_PERIOD / 2


def test_settled_error_has_no_drift():
    ref, errors, indices, stop = settling_case([0.0] * 6)
    assert measure.settling_drift(ref, errors, indices, stop, REF_PERIOD) == pytest.approx(0.0, abs=1e-18)


def test_drifting_error_fails_settling():
    # 2 ps a cycle moves the mean by 20 ps between the two windows
    ref, errors, indices, stop = settling_case([2 * PS] * 6)
    drift = measure.settling_drift(ref, errors, indices, stop, REF_PERIOD)
    assert drift == pytest.approx(20 * PS)
    assert measure.lock_failures(np.zeros(3, dtype=int), 0, drift)


@pytest.mark.parametrize("slopes", [[1.5 * PS, 0, 0, 0, 0, -0.5 * PS], [0.5 * PS, 0, 0, 0, 0, -1.5 * PS]])
def test_settling_drift_takes_the_worst_index_in_either_order(slopes):
    ref, errors, indices, stop = settling_case(slopes)
    assert measure.settling_drift(ref, errors, indices, stop, REF_PERIOD) == pytest.approx(15 * PS)


def test_settling_needs_both_windows_of_every_index():
    ref, errors, indices, stop = settling_case([0.0] * 6)
    keep = indices != 4
    with pytest.raises(ValueError):
        measure.settling_drift(ref[keep], errors[keep], indices[keep], stop, REF_PERIOD)
    with pytest.raises(ValueError):
        measure.settling_drift(ref[60:], errors[60:], indices[60:], stop, REF_PERIOD)


@pytest.mark.parametrize("call", [
    lambda: measure.index_readings(np.arange(3.0), [np.zeros(3)] * 5, [1.0], 0.9),
    lambda: measure.levels_at(np.arange(3.0), np.zeros(3), [5.0], 0.9),
    lambda: measure.levels_at(np.arange(3.0), [0, np.nan, 1], [1.0], 0.9),
    lambda: measure.sampler_sign_faults([40e-12], [0], [1]),
    lambda: measure.sampler_sign_faults([40e-12, 0], [0], [True]),
    lambda: measure.settling_drift([1.0, 0.5], [0, 0], [0, 1], 2.0, 1.0),
    lambda: measure.lock_failures(np.array([], dtype=int), 0, 0.0),
    lambda: measure.lock_failures([0.0, 0.0], 0, 0.0),
])
def test_lock_judgement_rejects_bad_input(call):
    with pytest.raises(ValueError):
        call()


def test_undecided_drift_fails():
    assert measure.lock_failures(np.zeros(2, dtype=int), 0, float("nan"))


# --------------------------------------------------------------------
# Averages
# --------------------------------------------------------------------

def test_mean_value_ignores_uneven_steps():
    # dense samples on the high half nearly double a plain sample mean
    time = np.concatenate((np.linspace(0, 0.5, 6)[:-1], np.linspace(0.5, 1.0, 501)))
    value = np.where(time >= 0.5, 2.0, 0.0)
    assert measure.mean_value(time, value, 0.0, 1.0) == pytest.approx(1.1)
    assert np.mean(value) > 1.9


def test_mean_value_of_a_ramp_window():
    time = np.linspace(0, 10, 101)
    assert measure.mean_value(time, 3 * time, 2.0, 6.0) == pytest.approx(12.0)
    assert measure.mean_value(time, 3 * time, 6.0, 6.5) == pytest.approx(18.75)


@pytest.mark.parametrize("call", [
    lambda: measure.mean_value([0, 1, 2], [0, 1, 2], 1.5, 3.0),
    lambda: measure.mean_value([0, 1, 2], [0, 1, 2], 1.0, 1.0),
    lambda: measure.mean_value([0, 1, 2], [0, np.nan, 2], 0.0, 2.0),
    lambda: measure.mean_value([0, 2, 1], [0, 1, 2], 0.0, 1.0),
])
def test_mean_value_rejects_bad_input(call):
    with pytest.raises(ValueError):
        call()


# --------------------------------------------------------------------
# Pump correction, restart error and settled levels
# --------------------------------------------------------------------

def pump_wave(errors, swap=False, r1=5.6e3, icp=100e-6):
    """Control voltage of a pump whose pulse lasts |error| and crosses R1, a late divider raising it."""
    refs = np.arange(1, len(errors) + 1) * 5e-9
    time = np.arange(0, refs[-1] + 5e-9, 5e-12)
    vctrl = np.full(time.size, 0.85)
    for t, error in zip(refs, errors):
        sign = np.sign(error) * (-1 if swap else 1)
        inside = (time >= t + 0.15e-9) & (time < t + 0.15e-9 + abs(error))
        vctrl[inside] += sign * icp * r1
        vctrl[time >= t + 0.15e-9 + abs(error)] += sign * icp * abs(error) / 50e-12
    return time, vctrl, refs


@pytest.mark.parametrize("errors", [[80e-12, -60e-12, 10e-12, 200e-12], [-80e-12, 60e-12, -10e-12, -200e-12]])
def test_pump_signs_agree_in_both_orders(errors):
    time, vctrl, refs = pump_wave(errors)
    assert measure.pump_sign_faults(time, vctrl, refs, np.array(errors), 0.5e-9, 1.5e-9) == 0


def test_reversed_pump_is_caught():
    errors = [80e-12, -60e-12, 10e-12, 200e-12]
    time, vctrl, refs = pump_wave(errors, swap=True)
    # three edges exceed 30 ps and every one of them moves the control voltage the wrong way
    assert measure.pump_sign_faults(time, vctrl, refs, np.array(errors), 0.5e-9, 1.5e-9) == 3


def test_pump_signs_of_garbled_input_fail():
    errors = [80e-12, -60e-12]
    time, vctrl, refs = pump_wave(errors)
    with pytest.raises(ValueError):
        measure.pump_sign_faults(time, vctrl, refs, np.array([80e-12]), 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        measure.pump_sign_faults(time, vctrl[:-1], refs, np.array(errors), 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        measure.pump_sign_faults(time, vctrl, refs + 4e-9, np.array(errors), 0.5e-9, 1.5e-9)


def test_restart_error_known_answer_with_pattern_errors():
    refs = np.array([c * REF_PERIOD + p / 360 * REF_PERIOD for c in range(3) for p in EDGE_PHASES]) + 40e-9
    pattern = np.tile(np.array(PFD_OFFSETS) - np.mean(PFD_OFFSETS), 3)
    errors = -500e-12 + 70e-12 * (refs - 40e-9) / REF_PERIOD + pattern
    value = measure.restart_error(refs, errors, 40e-9, 2 * REF_PERIOD)
    # the pattern errors leave a few ps in the fitted line; a factor 2 or a sign is far off
    assert value == pytest.approx(-500e-12, abs=15e-12)


def test_restart_error_needs_edges():
    with pytest.raises(ValueError):
        measure.restart_error(np.array([1e-9, 2e-9]), np.array([0.0, 0.0]), 0.0, 10e-9)


def test_decay_ratio_known_answer_both_directions():
    assert measure.decay_ratio(0.92, 0.91, 0.905) == pytest.approx(0.5)
    assert measure.decay_ratio(0.88, 0.89, 0.895) == pytest.approx(0.5)


@pytest.mark.parametrize("samples", [(0.9, 0.9, 0.91), (0.9, 0.91, 0.93), (0.9, 0.91, 0.89), (0.9, float("nan"), 0.9)])
def test_decay_ratio_of_a_growing_or_garbled_node_fails(samples):
    with pytest.raises(ValueError):
        measure.decay_ratio(*samples)


def test_settled_level_known_answer():
    ratio = 0.8
    final = 0.9
    early, late = final - 5e-3, final - 5e-3 * ratio
    assert measure.settled_level(early, late, ratio) == pytest.approx(final, abs=1e-12)
    assert measure.settled_level(2 * final - early, 2 * final - late, ratio) == pytest.approx(final, abs=1e-12)


def test_settled_level_bad_ratio_fails():
    with pytest.raises(ValueError):
        measure.settled_level(0.9, 0.91, 1.0)
