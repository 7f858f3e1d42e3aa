# ============================================================================
# test_logicbench.py    tests of the logic testbench's own code
# ============================================================================

import dataclasses
import json
from types import SimpleNamespace

import numpy as np
import pytest

from hebedge import model
from tb import harness, logicbench, selftest, simulation
from tb.domains import unsafe_crossings
from tb.logicbench import BenchError, cell_counts, load_parameters, tally

STAT = """
=== hebedge_logic ===

        2470 cells
         207   $_DFFE_PN0P_
           3   $_DLATCH_P_
           1   $_DLATCH_N_
           2   $_SR_PP_
          12   $_XOR_
"""


# ----------------------------------------------------------------------------
# Synthesis statistics
# ----------------------------------------------------------------------------

def test_cells_and_latches_counted():
    assert cell_counts(STAT) == (2470, 6)


def test_flops_are_not_latches():
    text = "\n".join(line for line in STAT.splitlines() if "LATCH" not in line and "_SR_" not in line)
    assert cell_counts(text) == (2470, 0)


def test_statistics_without_cell_count_fail():
    with pytest.raises(BenchError):
        cell_counts("=== hebedge_logic ===\n 3 $_DLATCH_P_\n")


# ----------------------------------------------------------------------------
# Tally of failed checks
# ----------------------------------------------------------------------------

def test_failed_checks_add_up():
    records = {"a": {"failed": ["x", "y"]}, "b": {"failed": []}, "c": {"failed": ["z"]}}
    assert tally(records, cases=("a", "b", "c")) == 3


def test_case_without_record_counts_as_failed():
    assert tally({"a": {"failed": []}}, cases=("a", "b")) == 1


def test_selftest_counts_wrong_and_missing_verdicts(monkeypatch, tmp_path):
    # fast is wrong, worst_amplitude and trim_limit left no record
    records = {"trimmed": {"failed": []}, "fast": {"failed": ["wrong"]}, "slow": {"failed": []}}
    monkeypatch.setattr(selftest, "simulate", lambda *args, **kwargs: records)
    parameters = load_parameters()
    assert selftest.errors(parameters, tmp_path) == 3


def test_arm_timing_errors_add_up():
    records = {"a": {"arm_timing_errors": 2}, "b": {"arm_timing_errors": 0}, "c": {"arm_timing_errors": 1}}
    assert logicbench.arm_timing_errors(records, cases=("a", "b", "c")) == 3


def test_arm_timing_errors_without_a_record_stand_for_nothing():
    assert logicbench.arm_timing_errors({"a": {"arm_timing_errors": 0}}, cases=("a", "b")) is None


@pytest.mark.parametrize("record", [{}, {"arm_timing_errors": None}, {"arm_timing_errors": "0"}])
def test_garbled_arm_timing_record_fails(record):
    with pytest.raises(BenchError, match="arm timing"):
        logicbench.arm_timing_errors({"a": record}, cases=("a",))


# ----------------------------------------------------------------------------
# Arm level at the model's releases
# ----------------------------------------------------------------------------

STARTED = 10 * harness.PERIOD_PS


def arm_errors(changes, released_at=1.3e-9, restarted_at=0.0):
    """Arm timing errors of one cycle starting at STARTED whose model released `released_at` after it."""
    bench = harness.Bench(SimpleNamespace(), None)
    bench.arm_changes = list(changes)
    observation = SimpleNamespace(released_at=released_at, restarted_at=restarted_at)
    bench.arm_timing(STARTED, observation)
    return bench.arm_errors, bench.releases


def test_arm_raised_a_period_ahead_of_the_capture_passes():
    since = STARTED - harness.PERIOD_PS
    assert arm_errors([(0, False), (since, True)]) == (0, 1)
    assert arm_errors([(0, False), (since - 1, True), (STARTED + 2000, False)]) == (0, 1)


