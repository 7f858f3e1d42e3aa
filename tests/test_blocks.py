# ============================================================================
# test_blocks.py    parsing and arithmetic of the block measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from hebedge import blocks
from hebedge.decks import BenchError

CASES = Path(__file__).resolve().parent / "cases"
OMEGA = 2 * math.pi * blocks.REFERENCE_HZ


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_values_known():
    text = "x = 1.5e-3\nnoise line\n  y = -2\nz = 3.0e+00\n"
    assert blocks.read_values(text, ["x", "y"]) == {"x": 1.5e-3, "y": -2.0}


def test_values_in_either_order():
    text = "b = 2\na = 1\n"
    assert blocks.read_values(text, ["a", "b"]) == blocks.read_values("a = 1\nb = 2\n", ["b", "a"])


@pytest.mark.parametrize("text", [
    "a = 1\n",                  # b missing
    "a = 1\nb = 2\nb = 3\n",    # b twice
    "a = 1\nb = 2.0.1\n",       # garbled
    "a = 1\nb = nan\n",         # not finite
    "a = 1\nb = inf\n",
    "a = 1\nb = \n",
])
def test_values_refused(text):
    with pytest.raises(BenchError):
        blocks.read_values(text, ["a", "b"])


def path_values(text):
    return blocks.read_values(text, blocks.path_names(1))


def test_path_log_known():
    values = path_values((CASES / "blocks_path.log").read_text())
    inputs = dict.fromkeys(blocks.COMPARATORS, "sig")
    path = blocks.parse_path(values, inputs, ["sig"])
    assert path["taps_v"] == pytest.approx((0.6509872, 0.8036210, 0.9482219, 1.100923))
    assert path["icp_up_a"] == pytest.approx((25.12e-6, 25.0e-6, 24.10e-6))
    assert path["icp_dn_a"] == pytest.approx((24.31e-6, 24.98e-6, 25.30e-6))
    assert path["r1_ohm"] == pytest.approx(5.7e3, rel=1e-4)
    assert path["c1_f"] == pytest.approx(55e-12, rel=1e-4)
    assert path["c2_f"] == pytest.approx(1.5e-12, rel=1e-3)
    assert path["inputs"]["high"]["gain"] == pytest.approx(0.9801022)
    steps = [path["inputs"][name]["step"] for name in blocks.COMPARATORS]
    assert steps == pytest.approx([1.0e-3, 1.015e-3, 0.940e-3], rel=1e-6)


def test_path_log_missing_line():
    text = (CASES / "blocks_path.log").read_text().replace("tap2_v = 9.482219e-01\n", "")
    with pytest.raises(BenchError):
        path_values(text)


def test_path_log_sweep_count():
    text = (CASES / "blocks_path.log").read_text().replace("pump_points = 3", "pump_points = 6")
    with pytest.raises(BenchError):
        blocks.parse_path(path_values(text), dict.fromkeys(blocks.COMPARATORS, "sig"), ["sig"])


def test_path_log_pump_sign():
    text = (CASES / "blocks_path.log").read_text().replace("icp_dn1 = 2.498000e-05", "icp_dn1 = -2.498000e-05")
    with pytest.raises(BenchError):
        blocks.parse_path(path_values(text), dict.fromkeys(blocks.COMPARATORS, "sig"), ["sig"])


def test_path_log_sweep_points():
    text = (CASES / "blocks_path.log").read_text().replace("icp_v2 = 1.100000e+00", "icp_v2 = 1.200000e+00")
    with pytest.raises(BenchError):
        blocks.parse_path(path_values(text), dict.fromkeys(blocks.COMPARATORS, "sig"), ["sig"])


def test_path_log_taps_out_of_order():
    text = (CASES / "blocks_path.log").read_text()
    text = text.replace("tap1_v = 8.036210e-01", "tap1_v = X").replace("tap2_v = 9.482219e-01", "tap1_v = 9.482219e-01")
    text = text.replace("tap1_v = X", "tap2_v = 8.036210e-01")
    with pytest.raises(BenchError):
        blocks.parse_path(path_values(text), dict.fromkeys(blocks.COMPARATORS, "sig"), ["sig"])


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

