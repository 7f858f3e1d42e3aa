# ============================================================================
# test_restart.py    restart sweep measurement on synthetic waves
# ============================================================================

import math

import numpy as np
import pytest

from hebedge import restart
from hebedge.decks import BenchError
from hebedge.model import PATTERNS

VDD    = 1.8
PERIOD = 1e-9
RAMP   = 20e-12
STEP   = 5e-12
STOP   = 55e-9
REFM1  = restart.REFM_EDGE1

# ----------------------------------------------------------------------------
# Synthetic sweep of two restarts in mode 1
# ----------------------------------------------------------------------------
# Clock rises on whole nanoseconds and the divider answers 250 ps after a rise.
# Restart 0: REF0 at 20.3 ns, capture at 21 ns, edge 1 placed at 24.25 ns.
# Restart 1: REF0 at 40.6 ns, capture at 41 ns, edge 1 placed at 44.25 ns.

DELAY   = 0.25e-9
REF0    = (20.3e-9, 40.6e-9)
IDLE    = (27.3e-9, 47.6e-9)
CAPTURE = (21e-9, 41e-9)
PLACE   = (24.25e-9, 44.25e-9)


def wave(time, rises, falls, high=False):
    """Logic wave with linear RAMP edges centred on the given times."""
    edges = sorted([(when, 1) for when in rises] + [(when, 0) for when in falls])
    level = int(high)
    points = [(time[0], level)]
    for when, new in edges:
        points += [(when - RAMP / 2, level), (when + RAMP / 2, new)]
        level = new
    points.append((time[-1], level))
    x, y = zip(*points)
    return VDD * np.interp(time, x, y)


def sweep_table(errors=(30e-12, -50e-12), releases=(23.1e-9, 43.5e-9), hold=(True, True),
                index=(True, True), stray=None, windows=(22e-9, 42e-9), seen=(22.2e-9, 42.2e-9)):
    time = np.arange(0.0, STOP, STEP)
    clock = np.arange(0.0, STOP - 1e-9, PERIOD)
    edge1 = [place + error for place, error in zip(PLACE, errors)]

    div = [8e-9 + DELAY, 12e-9 + DELAY, 16e-9 + DELAY, edge1[0], 28e-9 + DELAY, 32e-9 + DELAY, 36e-9 + DELAY,
           edge1[1]]
    if stray is not None:
        div.append(stray)
    div.sort()
    hold_rises = [capture + 0.35e-9 for capture, asserted in zip(CAPTURE, hold) if asserted]
    hold_falls = [capture + 2.35e-9 for capture, asserted in zip(CAPTURE, hold) if asserted]
    index_rises = [when - 10e-12 for when, high in zip(edge1, index) if high]
    enable = [when for when in releases if when is not None]

    table = {
        "time":   time,
        "clk":    wave(time, clock, clock + PERIOD / 2),
        "ref0":   wave(time, [*REF0, *IDLE], [when + 1e-9 for when in (*REF0, *IDLE)]),
        "div":    wave(time, div, [when + 0.5e-9 for when in div]),
        "i1":     wave(time, index_rises, [when + 3.9e-9 for when in index_rises]),
        "fbclk":  wave(time, [1.0e-9, 5e-9, 31e-9, *[when for when in windows if when is not None]],
                       [1.2e-9, 8e-9, 33e-9, *[when + (1e-9 if when < 30e-9 else 2e-9)
                                               for when in windows if when is not None]]),
        "pfd_en": wave(time, enable, [when + 3e-9 for when in enable]),
        "hold":   wave(time, hold_rises, hold_falls),
        "seen1":  wave(time, [when for when in seen if when is not None],
                       [when + 6.3e-9 for when in seen if when is not None]),
    }
    plan = {"mode": 1, "pattern": PATTERNS[1], "period": PERIOD, "reset": 3e-9,
            "restarts": [when - 0.1e-9 for when in REF0], "idle": [when - 0.1e-9 for when in IDLE]}
    return table, plan


def measured(**changes):
    table, plan = sweep_table(**changes)
    return restart.slot_figures(table, plan, VDD)