@pytest.mark.parametrize("changes", [
    [(0, False), (STARTED, True)],                                         # raised at the capture
    [(0, False), (STARTED - harness.PERIOD_PS + 1, True)],
    [(0, False), (1000, True), (STARTED + 500, False)],                     # fell before the release
    [(0, False), (1000, True), (STARTED - 9000, False), (STARTED - 8000, True)],
    [(0, False)],
    [],
])
def test_late_or_missing_arm_is_counted(changes):
    assert arm_errors(changes) == (1, 1)


def test_arm_is_held_against_the_captured_rise_not_the_cycle():
    # a release in the cycle after its restart's REF0 rise judges the arm from two rises back
    changes = [(0, False), (STARTED - 2 * harness.PERIOD_PS, True)]
    assert arm_errors(changes, released_at=1.3e-9, restarted_at=-50e-9) == (0, 1)
    changes = [(0, False), (STARTED - harness.PERIOD_PS, True)]
    assert arm_errors(changes, released_at=1.3e-9, restarted_at=-50e-9) == (1, 1)


def test_cycle_without_release_is_not_counted():
    assert arm_errors([(0, False)], released_at=None, restarted_at=None) == (0, 0)


# ----------------------------------------------------------------------------
# PFD at each restart
# ----------------------------------------------------------------------------

ORIGIN = 1.0e-6
RELEASE = ORIGIN + 2.4e-9


def restart_errors(closed=True, running=True, restarted_at=ORIGIN, released_at=RELEASE, release_instant=RELEASE,
                   observed=2.4e-9, observed_restart=0.0):
    """(restarts, errors, syncs to a stopped divider) of one sync taken at ORIGIN, with the model's loop and
    observation as given."""
    loop = SimpleNamespace(restarted_at=restarted_at, released_at=released_at, release_instant=release_instant)
    bench = harness.Bench(SimpleNamespace(), SimpleNamespace(loop=loop))
    observation = SimpleNamespace(released_at=observed, restarted_at=observed_restart)
    bench.restart_check("restart", ORIGIN, closed, running, observation)
    return bench.restarts, bench.restart_errors, bench.stopped_syncs


def test_closed_restart_released_by_the_divider_passes():
    assert restart_errors() == (["restart"], [], 0)


def test_sync_to_a_stopped_divider_is_counted_apart():
    old = ORIGIN - 50e-9
    assert restart_errors(running=False, restarted_at=old, observed=None, observed_restart=None) == ([], [], 1)


@pytest.mark.parametrize("arguments, error", [
    (dict(closed=False), "PFD open at the capture"),
    (dict(restarted_at=ORIGIN - 50e-9), "no restart taken"),
    (dict(observed=None, observed_restart=None, released_at=ORIGIN - 48e-9), "not released"),
    (dict(observed_restart=-50e-9), "not released"),
    (dict(released_at=RELEASE - 1e-9, observed=1.4e-9), "away from the divider's release"),
    (dict(released_at=RELEASE + 1e-12, observed=2.401e-9), "away from the divider's release"),
])
def test_open_unreleased_or_misplaced_restart_is_counted(arguments, error):
    restarts, errors, stopped = restart_errors(**arguments)
    assert restarts == ["restart"] and len(errors) == 1 and error in errors[0] and stopped == 0


# ----------------------------------------------------------------------------
# Clock-domain crossings of a netlist
# ----------------------------------------------------------------------------

PORTS = {"fast": 2, "slow": 3, "rst_n": 4, "enable": 5}


def flop(q, clock, d, reset=None, kind="$_DFF_P_"):
    pins = {"C": [clock], "D": [d], "Q": [q]}
    if reset is not None:
        pins["R"] = [reset]
        kind = "$_DFF_PN0_"
    return {"type": kind, "port_directions": {pin: "output" if pin == "Q" else "input" for pin in pins},
            "connections": pins}


def gate(kind, inputs, output):
    pins = dict(zip("AB", ([bit] for bit in inputs)), Y=[output])
    return {"type": kind, "port_directions": {pin: "output" if pin == "Y" else "input" for pin in pins},
            "connections": pins}