def filter_point(r1, c1, c2, frequency):
    omega = 2 * math.pi * frequency
    zero = 1 / (1 + 1j * omega * r1 * c1)
    return 1j * omega * c2 + 1j * omega * c1 * zero, zero


@pytest.mark.parametrize("r1, c1, c2", [(5.7e3, 55e-12, 1.5e-12), (8e3, 2e-12, 40e-12)])
def test_loop_filter_known(r1, c1, c2):
    admittance, zero = filter_point(r1, c1, c2, 500e3)
    assert blocks.loop_filter(500e3, admittance, zero) == pytest.approx((r1, c1, c2), rel=1e-9)


def test_loop_filter_without_phase():
    with pytest.raises(BenchError):
        blocks.loop_filter(500e3, 1j * 1e-4, 1.0)


def test_loop_filter_wrong_sign():
    admittance, zero = filter_point(5.7e3, 55e-12, 1.5e-12, 500e3)
    with pytest.raises(BenchError):
        blocks.loop_filter(500e3, -admittance, zero)


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def curves(middles):
    scale = np.array([0.8, 0.9, 1.0, 1.1, 1.2])
    return {band: middle * scale for band, middle in middles.items()}


def test_curve_must_rise():
    with pytest.raises(BenchError):
        blocks.check_curve(3, np.array([700e6, 750e6, 740e6, 800e6, 850e6]))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_curve_must_be_finite(bad):
    blocks.check_curve(3, np.array([700e6, 750e6, 780e6, 800e6, 850e6]))
    with pytest.raises(BenchError):
        blocks.check_curve(3, np.array([700e6, 750e6, bad, 800e6, 850e6]))


# ----------------------------------------------------------------------------
# Comparator edges
# ----------------------------------------------------------------------------

def comparator_edges(level, delay_rise, delay_fall, amplitude):
    up, down = blocks.crossing_phases(level, amplitude)
    return up / OMEGA + delay_rise, down / OMEGA + delay_fall


@pytest.mark.parametrize("level", [0.0004, -0.0031, 0.2052, -0.1987])
def test_decision_level_known(level):
    swings = (0.32 * 0.98, 0.48 * 0.98)
    first = comparator_edges(level, 210e-12, 330e-12, swings[0])
    second = comparator_edges(level, 210e-12, 330e-12, swings[1])
    found = blocks.decision_level((first[0], second[0]), (first[1], second[1]), swings)
    assert found == pytest.approx((level, 210e-12, 330e-12), abs=1e-12)


def test_decision_level_swapped_amplitudes():
    swings = (0.48, 0.32)
    with pytest.raises(BenchError):
        blocks.decision_level((0.0, 0.0), (25e-9, 25e-9), swings)


def test_decision_level_unreachable():
    # a spread no level between the two amplitudes can make
    with pytest.raises(BenchError):
        blocks.decision_level((0.0, 10e-9), (25e-9, 15e-9), (0.3, 0.45))


def model_edges(gains, levels, delays):
    """REFM edges 0 to 5 of each copy for decision levels in the model's frame."""
    edges = {}
    for copy, amplitude in blocks.SLICER_COPIES:
        times = [0.0] * 6
        for name in blocks.COMPARATORS:
            own = gains[name]
            rise, fall = comparator_edges(levels[name] * own / gains["zero"], *delays[name], amplitude / 2 * own)
            times[blocks.RISE_EDGE[name]] = rise % blocks.PERIOD
            times[blocks.FALL_EDGE[name]] = fall
        edges[copy] = times
    return edges


SHIFT = 1.8 * 25 / 224
IDEAL = {"zero": 0.0, "high": SHIFT, "low": -SHIFT}


