# ============================================================================
# test_kvco.py    oscillator gain at the lock points
# ============================================================================

import math
import re

import numpy as np
import pytest

from hebedge import blocks, cases, model
from hebedge.decks import BenchError

CURVATURE = 0.45


def truth(band, vctrl):
    x = vctrl - 0.5
    return 560e6 * 1.08 ** band * (1 + 0.9 * x - CURVATURE * x * x)


def slope(band, vctrl):
    return 560e6 * 1.08 ** band * (0.9 - 2 * CURVATURE * (vctrl - 0.5))


def truth_lock(band, target_hz):
    ratio = target_hz / (560e6 * 1.08 ** band)
    return 0.5 + (0.9 - math.sqrt(0.81 - 4 * CURVATURE * (ratio - 1))) / (2 * CURVATURE)


def block_values(curve=truth):
    typical = cases.first_cut("tt")
    values = {name: getattr(typical, name) for name in blocks.FIELDS}
    volts = np.array(blocks.VCTRL_POINTS)
    values["bands"] = {(mode, band): (volts.copy(), np.array([curve(band, v) for v in volts]))
                       for mode in (0, 1) for band in range(model.BANDS)}
    return values


def fake_oscillators(calls, frequency):
    def run(setup, name, points, stop, settle):
        assert (stop, settle) == (blocks.VCO_STOP, blocks.VCO_SETTLE)
        calls.append(list(points))
        return [frequency(band, vctrl, len(calls)) for band, vctrl in points], 0.01
    return run


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


# ----------------------------------------------------------------------------
# Read window
# ----------------------------------------------------------------------------

def test_tuning_points_and_lock_pairs_share_the_settled_window(monkeypatch, capsys):
    windows = []
    def run(setup, name, points, stop, settle):
        windows.append((name, stop, settle))
        return [truth(band, vctrl) for band, vctrl in points], 0.25

    monkeypatch.setattr(blocks, "oscillators", run)
    curves, at_middle, minutes = blocks.tuning_curves({})
    values = block_values()
    values["bands"] = blocks.band_table(curves)
    blocks.lock_gains({}, values)

    assert [name for name, _, _ in windows] == ["blocks_vco", "blocks_kvco0"]
    assert {(stop, settle) for _, stop, settle in windows} == {(blocks.VCO_STOP, blocks.VCO_SETTLE)}
    assert blocks.VCO_SETTLE == pytest.approx(10e-9) and blocks.VCO_STOP == pytest.approx(20e-9)
    assert printed(capsys.readouterr().out)["vco_minutes"] == pytest.approx(0.25)
    assert minutes == pytest.approx(0.25)


def test_tuning_curves_keep_band_and_voltage_order(monkeypatch):
    monkeypatch.setattr(blocks, "oscillators", lambda setup, name, points, stop, settle:
                        ([truth(band, vctrl) for band, vctrl in points], 0.0))
    curves, at_middle, _ = blocks.tuning_curves({})
    assert sorted(curves) == list(range(model.BANDS))
    for band in range(model.BANDS):
        assert curves[band].tolist() == pytest.approx([truth(band, v) for v in blocks.VCTRL_POINTS], rel=1e-12)
        assert at_middle[band] == pytest.approx(truth(band, 0.85), rel=1e-12)


@pytest.mark.parametrize("garble", ["short", "nan"])
def test_tuning_curves_refuse_a_missing_or_bad_point(monkeypatch, garble):
    def run(setup, name, points, stop, settle):
        found = [truth(band, vctrl) for band, vctrl in points]
        if garble == "short":
            found = found[:-1]
        else:
            found[7] = math.nan
        return found, 0.0

    monkeypatch.setattr(blocks, "oscillators", run)
    with pytest.raises(BenchError):
        curves, _, _ = blocks.tuning_curves({})
        blocks.band_table(curves)


# ----------------------------------------------------------------------------
# Curve refinement
# ----------------------------------------------------------------------------

def test_pair_replaces_the_points_near_the_lock_voltage():
    volts = np.array(blocks.VCTRL_POINTS)
    hertz = np.array([truth(3, v) for v in volts])
    refined, found = blocks.refined_curve(volts, hertz, 0.70, (truth(3, 0.685), truth(3, 0.715)))
    assert refined.tolist() == pytest.approx([0.5, 0.685, 0.715, 0.85, 1.025, 1.2])
    assert found[1:3].tolist() == pytest.approx([truth(3, 0.685), truth(3, 0.715)])

    refined, _ = blocks.refined_curve(volts, hertz, 0.64, (truth(3, 0.625), truth(3, 0.655)))
    assert refined.tolist() == pytest.approx([0.5, 0.625, 0.655, 0.675, 0.85, 1.025, 1.2])


def test_pair_gain_is_the_derivative_where_the_chord_is_not():
    volts = np.array(blocks.VCTRL_POINTS)
    hertz = np.array([truth(5, v) for v in volts])
    vctrl = 0.7065
    refined = blocks.refined_curve(volts, hertz, vctrl, (truth(5, vctrl - 0.015), truth(5, vctrl + 0.015)))
    local = model.Tuning(*refined).gain(vctrl)
    chord = model.Tuning(volts, hertz).gain(vctrl)
    assert local == pytest.approx(slope(5, vctrl), rel=1e-3)
    assert chord / slope(5, vctrl) - 1 < -0.05
    assert model.Tuning(*refined).frequency(vctrl) == pytest.approx(truth(5, vctrl), rel=1e-4)