def design(cells, names):
    """A flat yosys JSON module with four inputs, the cells given and named nets."""
    ports = {name: {"direction": "input", "bits": [bit]} for name, bit in PORTS.items()}
    netnames = {name: {"hide_name": 0, "bits": [bit]} for name, bit in {**PORTS, **names}.items()}
    return {"modules": {"top": {"ports": ports, "cells": dict(enumerate(cells)), "netnames": netnames}}}


def test_reset_from_an_input_is_unsafe():
    cells = [flop(10, PORTS["slow"], PORTS["enable"], reset=PORTS["rst_n"])]
    found = unsafe_crossings(design(cells, {"count": 10}), "top")
    assert len(found) == 1 and "count (slow): asynchronous reset released by rst_n" in found[0]


def test_reset_through_a_synchroniser_is_safe():
    cells = [flop(11, PORTS["slow"], "1", reset=PORTS["rst_n"]),
             flop(12, PORTS["slow"], 11, reset=PORTS["rst_n"]),
             flop(10, PORTS["slow"], PORTS["enable"], reset=12)]
    assert unsafe_crossings(design(cells, {"count": 10, "stage": 11, "slow_rst_n": 12}), "top") == []


def test_logic_ahead_of_a_synchroniser_is_unsafe():
    cells = [flop(10, PORTS["fast"], PORTS["enable"]),
             flop(11, PORTS["fast"], PORTS["rst_n"]),
             gate("$_AND_", (10, 11), 12),
             flop(13, PORTS["slow"], 12)]
    found = unsafe_crossings(design(cells, {"done": 10, "pass": 11, "stage": 13}), "top")
    assert found == ["stage (slow): data from done, pass crosses through logic (1 bit)"]


def test_register_to_synchroniser_is_safe():
    cells = [flop(10, PORTS["fast"], PORTS["enable"]), flop(13, PORTS["slow"], 10)]
    assert unsafe_crossings(design(cells, {"done": 10, "stage": 13}), "top") == []


def test_only_the_documented_clear_is_allowed():
    cells = [flop(10, PORTS["fast"], PORTS["enable"]),
             flop(11, PORTS["slow"], "1", reset=10),
             flop(12, PORTS["slow"], "1", reset=10)]
    found = unsafe_crossings(design(cells, {"csn": 10, "u_registers.frame": 11, "other": 12}), "top")
    assert found == ["other (slow): asynchronous reset released by csn, not synchronised (1 bit)"]


# ----------------------------------------------------------------------------
# Calibration replay
# ----------------------------------------------------------------------------

class Level:
    def __init__(self, value):
        self.value = value

    def __int__(self):
        return self.value

    def to_signed(self):
        return self.value


def signal(value=0):
    return SimpleNamespace(value=Level(value))


class Pins:
    """Just the signals that the replay reads, set by hand."""

    def __init__(self):
        self.core_rst_n = signal(1)
        channels = {name: SimpleNamespace(imbalance=signal()) for name in ("u_zero", "u_high", "u_low")}
        self.u_calibration = SimpleNamespace(load=signal(), window_end=signal(), **channels)
        self.set(codes=(64, 64, 64))

    def set(self, codes=None, window_end=0, imbalance=(0, 0, 0), load=0):
        if codes is not None:
            for name, code in zip(("trim_zero", "trim_high", "trim_low"), codes):
                setattr(self, name, signal(code))
        self.u_calibration.window_end = signal(window_end)
        self.u_calibration.load = signal(load)
        for name, value in zip(("u_zero", "u_high", "u_low"), imbalance):
            getattr(self.u_calibration, name).imbalance = signal(value)


def test_replay_follows_the_rule():
    pins = Pins()
    replay = harness.Replay(pins)
    pins.set(window_end=1, imbalance=(40, -40, 0))
    replay.sample()
    pins.set(codes=(63, 65, 64))
    replay.sample()
    assert replay.windows == 1 and not replay.mismatches


