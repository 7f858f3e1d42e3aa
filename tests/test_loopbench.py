# ============================================================================
# test_loopbench.py    trim choice and control codes of the loop bench
# ============================================================================

import pytest

from hebedge.loopbench import BenchError, bits, mend_code, trim_code


def test_bits_are_msb_first():
    assert bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert bits(5, 3) == [1, 0, 1]
    assert bits(1, 2) == [0, 1]


@pytest.mark.parametrize("code", [-1, 128])
def test_bits_out_of_range(code):
    with pytest.raises(BenchError):
        bits(code)


def test_trim_code_falling_width():
    # 40 ps of width a code, balanced at code 70
    width = lambda code: -40e-12 * (code - 70)
    code, slope = trim_code(width(48), width(80), 48, 80)
    assert code == 70
    assert slope == pytest.approx(-40e-12)


def test_trim_code_rising_width():
    # the other sign of slope, balanced at code 30
    width = lambda code: 46e-12 * (code - 30)
    code, slope = trim_code(width(48), width(80), 48, 80)
    assert code == 30
    assert slope == pytest.approx(46e-12)


def test_trim_code_rounds_to_nearest():
    width = lambda code: -40e-12 * (code - 63.6)
    assert trim_code(width(48), width(80), 48, 80)[0] == 64


def test_trim_code_flat_width_fails():
    with pytest.raises(BenchError):
        trim_code(10e-12, 10e-12, 48, 80)


def test_trim_code_out_of_range_fails():
    width = lambda code: -40e-12 * (code - 140)
    with pytest.raises(BenchError):
        trim_code(width(48), width(80), 48, 80)


def test_trim_code_garbled_fails():
    with pytest.raises(BenchError):
        trim_code(float("nan"), 10e-12, 48, 80)


def test_mend_code_moves_against_the_width():
    # at code 60 the width is 84 ps long, with -42 ps a code: two codes up
    assert mend_code(60, 84e-12, -42e-12) == 62
    # the same error with the other slope sign moves down
    assert mend_code(60, 84e-12, 42e-12) == 58


def test_mend_code_keeps_a_balanced_code():
    assert mend_code(71, 5e-12, -42e-12) == 71


@pytest.mark.parametrize("width, slope", [(float("nan"), -42e-12), (10e-12, 0.0), (10e-12, float("inf"))])
def test_mend_code_garbled_fails(width, slope):
    with pytest.raises(BenchError):
        mend_code(64, width, slope)


def test_mend_code_out_of_range_fails():
    with pytest.raises(BenchError):
        mend_code(126, 200e-12, -42e-12)