def test_comparator_figures_known():
    gains = {"zero": 0.980, "high": 0.975, "low": 0.985}
    errors = {"zero": 0.0021, "high": -0.0035, "low": 0.0012}
    steps = {"zero": 0.00097, "high": 0.00101, "low": 0.00094}
    levels = {name: IDEAL[name] + errors[name] for name in blocks.COMPARATORS}
    delays = {"zero": (200e-12, 260e-12), "high": (230e-12, 180e-12), "low": (250e-12, 320e-12)}
    # trim steps arrive at each input's own scale
    inputs = {name: {"gain": gains[name], "step": steps[name] * gains[name] / gains["zero"]}
              for name in blocks.COMPARATORS}
    found = blocks.comparator_figures(model_edges(gains, levels, delays), inputs, SHIFT)
    order = blocks.COMPARATORS
    assert found["threshold_error_v"] == pytest.approx([errors[name] for name in order], abs=1e-7)
    assert found["trim_step_v"] == pytest.approx([steps[name] for name in order], abs=1e-9)
    assert found["delay_rise_s"] == pytest.approx([delays[name][0] for name in order], abs=1e-14)
    assert found["delay_fall_s"] == pytest.approx([delays[name][1] for name in order], abs=1e-14)


def test_comparator_figures_swapped_edges():
    gains = dict.fromkeys(blocks.COMPARATORS, 0.98)
    levels = {name: IDEAL[name] + 0.002 for name in blocks.COMPARATORS}
    delays = {"zero": (200e-12, 260e-12), "high": (230e-12, 180e-12), "low": (250e-12, 320e-12)}
    inputs = {name: {"gain": 0.98, "step": 1e-3} for name in blocks.COMPARATORS}
    edges = model_edges(gains, levels, delays)
    for copy in edges:
        edges[copy][1], edges[copy][2] = edges[copy][2], edges[copy][1]
    with pytest.raises(BenchError):
        blocks.comparator_figures(edges, inputs, SHIFT)


def test_comparator_figures_negative_delay():
    gains = dict.fromkeys(blocks.COMPARATORS, 0.98)
    levels = dict(IDEAL)
    delays = dict.fromkeys(blocks.COMPARATORS, (200e-12, 250e-12))
    delays["high"] = (-40e-12, 250e-12)
    inputs = {name: {"gain": 0.98, "step": 1e-3} for name in blocks.COMPARATORS}
    with pytest.raises(BenchError):
        blocks.comparator_figures(model_edges(gains, levels, delays), inputs, SHIFT)


def test_expected_angles():
    angles = blocks.expected_angles((0.2, -0.2), (0.4, 0.4, 0.4))
    assert np.degrees(angles) == pytest.approx([0, 30, 150, 180, 210, 330])
    with pytest.raises(BenchError):
        blocks.expected_angles((0.2, -0.2), (0.4, 0.19, 0.4))


def test_expected_angles_follow_a_raised_threshold():
    """A higher +A/2 level moves its rise later and its fall earlier, and leaves the -A/2 edges."""
    base = blocks.expected_angles((0.2, -0.2), (0.4, 0.4, 0.4))
    raised = blocks.expected_angles((0.22, -0.2), (0.4, 0.4, 0.4))
    assert raised[1] > base[1] and raised[2] < base[2]
    assert raised[4:] == pytest.approx(base[4:], abs=1e-15)
    lowered = blocks.expected_angles((0.2, -0.18), (0.4, 0.4, 0.4))
    assert lowered[4] < base[4] and lowered[5] > base[5]


@pytest.mark.parametrize("levels", [(0.45, -0.2), (0.2, 0.05), (-0.1, -0.2)])
def test_expected_angles_refuse_a_level_the_sine_misses(levels):
    with pytest.raises(BenchError):
        blocks.expected_angles(levels, (0.8, 0.4, 0.4))


def test_assign_edges():
    expected = [1e-9, 5e-9, 9e-9]
    assert blocks.assign_edges([9.3e-9, 1.2e-9, 5.1e-9], expected, 0.5e-9, 1e-9) == pytest.approx([1.2e-9, 5.1e-9, 9.3e-9])
    with pytest.raises(BenchError):
        blocks.assign_edges([1.2e-9, 9.3e-9], expected, 0.5e-9, 1e-9)
    with pytest.raises(BenchError):
        blocks.assign_edges([1.2e-9, 1.5e-9, 5.1e-9, 9.3e-9], expected, 0.5e-9, 1e-9)