# ----------------------------------------------------------------------------
# Restart timing
# ----------------------------------------------------------------------------

def test_error_known():
    first, second = measured()
    assert first["error_s"] == pytest.approx(30e-12, abs=0.5e-12)
    assert second["error_s"] == pytest.approx(-50e-12, abs=0.5e-12)
    assert first["delay_s"] == pytest.approx(DELAY, abs=0.5e-12)
    assert not first["failed"] and not second["failed"]


def test_error_follows_edge():
    early, late = measured(errors=(-120e-12, 120e-12))
    assert early["error_s"] == pytest.approx(-120e-12, abs=0.5e-12)
    assert late["error_s"] == pytest.approx(120e-12, abs=0.5e-12)


def test_fraction_and_capture_known():
    first, second = measured()
    assert first["fraction"] == pytest.approx(0.7, abs=1e-3)
    assert second["fraction"] == pytest.approx(0.4, abs=1e-3)
    assert first["capture"] == pytest.approx(CAPTURE[0], abs=0.5e-12)
    assert second["capture"] == pytest.approx(CAPTURE[1], abs=0.5e-12)


def test_model_times_known():
    first, _ = measured()
    edge1 = PLACE[0] + 30e-12
    assert first["edge0_s"] == pytest.approx(edge1 - 4 * PERIOD - 21e-9, abs=0.5e-12)
    assert first["release_s"] == pytest.approx(23.1e-9 - 21e-9, abs=0.5e-12)
    assert first["after_edge0_s"] == pytest.approx(23.1e-9 - REF0[0], abs=0.5e-12)


def test_model_points_sorted():
    points = restart.model_points(measured())
    assert [point[0] for point in points] == pytest.approx([0.4, 0.7], abs=1e-3)
    assert points[0][2] == pytest.approx(43.5e-9 - 41e-9, abs=0.5e-12)


def test_model_points_refuse_failed_slot():
    with pytest.raises(BenchError):
        restart.model_points(measured(hold=(True, False)))
    with pytest.raises(BenchError):
        restart.model_points([])


@pytest.mark.parametrize("error, failed", [(150e-12, False), (-150e-12, False), (250e-12, True), (-250e-12, True)])
def test_error_limit(error, failed):
    _, second = measured(errors=(0.0, error))
    assert second["failed"] == failed


def test_hold_never_asserted_fails():
    first, second = measured(hold=(False, True))
    assert first["failed"] and "hold" in first["reasons"]
    assert first["error_s"] is None
    assert not second["failed"]


def test_index_low_fails():
    first, second = measured(index=(True, False))
    assert not first["failed"]
    assert second["failed"] and "idx" in second["reasons"]


def test_stray_div_after_release_fails():
    _, second = measured(releases=(23.1e-9, 42.9e-9), stray=43.1e-9)
    assert second["failed"] and "stray" in second["reasons"]
    _, second = measured(releases=(23.1e-9, 42.9e-9), stray=41.25e-9)
    assert not second["failed"]


def test_late_capture_counts_from_seen1():
    first, second = measured(seen=(22.2e-9, 43.2e-9), errors=(30e-12, 1e-9 - 50e-12), windows=(22e-9, 43e-9))
    assert second["capture"] == pytest.approx(CAPTURE[1] + PERIOD, abs=0.5e-12)
    assert second["error_s"] == pytest.approx(-50e-12, abs=0.5e-12)
    assert not second["failed"] and not first["failed"]


def test_missing_seen1_fails():
    first, second = measured(seen=(22.2e-9, None))
    assert not first["failed"]
    assert second["failed"] and "seen1" in second["reasons"] and second["capture"] is None


def test_missing_fbclk_window_fails():
    first, second = measured(windows=(22e-9, None))
    assert not first["failed"]
    assert second["failed"] and "fbclk" in second["reasons"]


def test_fbclk_window_a_clock_late_passes():
    first, second = measured(windows=(23e-9, 42e-9))
    assert not first["failed"] and not second["failed"]


def test_fbclk_window_three_clocks_late_fails():
    first, _ = measured(windows=(24.2e-9, 42e-9))
    assert first["failed"] and "fbclk" in first["reasons"]