def test_replay_catches_a_wrong_step():
    pins = Pins()
    replay = harness.Replay(pins)
    pins.set(window_end=1, imbalance=(40, -40, 0))
    replay.sample()
    pins.set(codes=(65, 63, 64))
    replay.sample()
    assert replay.mismatches == [(1, (65, 63, 64), (63, 65, 64))]


def test_replay_starts_a_second_pass():
    pins = Pins()
    replay = harness.Replay(pins)
    for codes, imbalance in (((64, 64, 64), (30, 0, 0)), ((63, 64, 64), (-10, 0, 0))):
        pins.set(codes=codes, window_end=1, imbalance=imbalance)
        replay.sample()
    assert replay.passes == 1 and not replay.calibrated
    pins.set(codes=(63, 64, 64), window_end=1, imbalance=(0, 0, 0))
    replay.sample()
    assert replay.passes == 2 and replay.calibrated and not replay.mismatches


def dither(pins, replay, passes, code=64):
    """Passes of the zero trim moving between 63 and 64, each ending on the code it stepped to; the last code."""
    for _ in range(passes):
        sign = 1 if code == 64 else -1
        pins.set(codes=(code, 64, 64), window_end=1, imbalance=(30 * sign, 0, 0))
        replay.sample()
        code -= sign
        pins.set(codes=(code, 64, 64), window_end=1, imbalance=(-10 * sign, 0, 0))
        replay.sample()
    return code


def test_replay_ends_a_dither_at_the_pass_limit():
    pins = Pins()
    replay = harness.Replay(pins)
    code = dither(pins, replay, model.PASS_LIMIT - 1)
    assert replay.passes == model.PASS_LIMIT - 1 and not replay.calibrated and not replay.mismatches
    code = dither(pins, replay, 1, code)
    assert replay.passes == model.PASS_LIMIT and replay.calibrated and not replay.mismatches

    # No code moves after the limit, so an RTL that steps on is caught
    pins.set(codes=(code, 64, 64), window_end=1, imbalance=(-30, 0, 0))
    replay.sample()
    pins.set(codes=(code + 1, 64, 64))
    replay.sample()
    assert replay.mismatches == [(2 * model.PASS_LIMIT + 1, (code + 1, 64, 64), (code, 64, 64))]


def test_replay_restarts_at_a_load():
    pins = Pins()
    replay = harness.Replay(pins)
    pins.set(window_end=1, imbalance=(40, 0, 0))
    replay.sample()
    pins.set(codes=(20, 64, 64), load=1)
    replay.sample()
    assert not replay.mismatches and replay.state is None


# ----------------------------------------------------------------------------
# Latest release and +A/2 balance of the cases
# ----------------------------------------------------------------------------

def test_latest_release_takes_the_later_point_either_way():
    from tb import cases

    settings = load_parameters()
    frequency = model.target_hz(settings, 1)
    other = ((0.2, 0.0, 1.0e-9), (0.7, 0.0, 1.0e-9))
    early_late = dataclasses.replace(settings, restart_sweep=(other, ((0.1, 0.0, 2.0e-9), (0.6, 0.0, 1.0e-9))))
    late_early = dataclasses.replace(settings, restart_sweep=(other, ((0.1, 0.0, 1.0e-9), (0.6, 0.0, 2.0e-9))))

    # 0.99 takes the point at 0.1 across the wrap, 0.75 the point at 0.6
    delay, fraction = cases.latest_release(early_late, 1)
    assert fraction == 0.99 and delay == pytest.approx(0.99 / frequency + 2.0e-9, abs=1e-15)
    delay, fraction = cases.latest_release(late_early, 1)
    assert fraction == 0.75 and delay == pytest.approx(0.75 / frequency + 2.0e-9, abs=1e-15)