def test_assign_edges_window_is_one_sided():
    # a rise 2.5 ns late is its edge's, one 0.8 ns early is not
    expected = [1e-9, 5e-9]
    assert blocks.assign_edges([3.5e-9, 7.5e-9], expected, 0.5e-9, 3e-9) == pytest.approx([3.5e-9, 7.5e-9])
    with pytest.raises(BenchError):
        blocks.assign_edges([0.2e-9, 7.5e-9], expected, 0.5e-9, 3e-9)


# ----------------------------------------------------------------------------
# Sampler and pump balance
# ----------------------------------------------------------------------------

def bisection(flip, count=8):
    low, high = -64e-12, 64e-12
    samples = []
    for _ in range(count):
        skew = (low + high) / 2
        decision = int(skew < flip)
        samples.append((skew, decision))
        if decision:
            low = skew
        else:
            high = skew
    return samples


@pytest.mark.parametrize("flip", [7.3e-12, -11e-12, 0.1e-12])
def test_decision_point_known(flip):
    assert blocks.decision_point(bisection(flip)) == pytest.approx(flip, abs=0.25e-12)


def test_decision_point_any_order():
    samples = bisection(7.3e-12)
    assert blocks.decision_point(samples[::-1]) == blocks.decision_point(samples)


def test_decision_inverted():
    samples = [(skew, 1 - decision) for skew, decision in bisection(5e-12)]
    with pytest.raises(BenchError):
        blocks.decision_point(samples)


def test_decision_not_binary():
    samples = bisection(5e-12)
    samples[3] = (samples[3][0], 2)
    with pytest.raises(BenchError):
        blocks.decision_point(samples)


def test_decision_flips_twice():
    with pytest.raises(BenchError):
        blocks.decision_point([(-2e-12, 1), (0, 0), (2e-12, 1), (4e-12, 0)])


def secant(balance, slope=50e-6, offset=0.0):
    charge = lambda skew: slope * (skew - balance) + offset * (skew < 0)
    first, second = -20e-12, 20e-12
    third = first - charge(first) * (second - first) / (charge(second) - charge(first))
    return [(skew, charge(skew)) for skew in (first, second, third)]


@pytest.mark.parametrize("balance", [-5.5e-12, 3e-12, -35e-12, 50e-12])
def test_balance_point_known(balance):
    assert blocks.balance_point(secant(balance)) == pytest.approx(balance, abs=1e-15)


def test_balance_point_any_order():
    samples = secant(-5.5e-12)
    assert blocks.balance_point(samples[::-1]) == pytest.approx(blocks.balance_point(samples), abs=1e-18)


def test_balance_point_refines_on_third_run():
    # unequal up and down slopes on the two sides of zero skew
    samples = [(-20e-12, -1.30e-15), (20e-12, 0.70e-15)]
    first = blocks.balance_point(samples)
    samples.append((first, 0.02e-15))
    assert blocks.balance_point(samples) < first


def test_balance_charge_falls():
    samples = [(skew, -charge) for skew, charge in secant(0)]
    with pytest.raises(BenchError):
        blocks.balance_point(samples)


def test_balance_shared_skew():
    with pytest.raises(BenchError):
        blocks.balance_point([(0, -1e-16), (0, 1e-16), (1e-12, 2e-16)])


# ----------------------------------------------------------------------------
# Divider delay and pulse widths
# ----------------------------------------------------------------------------

def test_divider_table_garbled(tmp_path):
    text = (CASES / "blocks_divider.txt").read_text().replace("1.8   1.8", "1.8   x", 1)
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(BenchError):
        blocks.read_waves(tmp_path / "garbled.txt", ["clk", "div"])


def sweep_slot(fraction, edge0, release, delay=250e-12, failed=False):
    return {"slot": 0, "fraction": fraction, "edge0_s": edge0, "release_s": release, "delay_s": delay,
            "failed": failed}


