# ============================================================================
# test_loopbench.py    codes and lock judgement of the loop bench
# ============================================================================

import dataclasses
import types

import numpy as np
import pytest

from hebedge import loopbench, measure
from hebedge.decks import BenchError, bits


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
    setup = write_lock(tmp_path, name="locked", stop=loopbench.SYNC_DROP + loopbench.LOCKED_SPAN)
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
    setup = write_lock(tmp_path, shift=3, name="locked", stop=loopbench.SYNC_DROP + loopbench.LOCKED_SPAN)
    failures, _, _, _ = loopbench.judge_lock(setup, "locked", settling=False)
    assert any("IDX reads 3" in failure for failure in failures)


def test_swapped_sampler_signs_fail(tmp_path):
    failures, _, _, _ = loopbench.judge_lock(write_lock(tmp_path, swap=True), "settle", settling=True)
    assert any("sampler" in failure for failure in failures)


def test_swapped_pump_outputs_fail(tmp_path):
    setup = write_lock(tmp_path, swap_pump=True, name="locked", stop=loopbench.SYNC_DROP + loopbench.LOCKED_SPAN)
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

    def step_response(self, parameters, mode, band, vctrl, trims, step_s, duration_s, at_edge, origin_s):
        assert (at_edge, origin_s) == (1, loopbench.STEP_AT - loopbench.SINE_START)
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

    def step_response(self, parameters, mode, band, vctrl, trims, step_s, duration_s, at_edge, origin_s):
        assert (at_edge, origin_s) == (1, loopbench.STEP_AT - loopbench.SINE_START)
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


# ----------------------------------------------------------------------------
# Comparator thresholds read from the start run
# ----------------------------------------------------------------------------

from test_model import ideal                                   # noqa: E402
from hebedge import model                                      # noqa: E402

TAUS  = {"zero": 200e-9, "high": 150e-9, "low": 250e-9}
TRUE  = (2e-3, -3e-3, 1e-3)                                    # chip thresholds off the model's, volts
CODES = {"z": 64, "h": 60, "l": 70}


def start_table(parameters, shifts, away=(0.0, 0.0, 0.0), charge=(0.0, 0.0, 0.0), drop=None, late=None):
    """REFM of the start run from the model with each comparator `shifts` off, its trim DAC output
    `away` from its steady value at two periods and its input `charge` above its tap."""
    time = np.arange(0.0, loopbench.START_STOP, 10e-12)
    codes = tuple(CODES[loopbench.TRIMS[name]] for name in model.COMPARATORS)
    edges = []
    for cycle in range(3):
        origin = loopbench.SINE_START + cycle * loopbench.PERIOD
        for k in range(6):
            c = model.EDGE_SOURCES[k][0]
            t = origin + model.edge_offsets(parameters, 0.8, codes, (0.0, 0.0, 0.0))[k]
            decayed = away[c] * np.exp(-(t - 2 * loopbench.PERIOD) / TAUS[model.COMPARATORS[c]])
            own = [0.0, 0.0, 0.0]
            own[c] = shifts[c] + decayed - charge[c]
            edges.append(origin + model.edge_offsets(parameters, 0.8, codes, tuple(own))[k])
    edges = np.sort(edges)
    if late is not None:                                       # one edge a nanosecond late
        edges[late] += 1e-9
    if drop is not None:
        edges = np.delete(edges, drop)
    table = {"time": time, "refm": ramp_wave(time, edges, edges + 1e-9, edge=0.2e-9)}
    for c, name in enumerate(model.COMPARATORS):
        table[f"threshold_{name}"] = 0.9 + away[c] * np.exp(-(time - 2 * loopbench.PERIOD) / TAUS[name])
        table[f"input_{name}"] = np.full(time.size, 0.9 + charge[c])
        table[f"tap_{name}"] = np.full(time.size, 0.9)
    charges, early, settled = loopbench.start_offsets(table, TAUS)
    return {"table": table, "charges": charges, "early": early, "settled": settled, "taus": TAUS}


def test_chip_thresholds_give_known_shifts_either_sign(capsys):
    p = ideal()
    corrected = loopbench.chip_thresholds(p, CODES, start_table(p, TRUE), VDD)
    assert np.allclose(corrected.threshold_error_v, TRUE, atol=0.02e-3)
    assert "chip_threshold_high_mv = -3.000" in capsys.readouterr().out