@pytest.mark.parametrize("pair", [
    (truth(3, 0.715), truth(3, 0.685)),        # swapped
    (truth(3, 0.685), truth(3, 0.685)),        # flat
    (truth(3, 0.45), truth(3, 0.715)),         # below the kept point at 0.5 V
    (truth(3, 0.685), truth(3, 0.90)),         # above the kept point at 0.85 V
    (truth(3, 0.685),),                        # one point missing
    (truth(3, 0.685), truth(3, 0.715), 1e9),   # one too many
    (truth(3, 0.685), math.nan),
    (truth(3, 0.685), -1.0),
])
def test_pair_refused(pair):
    volts = np.array(blocks.VCTRL_POINTS)
    hertz = np.array([truth(3, v) for v in volts])
    with pytest.raises(BenchError):
        blocks.refined_curve(volts, hertz, 0.70, pair)


# ----------------------------------------------------------------------------
# Lock pairs of both modes
# ----------------------------------------------------------------------------

def test_lock_gain_is_the_local_slope_in_both_modes(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(blocks, "oscillators", fake_oscillators(calls, lambda band, v, call: truth(band, v)))
    values = block_values()
    grid = {mode: blocks.lock_point(values, mode) for mode in (1, 0)}
    bands, minutes = blocks.lock_gains({}, values)
    rows = printed(capsys.readouterr().out)
    assert len(calls) == 1 and minutes == pytest.approx(0.01)

    chords = []
    for mode in (1, 0):
        band, vctrl = blocks.lock_point(dict(values, bands=bands), mode)
        tuning = model.Tuning(*bands[(mode, band)])
        assert tuning.frequency(vctrl) == pytest.approx(model.target_hz(model.Parameters(**values), mode), rel=1e-9)
        assert vctrl == pytest.approx(truth_lock(band, model.target_hz(model.Parameters(**values), mode)), abs=2e-4)
        assert tuning.gain(vctrl) == pytest.approx(slope(band, vctrl), rel=0.01)
        assert rows[f"kvco_lock_m{mode}_mhz_per_v"] == pytest.approx(slope(band, vctrl) / 1e6, rel=0.01)
        chord = model.Tuning(*values["bands"][(mode, band)]).gain(vctrl)
        assert rows[f"kvco_chord_m{mode}_mhz_per_v"] == pytest.approx(chord / 1e6, abs=0.01)
        assert rows[f"kvco_lock_over_chord_m{mode}_pct"] == pytest.approx(100 * tuning.gain(vctrl) / chord, abs=0.02)
        chords.append(chord / slope(band, vctrl) - 1)
        pair = [v for b, v in calls[0] if b == band]
        assert grid[mode][0] == band
        assert pair == pytest.approx([grid[mode][1] - 0.015, grid[mode][1] + 0.015], abs=1e-12)
    assert chords[0] < -0.05
    assert rows["kvco_minutes"] == pytest.approx(0.01)

    untouched = [key for key in bands if bands[key] is values["bands"][key]]
    assert len(untouched) == 2 * model.BANDS - 2


def test_lock_pair_repeats_once_where_the_lock_voltage_leaves_it(monkeypatch, capsys):
    # The chip's curve in band 1 sits 25 mV to the right of the tuning points, so mode 0 locks
    # outside its first pair
    calls = []
    shifted = lambda band, v, call: truth(band, v - 0.025 if band == 1 else v)
    monkeypatch.setattr(blocks, "oscillators", fake_oscillators(calls, shifted))
    values = block_values()
    bands, _ = blocks.lock_gains({}, values)
    band, vctrl = blocks.lock_point(dict(values, bands=bands), 0)

    assert len(calls) == 2 and len(calls[0]) == 4 and len(calls[1]) == 2
    assert band == 1
    assert vctrl == pytest.approx(truth_lock(1, 720e6) + 0.025, abs=1e-3)
    assert calls[1][0][1] < vctrl < calls[1][1][1]
    assert model.Tuning(*bands[(0, 1)]).gain(vctrl) == pytest.approx(slope(1, vctrl - 0.025), rel=0.01)
    assert printed(capsys.readouterr().out)["kvco_lock_m0_mhz_per_v"] == pytest.approx(slope(1, vctrl - 0.025) / 1e6, rel=0.01)


def test_lock_pair_fails_where_the_lock_voltage_leaves_it_twice(monkeypatch):
    calls = []
    drifting = lambda band, v, call: truth(band, v - (0.025, 0.0)[call - 1] if band == 1 else v)
    monkeypatch.setattr(blocks, "oscillators", fake_oscillators(calls, drifting))
    with pytest.raises(BenchError, match=r"mode 0 .* \d\.\d{4} V .* \d\.\d{4} to \d\.\d{4} V"):
        blocks.lock_gains({}, block_values())
    assert len(calls) == blocks.KVCO_ROUNDS


@pytest.mark.parametrize("garble", ["short", "nan", "falling"])
def test_lock_pair_refuses_a_missing_or_bad_point(monkeypatch, garble):
    def run(setup, name, points, stop, settle):
        found = [truth(band, v) for band, v in points]
        if garble == "short":
            found = found[:-1]
        elif garble == "nan":
            found[1] = math.nan
        else:
            found[0], found[1] = found[1], found[0]
        return found, 0.01

    monkeypatch.setattr(blocks, "oscillators", run)
    with pytest.raises(BenchError):
        blocks.lock_gains({}, block_values())