def test_sweep_timing_known():
    slots = {1: [sweep_slot(0.7, -0.3e-9, 1.5e-9, 246e-12), sweep_slot(0.2, -0.1e-9, 1.4e-9, 254e-12),
                 sweep_slot(0.5, -0.2e-9, 1.6e-9, 250e-12)],
             0: [sweep_slot(0.4, 0.2e-9, 1.9e-9, 300e-12), sweep_slot(0.9, 0.4e-9, 2.1e-9, 330e-12)]}
    delay, medians, points = blocks.sweep_timing(slots)
    assert delay == pytest.approx(250e-12, abs=1e-15)               # mode 1 alone
    assert medians == pytest.approx((0.3e-9, -0.2e-9), abs=1e-15)   # mode 0 first
    assert points[1] == ((0.2, -0.1e-9, 1.4e-9), (0.5, -0.2e-9, 1.6e-9), (0.7, -0.3e-9, 1.5e-9))
    assert points[0][0] == (0.4, 0.2e-9, 1.9e-9)


def test_sweep_timing_delays_disagree():
    slots = {1: [sweep_slot(0.2, 0, 1e-9, 240e-12), sweep_slot(0.5, 0, 1e-9, 260e-12)], 0: [sweep_slot(0.4, 0, 1e-9)]}
    with pytest.raises(BenchError, match="do not agree"):
        blocks.sweep_timing(slots)


@pytest.mark.parametrize("slots", [
    {1: [sweep_slot(0.2, 0, 1e-9)]},
    {1: [sweep_slot(0.2, 0, 1e-9)], 0: [sweep_slot(0.4, 0, 1e-9, failed=True)]},
    {1: [sweep_slot(0.2, 0, 1e-9)], 0: [sweep_slot(0.4, 0, None)]},
    {1: [], 0: [sweep_slot(0.4, 0, 1e-9)]},
])
def test_sweep_timing_refuses_missing_or_failed_slots(slots):
    with pytest.raises(BenchError):
        blocks.sweep_timing(slots)


def test_charge_curve_sorted_and_checked():
    points = [(50e-12, 3e-15), (-300e-12, -15e-15), (0.0, 0.1e-15), (-50e-12, -2.9e-15), (300e-12, 15e-15)]
    skews, charges = blocks.charge_curve(points)
    assert skews == (-300e-12, -50e-12, 0.0, 50e-12, 300e-12)
    assert charges == (-15e-15, -2.9e-15, 0.1e-15, 3e-15, 15e-15)


@pytest.mark.parametrize("points", [
    [(0.0, 1e-15), (50e-12, 2e-15)],
    [(-50e-12, 3e-15), (0.0, 0.1e-15), (50e-12, -3e-15)],
    [(-50e-12, -3e-15), (0.0, 1.0), (50e-12, 3e-15)],
    [(-50e-12, -3e-15), (0.0, float("nan")), (50e-12, 3e-15)],
    [(-50e-12, -3e-15), (0.0, 1e-15), (0.0, 2e-15), (50e-12, 3e-15)],
    [(-50e-12, -3e-15), (0.0, 1e-15), (25e-12, -1e-15), (50e-12, 3e-15)],
])
def test_charge_curve_refuses_bad_sweeps(points):
    with pytest.raises(BenchError):
        blocks.charge_curve(points)


def test_pulse_widths():
    table = blocks.read_waves(CASES / "blocks_divider.txt", ["clk", "div"])
    assert blocks.pulse_width(table, "clk", 0.9, True, 2.5e-9) == pytest.approx(0.5e-9)
    assert blocks.pulse_width(table, "div", 0.9, False, 2.5e-9) == pytest.approx(1.3e-9)
    with pytest.raises(BenchError):
        blocks.pulse_width(table, "div", 0.9, True, 4.5e-9)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_threshold_crossings_known():
    sweep = np.linspace(0.86, 0.94, 81)
    levels = [0.8953, 0.9011, 0.9042]
    outputs = [np.interp(sweep, [level - 5e-3, level + 5e-3], [0, 1.8]) for level in levels]
    assert blocks.threshold_crossings(sweep, outputs, 0.9) == pytest.approx(levels, abs=1e-6)