def test_latest_release_without_a_sweep_is_a_vco_cycle_after_the_latest_capture():
    from tb import cases

    settings = dataclasses.replace(load_parameters(), restart_sweep=None)
    frequency = model.target_hz(settings, 0)
    delay, fraction = cases.latest_release(settings, 0)
    assert fraction == 0.99
    assert delay == pytest.approx(1.99 / frequency + settings.divider_delay_s, abs=1e-15)


def test_balance_offsets_of_neighbouring_codes_are_a_trim_step_apart():
    from tb import cases

    settings = load_parameters()
    band, _, _ = model.band_search(settings, 1)
    vctrl = model.lock_voltage(settings, 1, band)
    balanced, _ = model.calibrate(settings, 1, 0.8, (0.0, 0.0, 0.0), band, vctrl)
    step = settings.trim_step_v[1]
    offsets = []
    for code in (balanced[1], balanced[1] + 1):
        trims = (balanced[0], code, balanced[2])
        offset = cases.balance_offset(settings, 1, band, vctrl, trims)
        assert abs(cases.high_imbalance(settings, 1, band, vctrl, trims, offset)) < 0.02
        assert (cases.high_imbalance(settings, 1, band, vctrl, trims, offset - step / 2) < -0.2
                < 0.2 < cases.high_imbalance(settings, 1, band, vctrl, trims, offset + step / 2))
        offsets.append(offset)
    assert offsets[0] - offsets[1] == pytest.approx(step, rel=0.1)


def test_balance_beyond_three_steps_fails():
    from tb import cases

    settings = load_parameters()
    band, _, _ = model.band_search(settings, 1)
    vctrl = model.lock_voltage(settings, 1, band)
    balanced, _ = model.calibrate(settings, 1, 0.8, (0.0, 0.0, 0.0), band, vctrl)
    with pytest.raises(model.ModelError, match="no \\+A/2 balance"):
        cases.balance_offset(settings, 1, band, vctrl, (balanced[0], balanced[1] + 10, balanced[2]))


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_parameters_of_the_bench_load():
    parameters = load_parameters()
    assert parameters.corner == "tt"
    assert parameters.reference_hz == 20e6
    volts, hertz = parameters.bands[(1, 5)]
    assert isinstance(volts, np.ndarray) and len(volts) == len(hertz)
    assert isinstance(parameters.taps_v, tuple) and len(parameters.taps_v) == 4


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"parameters": {"corner": "tt",')
    with pytest.raises(ValueError):
        load_parameters(path)


def test_parameters_missing_a_field_fail(tmp_path):
    data = json.loads(logicbench.PARAMETERS.read_text())
    del data["parameters"]["r1_ohm"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        load_parameters(path)


# ----------------------------------------------------------------------------
# Runs that cannot happen
# ----------------------------------------------------------------------------

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(simulation.shutil, "which", lambda name: None)
    with pytest.raises(simulation.SimulationError):
        simulation.simulate(tmp_path, "tb.cases", load_parameters())


def test_bench_exits_non_zero_without_synthesis(monkeypatch, tmp_path):
    def broken(folder):
        raise BenchError("yosys did not run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "synthesise", broken)
    assert logicbench.main() == 1


# ----------------------------------------------------------------------------
# Reset test on the RTL
# ----------------------------------------------------------------------------

def test_reset_leaves_no_unknown_output(tmp_path):
    records = simulation.simulate(tmp_path, "tb.cases", load_parameters(), cases=["reset_test"])
    assert records["reset"]["reset_unknowns"] == 0


# ----------------------------------------------------------------------------
# Band search outcomes
# ----------------------------------------------------------------------------

def test_search_outcomes_take_both_counts_of_a_window():
    """Band 6 of mode 1 counts 263.84 in the typical set, either side of the 264 tap threshold."""
    from tb import logicbench

    settings = logicbench.load_parameters()
    assert model.search_outcomes(settings, 1) == {(6, 0), (6, 1)}
    assert model.search_outcomes(settings, 0) == {(3, 2)}
    band, tap, _ = model.band_search(settings, 1)
    assert (band, tap) in model.search_outcomes(settings, 1)
