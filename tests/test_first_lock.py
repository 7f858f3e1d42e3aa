# ============================================================================
# test_first_lock.py    first lock from the reset codes
# ============================================================================

import dataclasses
import math

import pytest

from hebedge import cases, model
from tb.logicbench import load_parameters

NS   = 1e-9
SPAN = 3e-6


def rows(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical():
    return load_parameters()


def edge_one(p):
    """REFM edge 1 after REF0 at 0.96 Vpp, reset codes and -3 sigma on the +A/2 comparator, worked by hand."""
    omega = 2 * math.pi * p.reference_hz
    zero = (p.threshold_error_v[0]) / p.coupling_gain
    high = (p.shift_v + p.threshold_error_v[1] - 3 * p.comparator_sigma_v) / p.coupling_gain
    return ((math.asin(high / 0.48) + p.delay_rise_s[1] * omega)
            - (math.asin(zero / 0.48) + p.delay_rise_s[0] * omega)) / omega


def around_edge_one(p, moves):
    """Two points of each mode's measured sweep, a late and a middle capture, each with its release
    moved to land moves[mode][n] after REFM edge 1 (the capture taken at the mode's target frequency)."""
    edge = edge_one(p)
    sweep = []
    for mode in (0, 1):
        frequency = model.target_hz(p, mode)
        points = [p.restart_sweep[mode][n] for n in (1, 5)]
        sweep.append(tuple((fraction, edge0, edge + move - fraction / frequency)
                           for (fraction, edge0, _), move in zip(points, moves[mode])))
    return dataclasses.replace(p, restart_sweep=tuple(sweep))


EARLY = (-1.0 * NS, -1.2 * NS)


# ----------------------------------------------------------------------------
# REFM edge 1 of a first lock
# ----------------------------------------------------------------------------

def test_edge_one_of_the_typical_set(typical):
    offsets = model.edge_offsets(typical, model.FIRST_LOCK_VPP, (64, 64, 64), model.first_lock_offsets(typical))
    assert offsets[1] - offsets[0] == pytest.approx(edge_one(typical), abs=1e-12)
    assert 3.3 * NS < offsets[1] - offsets[0] < 3.5 * NS


def test_offset_moves_edge_one_early(typical):
    offsets = model.first_lock_offsets(typical)
    assert offsets == pytest.approx((0.0, -3 * typical.comparator_sigma_v, 0.0))
    moved = model.edge_offsets(typical, 0.96, (64, 64, 64), offsets)
    still = model.edge_offsets(typical, 0.96, (64, 64, 64), (0.0, 0.0, 0.0))
    level = (typical.shift_v + typical.threshold_error_v[1]) / typical.coupling_gain
    slope = typical.coupling_gain * 2 * math.pi * typical.reference_hz * math.sqrt(0.48 ** 2 - level ** 2)
    assert still[1] - moved[1] == pytest.approx(3 * typical.comparator_sigma_v / slope, rel=0.05)
    assert moved[2] - still[2] == pytest.approx(still[1] - moved[1], rel=1e-6)
    assert moved[0] == still[0] and moved[3:] == still[3:]


# ----------------------------------------------------------------------------
# Pairs and slips
# ----------------------------------------------------------------------------

GAP = 50 * NS / 12


@pytest.mark.parametrize("pairs, slipped", [
    ([(0.0, 0, 0.03 * NS, 0), (3.39 * NS, 1, 4.2 * NS, 1)], False),
    ([(21.67 * NS, 2, 4.34 * NS, 1)], True),
    ([(25.0 * NS, 3, 24.2 * NS, 2)], True),
    ([(0.0, 0, 0.03 * NS, 0), (21.67 * NS, 2, 4.34 * NS, 1)], True),
    ([(3.39 * NS, 1, 3.39 * NS + GAP * 1.01, 1)], True),
    ([(3.39 * NS, 1, 3.39 * NS - GAP * 0.99, 1)], False),
])
def test_pairing_slipped(pairs, slipped):
    assert model.pairing_slipped(pairs, GAP) is slipped
    assert model.pairing_slipped(list(reversed(pairs)), GAP) is slipped


def test_late_release_pairs_div_edge_one_with_refm_edge_two(typical):
    p = around_edge_one(typical, {0: (0.1 * NS, -1.0 * NS), 1: EARLY})
    fraction = p.restart_sweep[0][0][0]
    loop = model.released_loop(p, 0, 0.0, fraction, (64, 64, 64), model.FIRST_LOCK_VPP, model.first_lock_offsets(p))
    loop.pair_log = []
    loop.cycle()
    up_at, up_edge, dn_at, dn_edge = loop.pair_log[0]
    assert (up_edge, dn_edge) == (2, 1)
    assert up_at - dn_at == pytest.approx(16.7 * NS, abs=1.5 * NS)


def test_pair_log_leaves_the_loop_as_it_was(typical):
    runs = []
    for log in (None, []):
        loop = model.released_loop(typical, 1, 0.03, 0.5, (64, 64, 64), 0.96, model.first_lock_offsets(typical))
        loop.pair_log = log
        loop.cycles_for(20)
        runs.append((loop.t, loop.vbar, loop.u, loop.cycles))
    assert runs[0] == runs[1]


# ----------------------------------------------------------------------------
# Slips and lock time
# ----------------------------------------------------------------------------

def test_release_well_before_edge_one_keeps_the_pattern(typical):
    p = around_edge_one(typical, {0: EARLY, 1: EARLY})
    for mode in (1, 0):
        detail = []
        slips, slowest = model.first_lock(p, mode, (0.03,), span=SPAN, detail=detail)
        assert slips == 0
        assert 0.2e-6 < slowest < 2e-6
        assert [row[1] for row in detail] == [point[0] for point in p.restart_sweep[mode]]


@pytest.mark.parametrize("mode", [1, 0])
def test_release_on_either_side_of_edge_one(typical, mode):
    # 0.1 ns either side, inside the 0.23 ns that a wrong sign of the offset would move edge 1
    early = around_edge_one(typical, {0: (-0.1 * NS, -0.1 * NS), 1: (-0.1 * NS, -0.1 * NS)})
    late = around_edge_one(typical, {0: (0.1 * NS, -1.0 * NS), 1: (0.1 * NS, -1.0 * NS)})
    assert model.first_lock(early, mode, (0.0,), span=SPAN)[0] == 0
    slips, slowest = model.first_lock(late, mode, (0.0,), span=SPAN)
    assert slips == 1 and slowest == math.inf


@pytest.mark.parametrize("order", [1, -1])
def test_slips_and_the_slowest_in_both_orders(typical, order):
    # the late point first, then last in the sweep
    p = around_edge_one(typical, {0: EARLY, 1: (0.3 * NS, -1.0 * NS)[::order]})
    detail = []
    slips, slowest = model.first_lock(p, 1, (0.03, -0.02)[::order], span=SPAN, detail=detail)
    assert slips == 2 and slowest == math.inf
    assert sum(row[2] for row in detail) == 2
    kept = [row[3] for row in detail if not row[2]]
    assert len(kept) == 2 and kept[0] != kept[1] and all(0.2e-6 < t < 2e-6 for t in kept)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_time_is_the_slowest_of_unequal_runs(typical, order):
    p = around_edge_one(typical, {0: EARLY, 1: EARLY})
    detail = []
    _, slowest = model.first_lock(p, 1, (0.03, -0.03)[::order], span=SPAN, detail=detail)
    times = [row[3] for row in detail]
    assert len(set(times)) > 1 and slowest == max(times)


def test_static_errors_lock_only_against_their_settled_value(typical):
    def run(static):
        loop = model.released_loop(typical, 1, 0.03, 0.5, (64, 64, 64), 0.96, model.first_lock_offsets(typical))
        return model.settle_time(loop, SPAN, static=static)
    assert run(False) == math.inf
    assert 0.2e-6 < run(True) < 2e-6


# ----------------------------------------------------------------------------
# Rows of the model bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worst_mode", [1, 0])
def test_rows_take_the_worse_mode(monkeypatch, capsys, typical, worst_mode):
    def first_lock(parameters, mode, release_errors):
        assert release_errors == (0.03, -0.03)
        return (3, math.inf) if mode == worst_mode else (0, 0.8e-6)
    monkeypatch.setattr(model, "first_lock", first_lock)
    cases.first_lock_rows(typical, {1: -0.03, 0: 0.03})
    found = rows(capsys.readouterr().out)
    assert found["first_lock_slips"] == [3] and found["first_lock_time_us"] == [1e3]
    assert found[f"first_lock_slips_m{worst_mode}"] == [3]
    assert found[f"first_lock_slips_m{1 - worst_mode}"] == [0]
    assert found[f"first_lock_time_m{1 - worst_mode}_us"] == [pytest.approx(0.8)]


@pytest.mark.parametrize("slow_mode", [1, 0])
def test_rows_take_the_slower_lock(monkeypatch, capsys, typical, slow_mode):
    monkeypatch.setattr(model, "first_lock", lambda p, mode, errors: (0, 1.9e-6 if mode == slow_mode else 0.7e-6))
    cases.first_lock_rows(typical, {1: 0.03, 0: 0.03})
    found = rows(capsys.readouterr().out)
    assert found["first_lock_slips"] == [0] and found["first_lock_time_us"] == [pytest.approx(1.9)]


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_no_restart_sweep_fails(typical):
    with pytest.raises(model.ModelError, match="restart sweep"):
        model.first_lock(dataclasses.replace(typical, restart_sweep=None), 1, (0.03,))
    with pytest.raises(model.ModelError, match="restart sweep"):
        cases.first_lock_rows(cases.first_cut("tt"), {1: 0.03, 0: 0.03})


@pytest.mark.parametrize("mode, errors, match", [
    (2, (0.03,), "mode"),
    (1, (), "release errors"),
    (1, None, "release errors"),
    (1, "0.03", "release errors"),
    (1, (math.nan,), "finite"),
    (1, ("fast",), "not a number"),
])
def test_garbled_first_lock_input_fails(typical, mode, errors, match):
    with pytest.raises(model.ModelError, match=match):
        model.first_lock(typical, mode, errors)


def test_missing_mode_of_the_rows_fails(typical):
    with pytest.raises(KeyError):
        cases.first_lock_rows(typical, {1: 0.03})


def test_garbled_sigma_fails(typical):
    p = dataclasses.replace(typical)
    p.comparator_sigma_v = math.nan
    with pytest.raises(model.ModelError, match="comparator_sigma_v"):
        model.first_lock_offsets(p)