def test_chip_thresholds_take_out_decay_and_charge():
    p = ideal()
    start = start_table(p, TRUE, away=(2e-3, -4e-3, 3e-3), charge=(1e-3, -0.5e-3, 0.8e-3))
    corrected = loopbench.chip_thresholds(p, CODES, start, VDD)
    assert np.allclose(corrected.threshold_error_v, TRUE, atol=0.02e-3)


def test_start_offsets_give_charges_and_steady_values():
    start = start_table(ideal(), TRUE, away=(2e-3, -4e-3, 3e-3), charge=(1e-3, -0.5e-3, 0.8e-3))
    assert [start["charges"][name] for name in model.COMPARATORS] == pytest.approx([1e-3, -0.5e-3, 0.8e-3], abs=1e-9)
    assert [start["settled"][name] for name in model.COMPARATORS] == pytest.approx([0.9] * 3, abs=1e-6)
    assert [start["early"][name] for name in model.COMPARATORS] == pytest.approx([0.902, 0.896, 0.903], abs=1e-6)
    del start["table"]["tap_low"]
    with pytest.raises(KeyError):
        loopbench.start_offsets(start["table"], TAUS)


def test_chip_thresholds_ignore_a_common_delay():
    p = ideal()
    late = dataclasses.replace(p, delay_rise_s=(400e-12,) * 3, delay_fall_s=(400e-12,) * 3)
    corrected = loopbench.chip_thresholds(p, CODES, start_table(late, TRUE), VDD)
    assert np.allclose(corrected.threshold_error_v, TRUE, atol=0.02e-3)


@pytest.mark.parametrize("drop", [7, 10])
def test_chip_thresholds_missing_edge_fails(drop):
    p = ideal()
    with pytest.raises(BenchError):
        loopbench.chip_thresholds(p, CODES, start_table(p, TRUE, drop=drop), VDD)


@pytest.mark.parametrize("late", [7, 8])
def test_chip_thresholds_edge_a_nanosecond_off_fails(late):
    p = ideal()
    with pytest.raises(BenchError):
        loopbench.chip_thresholds(p, CODES, start_table(p, TRUE, late=late), VDD)


def test_chip_thresholds_garbled_table_fails():
    p = ideal()
    start = start_table(p, TRUE)
    start["table"]["refm"] = np.full(start["table"]["time"].size, np.nan)
    with pytest.raises((BenchError, ValueError)):
        loopbench.chip_thresholds(p, CODES, start, VDD)


# ----------------------------------------------------------------------------
# Behavioural divider of the settling run against the divider's RTL
# ----------------------------------------------------------------------------

import shutil                                                  # noqa: E402
import subprocess                                              # noqa: E402

BENCH_RTL = """`timescale 1ps/1ps
module tb;
   reg clk = 0, sync = 0, ref0 = 0, rstb = 0;
   reg mode = MODE;
   wire [7:0] out;
   integer n;
   divider_model dut(.in({rstb, ref0, sync, mode, clk}), .out(out));
   initial begin
      #1000 rstb = 1;
      #1000 sync = 1;
      #1000 ref0 = 1;
      for (n = 0; n < 120; n = n + 1) begin
         #500 clk = 1;
         #1 $display("%0d %0d %b", n, out[0], out[6:1]);
         #499 clk = 0;
      end
      $finish;
   end
endmodule
"""


