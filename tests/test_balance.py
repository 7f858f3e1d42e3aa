# ============================================================================
# test_balance.py    edge balance codes and trim spare
# ============================================================================

import math

import pytest

from hebedge import balance, blocks
from hebedge.decks import BenchError

PERIOD = blocks.PERIOD
THIRD  = PERIOD / 3


def ideal_times(high_skew=0.0, low_skew=0.0):
    """Edges at 0, 30, 150, 180, 210 and 330 degrees, with the +A/2 fall and the -A/2 rise moved."""
    times = [PERIOD * degrees / 360 for degrees in (0, 30, 150, 180, 210, 330)]
    times[2] += high_skew
    times[5] += low_skew
    return times


# ----------------------------------------------------------------------------
# Gap error
# ----------------------------------------------------------------------------

def test_gap_error_zero_at_ideal_edges():
    assert balance.gap_error(ideal_times(), "high") == pytest.approx(0, abs=1e-18)
    assert balance.gap_error(ideal_times(), "low") == pytest.approx(0, abs=1e-18)


def test_gap_error_takes_the_right_pair_and_sign():
    times = ideal_times(high_skew=30e-12, low_skew=-12e-12)
    assert balance.gap_error(times, "high") == pytest.approx(30e-12, abs=1e-16)
    assert balance.gap_error(times, "low") == pytest.approx(-12e-12, abs=1e-16)


def test_gap_error_folds_a_pair_across_the_cycle_end():
    times = ideal_times()
    times[4] += PERIOD
    times[5] -= PERIOD
    assert balance.gap_error(times, "low") == pytest.approx(0, abs=1e-16)


@pytest.mark.parametrize("times", [ideal_times()[:5], [*ideal_times()[:5], math.nan]])
def test_gap_error_refuses_missing_edges(times):
    with pytest.raises(BenchError):
        balance.gap_error(times, "high")


def test_gap_error_refuses_the_zero_comparator():
    with pytest.raises(BenchError):
        balance.gap_error(ideal_times(), "zero")


# ----------------------------------------------------------------------------
# Balancing code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_balance_code_known_answer_high(order):
    """Error 40 ps at code 60 falling 20 ps a code: zero at code 62, in either trial order."""
    trials = [(60, 40e-12), (68, -120e-12)][::order]
    code, slope = balance.balance_code(trials, "high")
    assert code == pytest.approx(62.0, abs=1e-9)
    assert slope == pytest.approx(-20e-12, rel=1e-9)


def test_balance_code_known_answer_low():
    code, slope = balance.balance_code([(70, -30e-12), (78, 90e-12)], "low")
    assert code == pytest.approx(72.0, abs=1e-9)
    assert slope == pytest.approx(15e-12, rel=1e-9)


@pytest.mark.parametrize("name, trials", [
    ("high", [(60, -40e-12), (68, 120e-12)]),    # gap grows with the code: the -A/2 law
    ("low", [(70, 30e-12), (78, -90e-12)]),
    ("high", [(60, 10e-12), (68, 10e-12)]),
])
def test_balance_code_refuses_the_wrong_direction(name, trials):
    with pytest.raises(BenchError):
        balance.balance_code(trials, name)


@pytest.mark.parametrize("trials", [[(60, 1e-12)], [(60, 1e-12), (60, 2e-12)], []])
def test_balance_code_refuses_bad_trials(trials):
    with pytest.raises(BenchError):
        balance.balance_code(trials, "high")


# ----------------------------------------------------------------------------
# Trim spare
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("needs", [(30.0, 90.0), (90.0, 30.0)])
def test_trim_spare_takes_both_ends_in_either_order(needs):
    """1 mV a code and 10 mV of offset: 30 codes leave 20 mV below and 37 codes 27 mV above."""
    low, high = balance.trim_spare(needs, 1e-3)
    assert low == pytest.approx(20e-3, abs=1e-12)
    assert high == pytest.approx(27e-3, abs=1e-12)


def test_trim_spare_past_an_end_is_negative():
    low, high = balance.trim_spare((5.0, 125.0), 1e-3)
    assert low == pytest.approx(-5e-3, abs=1e-12)
    assert high == pytest.approx(-8e-3, abs=1e-12)


@pytest.mark.parametrize("needs, step", [((), 1e-3), ((math.nan, 60.0), 1e-3), ((60.0,), 0.0), ((60.0,), -1e-3)])
def test_trim_spare_refuses_bad_input(needs, step):
    with pytest.raises(BenchError):
        balance.trim_spare(needs, step)