def test_threshold_crossings_refused():
    sweep = np.linspace(0.86, 0.94, 81)
    with pytest.raises(BenchError):
        blocks.threshold_crossings(sweep, [np.zeros(81)], 0.9)
    wobble = np.where((sweep > 0.89) & (sweep < 0.9) | (sweep > 0.91), 1.8, 0.0)
    with pytest.raises(BenchError):
        blocks.threshold_crossings(sweep, [wobble], 0.9)


def test_sigma_known():
    assert blocks.sigma([-1e-3, 1e-3, -1e-3, 1e-3]) == pytest.approx(math.sqrt(4 / 3) * 1e-3)
    with pytest.raises(BenchError):
        blocks.sigma([1e-3, 2e-3])


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 method=trap\n")
    setup = {"header": header, "folder": tmp_path}
    text = blocks.mismatch_header(setup).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text
    header.write_text(".param MC_PR_SWITCH=0\n")
    with pytest.raises(BenchError):
        blocks.mismatch_header(setup)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_parameters_field_names():
    values = dict.fromkeys(blocks.FIELDS, 0.0)
    del values["taps_v"]
    with pytest.raises(BenchError):
        blocks.parameters(values)
    values["taps_v"] = (0.65, 0.80, 0.95, 1.10)
    values["extra"] = 1
    with pytest.raises(BenchError):
        blocks.parameters(values)



# ----------------------------------------------------------------------------
# Band capacitor plates
# ----------------------------------------------------------------------------

def test_off_plates_follow_the_high_bits():
    assert blocks.off_plates(0) == []
    assert blocks.off_plates(1) == ["sw1_0", "sw2_0", "sw3_0"]
    assert blocks.off_plates(6) == ["sw1_1", "sw1_2", "sw2_1", "sw2_2", "sw3_1", "sw3_2"]
    assert len(blocks.off_plates(7)) == 9


@pytest.mark.parametrize("band", [-1, 8])
def test_off_plates_refuse_a_band_outside_three_bits(band):
    with pytest.raises(BenchError):
        blocks.off_plates(band)


def test_plate_search_moves_each_off_plate_from_its_trough():
    lines = blocks.settle_plates({"vdd": 1.8}, 2, 0.7)
    assert "alterparam band1_v = 1.8" in lines and "alterparam band0_v = 0" in lines
    assert "alterparam plate_sw2_1 = 1.8" in lines and "alterparam plate_sw2_0 = 0" in lines
    moves = [line for line in lines if line.startswith("let level_") and "trough_" in line]
    assert len(moves) == blocks.PLATE_PASSES * 3
    assert lines[-1] == "reset"


def test_warm_plate_search_keeps_the_levels_found_before_and_makes_one_pass():
    lines = blocks.settle_plates({"vdd": 1.8}, 2, 0.9, warm=True)
    assert "alterparam vctrl_v = 0.9" in lines
    assert not any(line.startswith("let level_") and "trough_" not in line for line in lines)
    assert not any(line.startswith("alterparam plate_") and "$&level_" not in line for line in lines)
    moves = [line for line in lines if line.startswith("let level_") and "trough_" in line]
    assert len(moves) == 3
    assert lines[-1] == "reset"


def test_band_zero_makes_no_pass_cold_or_warm():
    for warm in (False, True):
        lines = blocks.settle_plates({"vdd": 1.8}, 0, 0.9, warm=warm)
        assert not any(line.startswith("tran ") for line in lines)


def test_tuning_points_search_warm_only_after_a_point_of_the_same_band(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(blocks, "settle_plates", lambda setup, band, vctrl, warm=False: calls.append((band, warm)) or [])
    monkeypatch.setattr(blocks, "simulate", lambda setup, name, body: 0.0)
    def no_waves(path, names):
        raise BenchError("no waves in this test")

    monkeypatch.setattr(blocks, "read_waves", no_waves)
    with pytest.raises(BenchError):
        blocks.oscillators({"vdd": 1.8, "folder": tmp_path}, "osc", [(3, 0.5), (3, 0.7), (4, 0.5), (4, 0.7), (3, 0.9)], 9e-9, 2.5e-9)
    assert calls == [(3, False), (3, True), (4, False), (4, True), (3, False)]