@pytest.mark.parametrize("mode", [1, 0])
def test_divider_sequence_follows_the_rtl(tmp_path, mode):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    source = loopbench.DIGITAL.read_text()
    begin = source.index("module divider_model ")
    (tmp_path / "divider.v").write_text(source[begin:source.index("endmodule", begin)] + "endmodule\n")
    (tmp_path / "tb.v").write_text(BENCH_RTL.replace("MODE", str(mode)))
    subprocess.run(["iverilog", "-o", "tb", "tb.v", "divider.v"], cwd=tmp_path, check=True)
    lines = subprocess.run(["vvp", "tb"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout.split("\n")
    rows = [line.split() for line in lines if line and line[0].isdigit()]
    assert len(rows) == 120
    levels, indices = loopbench.divider_sequence(mode, 119)
    assert [int(row[1]) for row in rows] == levels
    assert [5 - row[2].index("1") for row in rows] == indices


def test_divider_toggles_repeat_and_start_low():
    wrap, period, before, periodic, at_wrap = loopbench.divider_toggles(1)
    assert period == 48
    assert before["div"][:3] == [(0, 1), (1, -1), (3, 1)]
    assert [n + wrap for n, d in periodic["div"] if d > 0] == [51, 67, 71, 75, 91, 95]
    for name in periodic:
        assert sum(d for _, d in periodic[name]) == 0
        assert all(0 < n < period for n, _ in periodic[name])


def stand_in_run(tmp_path, vctrl, restart=10, delay=240e-12):
    """The settling run's oscillator and divider alone in ngspice for 80 ns; VCO and DIV rises and i1 rises."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    curve = ([0.5, 0.7, 0.9], [900e6, 1000e6, 1100e6])
    parameters = types.SimpleNamespace(bands={(loopbench.MODE, 3): curve}, divider_delay_s=delay)
    loopbench.fitted_stand_ins({"folder": tmp_path, "vdd": VDD}, parameters, 3, 0.0, restart, 86e-12, 30e-9)
    (tmp_path / "run.sp").write_text("\n".join([
        "* stand-ins alone", '.include "settle_stand_ins.sp"', f"Vdd vdd 0 {VDD}", f"Vc vctrl 0 {vctrl}",
        f"Varm arm 0 PWL(0 0 20n 0 20.1n {VDD} 50n {VDD} 50.1n 0)",
        "xvco vctrl 0 0 0 vco vdd 0 vco", "xdiv vco 0 0 0 0 arm div i0 i1 i2 i3 i4 i5 fb en vdd 0 divider",
        ".tran 10p 80n 0 10p", ".control", "set wr_singlescale", "run", "wrdata run.txt v(vco) v(div) v(i1) v(en)",
        ".endc", ".end", ""]))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = measure.read_table(tmp_path / "run.txt", ["vco", "div", "i1", "en"])
    stand_in_run.enable = [measure.edge_times(table["time"], table["en"], VDD / 2, way) for way in ("rise", "fall")]
    return [measure.edge_times(table["time"], table[name], VDD / 2, "rise") for name in ("vco", "div", "i1")]


@pytest.mark.parametrize("vctrl, hertz", [(0.8, 1050e6), (0.6, 950e6)])
def test_stand_in_oscillator_follows_its_curve(tmp_path, vctrl, hertz):
    vco, _, _ = stand_in_run(tmp_path, vctrl)
    assert np.allclose(vco, np.arange(1, vco.size + 1) / hertz, atol=1e-12)


def test_stand_in_divider_restarts_on_its_rise_with_its_delay(tmp_path):
    _, div, i1 = stand_in_run(tmp_path, 0.8, restart=10, delay=240e-12)
    expected = (10 + np.array([0, 3, 19, 23, 27, 43, 47, 51])) / 1050e6 + 240e-12
    assert np.allclose(div[:expected.size], expected[:div.size], atol=1e-12)
    assert div.size >= 5
    assert i1[0] == pytest.approx(11 / 1050e6 + 240e-12, abs=1e-12)


def test_stand_in_releases_at_its_instant_while_armed(tmp_path):
    # armed from 20 to 50 ns, released at 30 ns: pfd_en rises at the release and falls with the arm
    stand_in_run(tmp_path, 0.8)
    rises, falls = stand_in_run.enable
    assert rises.size == 1 and rises[0] == pytest.approx(30e-9, abs=20e-12)
    assert falls.size == 1 and falls[0] == pytest.approx(50.05e-9, abs=50e-12)


@pytest.mark.parametrize("late", [100e-12, -60e-12])
def test_behavioural_restart_error_and_capture(tmp_path, capsys, late):
    curve = ([0.5, 0.7, 0.9], [900e6, 1000e6, 1100e6])
    parameters = types.SimpleNamespace(bands={(loopbench.MODE, 3): curve}, divider_delay_s=240e-12)
    levels, _ = loopbench.divider_sequence(loopbench.MODE, 300)
    counts = [0] + [n for n in range(1, len(levels)) if levels[n] and not levels[n - 1]]
    div = (26 + np.array(counts) - 0.2) / 1e9 + 240e-12
    refm = div[div < loopbench.START_STOP - 5e-9] + late
    time = np.arange(0.0, loopbench.START_STOP, 10e-12)
    start = {"capture": 25.3e-9, "release": 27.9e-9, "div_rise": 86e-12,
             "table": {"time": time, "refm": ramp_wave(time, refm, refm + 1e-9, edge=0.1e-9)}}
    path, error = loopbench.behavioural_blocks({"folder": tmp_path, "vdd": VDD}, parameters, 3, 0.7, start)
    assert error == pytest.approx(-late, abs=0.5e-12)
    out = capsys.readouterr().out
    assert "behavioural_restart_rise = 26" in out and "behavioural_capture_margin = 0.500" in out
    assert path.exists()


# ----------------------------------------------------------------------------
# Release instant of the start run and of the locked run
# ----------------------------------------------------------------------------

def test_release_from_the_first_vco_rise_and_the_sweep(monkeypatch):
    # REF0 at 25.95 ns and clock rises at 0.3 of a 1.04 ns cycle: the first rise after REF0 is
    # 26.312 ns, 0.348 of a cycle later, and the sweep's release delay is counted from it
    asked = []

    def timing(parameters, mode, fraction):
        asked.append((mode, fraction))
        return 0.0, 1.2e-9

    monkeypatch.setattr(loopbench.model, "restart_timing", timing)
    release = loopbench.release_instant(capture_table(25.95e-9, 0.3), VDD, None)
    assert release == pytest.approx(26.312e-9 + 1.2e-9, abs=15e-12)
    assert asked[0][0] == loopbench.MODE
    assert asked[0][1] == pytest.approx(0.348, abs=0.02)


@pytest.mark.parametrize("delay", [-0.5e-9, 4.0e-9])
def test_release_outside_the_short_gap_fails(monkeypatch, delay):
    monkeypatch.setattr(loopbench.model, "restart_timing", lambda parameters, mode, fraction: (0.0, delay))
    with pytest.raises(BenchError, match="short gap"):
        loopbench.release_instant(capture_table(25.95e-9, 0.3), VDD, None)


def enable_table(rises):
    time = np.arange(0.0, 60e-9, 5e-12)
    return {"time": time, "ref0": ramp_wave(time, [25.95e-9], [50.95e-9], edge=0.05e-9),
            "pfd_en": ramp_wave(time, rises, [59e-9] * len(rises), edge=0.05e-9) if rises else 0 * time}


@pytest.mark.parametrize("offset", [-200e-12, 150e-12])
def test_locked_release_within_a_quarter_cycle(capsys, offset):
    release = loopbench.locked_release(enable_table([27.5e-9 + offset]), VDD, 27.5e-9)
    assert release == pytest.approx(27.5e-9 + offset, abs=10e-12)
    out = capsys.readouterr().out
    assert f"locked_release_offset_ps = {offset * 1e12:.1f}" in out
    assert "locked_release_after_ref0_ns = " in out


@pytest.mark.parametrize("offset", [-400e-12, 300e-12])
def test_locked_release_far_off_fails(offset):
    with pytest.raises(BenchError, match="off the start run"):
        loopbench.locked_release(enable_table([27.5e-9 + offset]), VDD, 27.5e-9)


@pytest.mark.parametrize("rises", [[], [27.5e-9, 40e-9]])
def test_locked_release_needs_exactly_one_rise(rises):
    with pytest.raises(BenchError, match="pfd_en rises"):
        loopbench.locked_release(enable_table(rises), VDD, 27.5e-9)


def capture_table(ref0_rise, clock_phase, period=1.04e-9):
    """REF0 rising once at `ref0_rise`, and a VCO clock of `period` whose rises sit at `clock_phase` cycles."""
    time = np.arange(0.0, 60e-9, 5e-12)
    rises = [(n + clock_phase) * period for n in range(int(60e-9 / period) - 1)]
    return {"time": time, "ref0": ramp_wave(time, [ref0_rise], [ref0_rise + 25e-9], edge=0.05e-9),
            "vco_out": ramp_wave(time, rises, [t + period / 2 for t in rises], edge=0.05e-9)}


@pytest.mark.parametrize("phase, margin", [(0.3, 0.35), (0.7, 0.75)])
def test_capture_margin_known(phase, margin):
    # REF0 at 25.95 ns is 24.952 cycles of 1.04 ns in, so the next rise of a clock at phase p
    # comes (p + 25 - 24.952) or (p + 24 - 24.952) cycles later
    ref0 = 25.95e-9
    capture, found = loopbench.capture_margin(capture_table(ref0, phase), VDD, "start")
    assert capture == pytest.approx(ref0, abs=10e-12)
    assert found == pytest.approx((phase - ref0 / 1.04e-9) % 1.0, abs=0.02)
    assert found == pytest.approx(margin, abs=0.02)


@pytest.mark.parametrize("phase", [0.05, 0.85])
def test_capture_margin_inside_either_guard_fails(phase):
    with pytest.raises(loopbench.CaptureTooClose) as caught:
        loopbench.capture_margin(capture_table(25.95e-9, phase), VDD, "start")
    assert caught.value.margin == pytest.approx((phase - 25.95 / 1.04) % 1.0, abs=0.02)
    assert isinstance(caught.value, BenchError)


def test_capture_margin_without_ref0_rise_fails():
    table = capture_table(25.95e-9, 0.3)
    table["ref0"] = np.zeros_like(table["time"])
    with pytest.raises(BenchError, match="no rise"):
        loopbench.capture_margin(table, VDD, "start")


@pytest.mark.parametrize("rise", [40e-12, 86e-12])
def test_edge_rise_of_ramps(rise):
    # ramp_wave's linear edges: 10-90% of a full-swing ramp of width w is 0.8 w
    time = np.arange(0.0, 60e-9, 2e-12)
    rises = [10e-9, 25e-9, 40e-9, 52e-9]
    wave = ramp_wave(time, rises, [t + 2e-9 for t in rises], edge=rise / 0.8)
    assert loopbench.edge_rise(time, wave, VDD, 5e-9) == pytest.approx(rise, rel=0.02)
    assert loopbench.edge_rise(time, wave, VDD, 5e-9) != pytest.approx(2 * rise, rel=0.2)


def test_edge_rise_needs_three_rises():
    time = np.arange(0.0, 60e-9, 2e-12)
    wave = ramp_wave(time, [10e-9, 25e-9, 40e-9], [12e-9, 27e-9, 42e-9], edge=0.1e-9)
    with pytest.raises(BenchError):
        loopbench.edge_rise(time, wave, VDD, 20e-9)


def test_stand_in_edge_follows_the_measured_rise(tmp_path):
    curve = ([0.5, 0.7, 0.9], [900e6, 1000e6, 1100e6])
    parameters = types.SimpleNamespace(bands={(loopbench.MODE, 3): curve}, divider_delay_s=240e-12)
    slow = loopbench.fitted_stand_ins({"folder": tmp_path, "vdd": VDD}, parameters, 3, 0.0, 10, 86e-12, 30e-9).read_text()
    width = 86e-12 * loopbench.OUTPUT_HZ / loopbench.TANH_RISE
    assert f"/{width:.6g}))" in slow and f"/{width / 2:.6g}))" not in slow


# ----------------------------------------------------------------------------
# Window of the run on transistors alone
# ----------------------------------------------------------------------------

def acquiring_table(first_ppm, last_ppm, vctrl_start, vctrl_end, wobble=0.0):
    """Clock edges whose frequency error steps between the two halves of the window, a 20 MHz time
    error of `wobble` seconds in amplitude on the last half, and a control ramp."""
    start, stop = 0.0, 10 * loopbench.PERIOD
    middle = (start + stop) / 2
    first = np.arange(start, middle, 1 / (loopbench.OUTPUT_HZ * (1 + first_ppm * 1e-6)))
    last = first[-1] + np.cumsum(np.full(int((stop - first[-1]) * loopbench.OUTPUT_HZ), 1 / (loopbench.OUTPUT_HZ * (1 + last_ppm * 1e-6))))
    last = last[last <= stop]
    clock = np.concatenate([first, last + wobble * np.cos(2 * np.pi * loopbench.REFERENCE_HZ * (last - middle))])
    time = np.linspace(start, stop, 2001)
    table = {"time": time, "vctrl": vctrl_start + (vctrl_end - vctrl_start) * time / stop}
    return table, clock, start, stop


def printed_values(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_acquiring_known(capsys):
    loopbench.acquiring(*acquiring_table(400, 0, 0.640, 0.636))
    printed = printed_values(capsys)
    assert printed["locked_vctrl_change_mv"] == pytest.approx(-3.6, abs=0.05)  # first and last cycle means
    assert printed["locked_freq_error_first_half_ppm"] == pytest.approx(400, abs=20)
    assert printed["locked_freq_error_last_half_ppm"] == pytest.approx(0, abs=20)
    assert printed["locked_dj_last_half_ps"] < 1


def test_acquiring_halves_in_either_order(capsys):
    loopbench.acquiring(*acquiring_table(0, 400, 0.636, 0.640, wobble=5e-12))
    printed = printed_values(capsys)
    assert printed["locked_vctrl_change_mv"] == pytest.approx(3.6, abs=0.05)
    assert printed["locked_freq_error_first_half_ppm"] == pytest.approx(0, abs=20)
    assert printed["locked_freq_error_last_half_ppm"] == pytest.approx(400, abs=20)
    assert printed["locked_dj_last_half_ps"] == pytest.approx(10, abs=0.5)


def test_threshold_changes_known(capsys):
    # a ripple of a whole reference cycle averages out; the drift is 0.3 mV up, 0.12 mV down and none
    start, stop = 0.0, 10 * loopbench.PERIOD
    time = np.arange(start, stop + 1e-12, 0.1e-9)
    ripple = 1e-3 * np.sin(2 * np.pi * time / loopbench.PERIOD)
    table = {"time": time}
    for name, drift in (("zero", 0.3e-3), ("high", -0.12e-3), ("low", 0.0)):
        table[f"threshold_{name}"] = 0.6 + ripple + drift * time / (stop - loopbench.PERIOD)
    changes = loopbench.threshold_changes(table, start, stop)
    assert changes["zero"] == pytest.approx(0.3e-3, abs=2e-6)
    assert changes["high"] == pytest.approx(-0.12e-3, abs=2e-6)
    assert changes["low"] == pytest.approx(0.0, abs=2e-6)
    assert "locked_threshold_high_change_mv = -0.120" in capsys.readouterr().out


@pytest.mark.parametrize("shift", [-0.3e-9, 0.2e-9])
def test_settled_levels_at_the_phase_of_t0(shift):
    # each output decays to its own level with a 1 mV ripple on the reference phase, so the phase
    # of t = 0 reads the level alone and the shift left out or taken the wrong way reads 38 uV off
    time = np.arange(0.0, loopbench.SETTLE_STOP + 1e-12, 0.05e-9)
    phase = ((time - shift) % loopbench.PERIOD) / loopbench.PERIOD
    table = {"time": time}
    levels = {"zero": 0.8974, "high": 0.8990, "low": 0.9031}
    for name, level in levels.items():
        table[f"threshold_{name}"] = level + 1e-3 * np.exp(-time / 240e-9) + 1e-3 * np.sin(2 * np.pi * phase)
    for n, node in enumerate(loopbench.REFERENCE_NODES):
        table[f"reference_{node}"] = 0.5 + 0.1 * n - 1e-3 * np.exp(-time / 60e-9) - 1e-3 * np.cos(2 * np.pi * phase)
    found, reference = loopbench.settled_levels(table, shift)
    for name, level in levels.items():
        assert found[name] == pytest.approx(level, abs=5e-6)
    for n, node in enumerate(loopbench.REFERENCE_NODES):
        assert reference[node] == pytest.approx(0.5 + 0.1 * n - 1e-3, abs=5e-6)


def test_settled_levels_of_a_short_run_fail():
    time = np.arange(0.0, 200e-9, 0.1e-9)
    table = {"time": time, **{f"threshold_{name}": 0 * time for name in ("zero", "high", "low")},
             **{f"reference_{node}": 0 * time for node in loopbench.REFERENCE_NODES}}
    with pytest.raises(BenchError, match="too early"):
        loopbench.settled_levels(table, 0.0)


def test_settled_levels_without_reference_node_fail():
    time = np.arange(0.0, loopbench.SETTLE_STOP, 0.1e-9)
    table = {"time": time, **{f"threshold_{name}": 0 * time for name in ("zero", "high", "low")}}
    with pytest.raises(KeyError):
        loopbench.settled_levels(table, 0.0)


def test_threshold_changes_without_threshold_fails():
    time = np.arange(0.0, 10 * loopbench.PERIOD, 0.1e-9)
    with pytest.raises(KeyError):
        loopbench.threshold_changes({"time": time, "threshold_zero": 0 * time}, 0.0, time[-1])


def test_acquiring_without_clock_fails():
    table, clock, start, stop = acquiring_table(0, 0, 0.64, 0.64)
    with pytest.raises(ValueError):
        loopbench.acquiring(table, clock[clock < (start + stop) / 2], start, stop)
    with pytest.raises(ValueError):
        loopbench.acquiring(dict(table, vctrl=table["vctrl"][:10]), clock, start, stop)
