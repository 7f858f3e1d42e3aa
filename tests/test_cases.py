# ============================================================================
# test_cases.py    model rows and their worst cases
# ============================================================================

import dataclasses
import json
import sys
import types

import pytest

from hebedge import cases, model


def rows(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_first_cut_parameters_are_usable(corner):
    p = cases.first_cut(corner)
    band, tap, _ = model.band_search(p, 1)
    tuning = model.Tuning(*p.bands[(1, band)])
    assert abs(tuning.frequency(p.taps_v[tap]) / model.target_hz(p, 1) - 1) < 0.04
    assert 0.5 < model.lock_voltage(p, 1, band) < 1.2


def test_sign_patterns_cover_all_eight():
    patterns = dict(cases.sign_patterns(2e-3))
    assert len(patterns) == 8
    assert set(patterns.values()) == {(a, b, c) for a in (6e-3, -6e-3) for b in (6e-3, -6e-3) for c in (6e-3, -6e-3)}
    assert patterns["pnp"] == (6e-3, -6e-3, 6e-3)


def test_show_prints_numbers(capsys):
    cases.show("a", 3)
    cases.show("b", 1.23456789)
    cases.show("c", True)
    assert capsys.readouterr().out == "a = 3\nb = 1.235\nc = 1\n"


# ----------------------------------------------------------------------------
# Worst cases, in both orders
# ----------------------------------------------------------------------------

@pytest.fixture
def quick(monkeypatch):
    """Stand-ins for the slow model calls, so the printing and the worst-case choice can be checked."""
    monkeypatch.setattr(model, "calibrate", lambda *args, **kw: ((60, 61, 62), (False, False, False)))
    monkeypatch.setattr(model, "bandwidth", lambda *args, **kw: (4.5e6, 0.9))
    return monkeypatch


@pytest.mark.parametrize("worst_sign", [1, -1])
def test_lock_time_takes_the_slowest_case(quick, capsys, worst_sign):
    def lock_time(parameters, mode, error, phase, trims=None):
        return (2e-6 if error * worst_sign > 0 and phase == 0.5 else 1e-6)
    quick.setattr(model, "lock_time", lock_time)
    cases.lock_rows(cases.first_cut("tt"), 1, 5, 0.84, 0.05)
    assert rows(capsys.readouterr().out)["lock_time_us"] == [2.0]


def test_lock_time_not_settled_is_printed_as_failing(quick, capsys):
    quick.setattr(model, "lock_time", lambda *args, **kw: float("inf"))
    cases.lock_rows(cases.first_cut("tt"), 1, 5, 0.84, 0.05)
    assert rows(capsys.readouterr().out)["lock_time_us"][0] > 5


@pytest.mark.parametrize("worst", [0, 23])
def test_spur_rows_keep_every_case_and_the_worst(quick, capsys, worst):
    levels = iter(range(24))

    def spur_dbc(parameters, mode, amplitude, offsets, detail):
        n = next(levels)
        detail.update(trims=(64, 64, 64), flags=(False, False, False))
        return -30.0 if n == worst else -50.0 - n
    quick.setattr(model, "spur_dbc", spur_dbc)
    codes = {}
    cases.spur_rows(cases.first_cut("tt"), 1, codes)
    found = rows(capsys.readouterr().out)
    assert len(found["spur_dbc"]) == 24
    assert found["spur_worst_m1_dbc"] == [-30.0]
    assert codes == {name: [64] * 24 for name in model.COMPARATORS}


@pytest.mark.parametrize("order", [1, -1])
def test_trim_spare_at_both_ends(capsys, order):
    codes = {"zero": [60, 70][::order], "high": [9, 120][::order], "low": [3, 101, 126][::order]}
    cases.trim_spare(codes)
    found = rows(capsys.readouterr().out)
    assert found["trim_spare_high_low_codes"] == [9] and found["trim_spare_high_high_codes"] == [7]
    assert found["trim_spare_low_low_codes"] == [3] and found["trim_spare_low_high_codes"] == [1]
    assert sorted(found["trim_spare_codes"]) == [1, 3, 7, 9, 57, 60]


def test_trim_spare_needs_every_comparator():
    with pytest.raises(ValueError):
        cases.trim_spare({"zero": [64], "high": [64]})
    with pytest.raises(ValueError):
        cases.trim_spare({"zero": [64], "high": [64], "low": []})


def test_parameters_written_to_the_run_folder(tmp_path, capsys):
    p = cases.first_cut("ss_hot")
    cases.parameter_rows(p, tmp_path)
    record = json.loads((tmp_path / "parameters.json").read_text())
    assert record["corner"] == "ss_hot" and record["r1_ohm"] == pytest.approx(6.68e3)
    assert record["bands"]["m1_b3"]["hertz"][0] == pytest.approx(p.bands[(1, 3)][1][0])
    found = rows(capsys.readouterr().out)
    assert found["param_icp_up_ua"] == [pytest.approx(39.7, rel=1e-3)]
    assert found["param_restart_delay_m0_ps"] == [250.0]


def test_restart_sweep_written_by_mode(tmp_path, capsys):
    sweep = (((0.1, 0.2e-9, 1.9e-9), (0.6, 0.3e-9, 2.0e-9)), ((0.4, -0.2e-9, 1.5e-9),))
    p = dataclasses.replace(cases.first_cut("tt"), restart_sweep=sweep)
    cases.parameter_rows(p, tmp_path)
    record = json.loads((tmp_path / "parameters.json").read_text())
    assert record["restart_sweep"]["m0"] == [[0.1, 0.2e-9, 1.9e-9], [0.6, 0.3e-9, 2.0e-9]]
    assert record["restart_sweep"]["m1"] == [[0.4, -0.2e-9, 1.5e-9]]


# ----------------------------------------------------------------------------
# Missing parts fail the run after the rest is printed
# ----------------------------------------------------------------------------

def test_missing_noise_and_selftest_exit_non_zero(quick, capsys, monkeypatch, tmp_path):
    quick.setattr(model, "lock_time", lambda *args, **kw: 1e-6)
    def spur_dbc(parameters, mode, amplitude, offsets, detail):
        detail.update(trims=(64, 64, 64), flags=(False, False, False))
        return -50.0
    quick.setattr(model, "spur_dbc", spur_dbc)
    broken = types.ModuleType("hebedge.noise")
    monkeypatch.setitem(sys.modules, "hebedge.noise", broken)
    monkeypatch.setitem(sys.modules, "tb.selftest", None)
    with pytest.raises(SystemExit) as stop:
        cases.run({"folder": tmp_path}, cases.first_cut("tt"))
    assert stop.value.code == 1
    captured = capsys.readouterr()
    found = rows(captured.out)
    assert len(found["bandwidth_mhz"]) == 2
    assert len(found["spur_dbc"]) == 48
    assert "rj_ps" not in found and "selftest_errors" not in found
    assert "noise" in captured.err and "self-test" in captured.err


def test_garbled_parameters_stop_the_run(tmp_path):
    p = cases.first_cut("tt")
    p.r1_ohm = -1.0
    with pytest.raises(ValueError):
        cases.run({"folder": tmp_path}, p)