# ----------------------------------------------------------------------------
# Release
# ----------------------------------------------------------------------------

def test_margin_known():
    first, second = measured()
    assert first["margin_s"] == pytest.approx(PLACE[0] + 30e-12 - 23.1e-9, abs=0.5e-12)
    assert second["margin_s"] == pytest.approx(PLACE[1] - 50e-12 - 43.5e-9, abs=0.5e-12)


def test_margin_to_earlier_refm_edge(monkeypatch):
    monkeypatch.setattr(restart, "REFM_EDGE1", 3.5e-9)
    _, second = measured()
    assert second["margin_s"] == pytest.approx(REF0[1] + 3.5e-9 - 43.5e-9, abs=0.5e-12)


def test_margin_to_given_earliest_edge():
    table, plan = sweep_table()
    first, second = restart.slot_figures(table, plan, VDD, edge1_s=3.2e-9)
    assert second["margin_s"] == pytest.approx(REF0[1] + 3.2e-9 - 43.5e-9, abs=0.5e-12)
    assert first["margin_s"] == pytest.approx(REF0[0] + 3.2e-9 - 23.1e-9, abs=0.5e-12)


def test_missing_release_counted():
    first, second = measured(releases=(23.1e-9, None))
    assert second["release"] is None and second["margin_s"] is None
    assert not second["failed"]
    values = restart.figures([first, second], [(1.0, 8.0)])
    assert values["releases_missing"] == 1
    assert values["release_margin_ns"] == pytest.approx(first["margin_s"] * 1e9)


def test_no_release_at_all_raises():
    with pytest.raises(BenchError):
        restart.figures(measured(releases=(None, None)), [(1.0, 8.0)])


@pytest.mark.parametrize("releases, worst", [
    ((23.1e-9, 43.5e-9), 43.5e-9),     # second slot worse
    ((23.9e-9, 42.8e-9), 23.9e-9),     # first slot worse
])
def test_worst_margin_either_order(releases, worst):
    results = measured(releases=releases)
    values = restart.figures(results, [(1.0, 8.0)])
    slot = 0 if worst == releases[0] else 1
    expected = min(PLACE[slot] + (30e-12, -50e-12)[slot], REF0[slot] + REFM1) - worst
    assert values["release_margin_ns"] == pytest.approx(expected * 1e9, abs=1e-3)
    assert min(result["margin_s"] for result in results) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("releases, expected", [
    ((23.1e-9, 42.7e-9), 42.7e-9 - REF0[1]),
    ((22.0e-9, 43.5e-9), 22.0e-9 - REF0[0]),
])
def test_worst_release_after_edge0_either_order(releases, expected):
    values = restart.figures(measured(releases=releases), [(1.0, 8.0)])
    assert values["release_after_edge0_ns"] == pytest.approx(expected * 1e9, abs=1e-3)


def test_failures_counted():
    results = measured(hold=(False, True), errors=(0.0, 300e-12))
    assert restart.figures(results, [(1.0, 8.0)])["failures"] == 2


# ----------------------------------------------------------------------------
# FBCLK pulses
# ----------------------------------------------------------------------------

def test_fbclk_pulses_known():
    table, plan = sweep_table()
    high, low = restart.fbclk_pulses(table, plan, VDD)
    assert high == pytest.approx(1.0, abs=1e-3)
    assert low == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("pulses, high, low", [
    ([(1.0, 8.0), (2.0, 5.0)], 1.0, 5.0),
    ([(2.0, 5.0), (1.0, 8.0)], 1.0, 5.0),
])
def test_fbclk_worst_either_order(pulses, high, low):
    values = restart.figures(measured(), pulses)
    assert values["fbclk_high_cycles"] == high
    assert values["fbclk_low_cycles"] == low


def test_fbclk_widths_of_one_pulse():
    table, plan = sweep_table()
    time = table["time"]
    table["fbclk"] = np.where((time > 22e-9) & (time < 23.5e-9), VDD, 0.0)
    highs, lows = restart.fbclk_widths(table, plan, VDD)
    assert highs == pytest.approx([1.5], abs=0.01) and lows == []
    with pytest.raises(BenchError):
        restart.fbclk_pulses(table, plan, VDD)


def test_fbclk_without_pulse_raises():
    table, plan = sweep_table()
    table["fbclk"] = np.zeros_like(table["time"])
    with pytest.raises(BenchError):
        restart.fbclk_pulses(table, plan, VDD)


# ----------------------------------------------------------------------------
# Earliest REFM edge 1
# ----------------------------------------------------------------------------

def path_values(**changes):
    values = {"mean_zero_v": 0.9, "thr_zero_v": 0.9, "gain_zero": 1.0, "lead_zero": 0.0,
              "mean_high_v": 0.9 - 0.1945, "thr_high_v": 0.9, "gain_high": 1.0, "lead_high": 0.0}
    values.update(changes)
    return values


def crossing(level, amplitude=0.96):
    return math.asin(level / (amplitude / 2)) / (2 * math.pi * 20e6)


def test_edge1_known():
    assert restart.edge1_after_ref0(path_values()) == pytest.approx(crossing(0.1845), abs=0.1e-12)
    assert restart.edge1_after_ref0(path_values(), offset_v=0.0) == pytest.approx(crossing(0.1945), abs=0.1e-12)
    assert crossing(0.1845) == pytest.approx(3.14e-9, abs=0.01e-9)


def test_edge1_follows_amplitude_and_gain():
    assert restart.edge1_after_ref0(path_values(), amplitude_vpp=0.64) == pytest.approx(
        crossing(0.1845, 0.64), abs=0.1e-12)
    assert restart.edge1_after_ref0(path_values(gain_high=0.9)) == pytest.approx(
        crossing(0.1845 / 0.9), abs=0.1e-12)


def test_edge1_less_zero_crossing_and_leads():
    later_zero = restart.edge1_after_ref0(path_values(mean_zero_v=0.89))
    assert later_zero == pytest.approx(crossing(0.1845) - crossing(0.01), abs=0.1e-12)
    lead = restart.edge1_after_ref0(path_values(lead_high=0.01))
    assert lead == pytest.approx(crossing(0.1845) - 0.01 / (2 * math.pi * 20e6), abs=0.1e-12)


@pytest.mark.parametrize("changes", [{"gain_high": 0.2}, {"gain_zero": 1.5}, {"mean_high_v": 0.3},
                                     {"mean_high_v": 1.0}, {"thr_zero_v": math.nan}])
def test_edge1_refuses_bad_path(changes):
    with pytest.raises(BenchError):
        restart.edge1_after_ref0(path_values(**changes))


def test_edge1_refuses_missing_value():
    values = path_values()
    del values["lead_high"]
    with pytest.raises(BenchError):
        restart.edge1_after_ref0(values)


def test_path_deck_holds_reset_codes():
    text = "\n".join(restart.path_deck(1.8))
    assert "Vtz6 tz6 0 1.8" in text and "Vth5 th5 0 0" in text and "Vtl0 tl0 0 0" in text
    assert "xcmp_high in_high" in text and "echo thr_high_v" in text and "echo lead_zero" in text
    assert len(restart.path_names()) == 8


# ----------------------------------------------------------------------------
# Metastable capture
# ----------------------------------------------------------------------------

def test_bisect_finds_change():
    early, late = restart.bisect(lambda time: int(time > 0.3e-9), 0.0, 1e-9)
    assert early <= 0.3e-9 < late
    assert late - early <= restart.BISECT_STEP


def test_bisect_either_direction():
    early, late = restart.bisect(lambda time: int(time <= 0.7e-9), 0.0, 1e-9)
    assert early <= 0.7e-9 < late


def test_bisect_without_change_raises():
    with pytest.raises(BenchError):
        restart.bisect(lambda time: 5, 0.0, 1e-9)


def test_captured_rise_counts_clocks():
    table, plan = sweep_table()
    single = dict(plan, restarts=plan["restarts"][:1], reset=3.5e-9)
    assert restart.captured_rise(table, single, VDD) == 18
    later = dict(plan, restarts=plan["restarts"][1:], reset=3.5e-9)
    assert restart.captured_rise(table, later, VDD) == 38


def test_captured_rise_without_hold_raises():
    table, plan = sweep_table(hold=(False, True))
    single = dict(plan, restarts=plan["restarts"][:1], idle=plan["idle"][:1])
    table["hold"] = np.zeros_like(table["time"])
    with pytest.raises(BenchError):
        restart.captured_rise(table, single, VDD)


def test_single_plan():
    plan = restart.single_plan(0, 14e-9)
    assert plan["restarts"] == [14e-9] and plan["stop"] == pytest.approx(14e-9 + 8.5e-9)
    assert plan["period"] == pytest.approx(1 / 720e6)
    with pytest.raises(BenchError):
        restart.single_plan(3, 14e-9)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["clk", "ref0", "div", "i1", "fbclk", "pfd_en", "hold", "seen1", "time"])
def test_missing_column_raises(name):
    table, plan = sweep_table()
    del table[name]
    with pytest.raises(BenchError):
        restart.slot_figures(table, plan, VDD)
    with pytest.raises(BenchError):
        restart.fbclk_pulses(table, plan, VDD)


def test_empty_table_raises():
    _, plan = sweep_table()
    table = {name: np.array([]) for name in ("time", *restart.WAVES)}
    with pytest.raises(BenchError):
        restart.slot_figures(table, plan, VDD)


def test_unequal_columns_raise():
    table, plan = sweep_table()
    table["div"] = table["div"][:-10]
    with pytest.raises(BenchError):
        restart.slot_figures(table, plan, VDD)


def test_garbled_values_raise():
    table, plan = sweep_table()
    table["hold"] = table["hold"].copy()
    table["hold"][100] = math.nan
    with pytest.raises(BenchError):
        restart.slot_figures(table, plan, VDD)


def test_missing_restart_rise_raises():
    table, plan = sweep_table()
    plan["restarts"] = [*plan["restarts"], 50e-9]
    with pytest.raises(BenchError):
        restart.slot_figures(table, plan, VDD)


def test_missing_wave_file_raises(tmp_path):
    with pytest.raises(BenchError):
        restart.read_waves(tmp_path / "absent.txt", list(restart.WAVES))


def test_garbled_wave_file_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0 0 0 0 0 0 0\n1e-12 0.1 abc 0 0 0 0 0\n")
    with pytest.raises(BenchError):
        restart.read_waves(path, list(restart.WAVES))


def test_empty_wave_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(BenchError):
        restart.read_waves(path, list(restart.WAVES))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", restart.MODES)
def test_schedule_steps_phase_and_place(mode):
    plan = restart.schedule(mode)
    period = plan["period"]
    half = sum(PATTERNS[mode]) // 2
    times = np.array(plan["restarts"])
    steps = (np.diff(times) / period) % 1
    assert steps == pytest.approx(np.full(restart.SLOTS - 1, 1 / restart.SLOTS))
    clocks = np.round(np.diff(times) / period - 1 / restart.SLOTS).astype(int)
    assert len(set(clocks.tolist())) == min(restart.SLOTS - 1, restart.SPREAD[mode])

    # every place of both short gaps in the half pattern
    gaps = PATTERNS[mode][:3]
    short = set(range(gaps[0])) | set(range(half - gaps[2], half))
    assert short <= set((clocks % half).tolist())
    assert clocks.min() * period >= restart.IDLE_AFTER + restart.SETTLE
    assert plan["stop"] > times[-1] + restart.IDLE_AFTER


def test_schedule_refuses_unknown_mode():
    with pytest.raises(BenchError):
        restart.schedule(2)


def test_deck_drives_new_ports():
    plan = restart.schedule(0, 3)
    lines, saved = restart.sweep_deck(plan)
    text = "\n".join(lines)
    assert "xdut clk mode sync ref0 rstb pfd_arm div i0 i1 i2 i3 i4 i5 fbclk pfd_en vdd 0 divider" in text
    assert "Vmode mode 0 {vdd*0}" in text
    assert "v(xdut.hold)" in saved and saved.count("v(") == len(restart.WAVES)
