# ============================================================================
# test_noise.py    known-answer tests of the jitter estimate
# ============================================================================

import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hebedge import measure, noise

CASES  = Path(__file__).parent / "cases"
VDD    = 1.8
PERIOD = 1.0e-9
CHARGE = 1e-15


# ----------------------------------------------------------------------------
# Synthetic ring with known kicks
# ----------------------------------------------------------------------------

def sensitivity_law(phase):
    """Known phase sensitivity in rad/C: positive before a rise, negative before a fall."""
    return 4e13 * np.cos(2 * np.pi * (phase - 0.9)) + 5e12


def kicked_ring(kicks, charge=CHARGE, period=PERIOD, step=2e-12, stop=None):
    """Sine ring nodes whose phase jumps by h(phase) * charge at each kick; node k lags by k/3 cycle."""
    stop = stop or kicks[-1][0] + 4 * period
    time = np.arange(0, stop, step)
    waves = {}
    offsets = {"ring1": 0.0, "ring2": 2 / 3, "ring3": 1 / 3}
    jumps = np.zeros_like(time)
    advance = 0.0
    for moment, node in kicks:
        phase = (moment / period - offsets[node] + advance / (2 * np.pi)) % 1.0
        jump = sensitivity_law(phase) * charge
        jumps += np.where(time > moment, jump, 0.0)
        advance += jump
    for node, offset in offsets.items():
        for copy, extra in (("reference", 0.0), ("kicked", jumps)):
            argument = 2 * np.pi * (time / period - offset) + extra
            waves[(copy, node)] = VDD / 2 * (1 + np.sin(argument))
    return time, waves


def edges_of(time, waves, copy):
    return {(node, direction): measure.edge_times(time, waves[(copy, node)], VDD / 2, direction)
            for node in noise.RING_NODES for direction in ("rise", "fall")}


def test_isf_recovers_known_sensitivity_and_sign():
    kicks = noise.kick_schedule(PERIOD, 3 * PERIOD, count=24)
    time, waves = kicked_ring(kicks)
    phases, sensitivity = noise.isf_from_edges(edges_of(time, waves, "reference"),
                                               edges_of(time, waves, "kicked"), kicks, CHARGE, PERIOD)
    assert len(phases) == 24
    expected = sensitivity_law(phases)
    assert np.allclose(sensitivity, expected, rtol=0.03, atol=1e12)


def test_isf_sign_of_an_advancing_kick():
    kicks = [(3.9e-9, "ring1"), (6.9e-9 - 1e-9 / 3, "ring2"), (9.9e-9 - 2e-9 / 3, "ring3")]
    time, waves = kicked_ring(kicks)
    _, sensitivity = noise.isf_from_edges(edges_of(time, waves, "reference"),
                                          edges_of(time, waves, "kicked"), kicks, CHARGE, PERIOD)
    # Just before a rise a positive charge advances the node.
    assert np.all(sensitivity > 0)
    assert np.allclose(sensitivity, sensitivity_law(0.9) * np.ones(3), rtol=0.03)


def test_isf_doubles_with_half_the_charge():
    kicks = noise.kick_schedule(PERIOD, 3 * PERIOD, count=6)
    time, waves = kicked_ring(kicks)
    reference, kicked = edges_of(time, waves, "reference"), edges_of(time, waves, "kicked")
    _, full = noise.isf_from_edges(reference, kicked, kicks, CHARGE, PERIOD)
    _, half = noise.isf_from_edges(reference, kicked, kicks, CHARGE / 2, PERIOD)
    assert np.allclose(half, 2 * full)


def test_isf_without_crossings_fails():
    kicks = [(3.9e-9, "ring1"), (6.9e-9, "ring2")]
    with pytest.raises(noise.NoiseError):
        noise.isf_from_edges({}, {}, kicks, CHARGE, PERIOD)


def test_isf_interpolation_wraps():
    phases = np.array([0.1, 0.5, 0.9])
    values = np.array([1.0, 3.0, 2.0])
    assert noise.isf_at(phases, values, 0.0) == pytest.approx(1.5)
    assert noise.isf_at(phases, values, 1.3) == pytest.approx(2.0)


# ----------------------------------------------------------------------------
# Shaping and integration
# ----------------------------------------------------------------------------

def first_order(corner):
    def transfer(parameters, mode, band, vctrl, frequencies):
        low = 1 / (1 + 1j * frequencies / corner)
        return {"reference": low, "vco": 1 - low, "pump": low * 0, "r1": low * 0}
    return transfer


def second_order_loop(natural_hz=2e6, damping=0.9):
    """Closed-form type-II loop: reference low-pass, VCO high-pass."""
    def transfer(parameters, mode, band, vctrl, frequencies):
        s = 2j * np.pi * frequencies
        wn = 2 * np.pi * natural_hz
        denominator = s ** 2 + 2 * damping * wn * s + wn ** 2
        return {"reference": (2 * damping * wn * s + wn ** 2) / denominator,
                "vco": s ** 2 / denominator, "pump": 0 * s, "r1": 0 * s}
    return transfer


def quiet_noise(frequencies, ring=None, reference=0.0, plate_gate=None):
    zero = np.zeros_like(frequencies)
    return noise.Noise(corner="tt", temperature_k=300.0, frequencies_hz=frequencies,
                       vco={1: {"band": 5, "vctrl_v": 0.85, "frequency_hz": 960e6,
                                "ring": zero if ring is None else ring, "bias": zero,
                                "plate_gate": zero if plate_gate is None else plate_gate,
                                "voff_v2_hz": zero, "k_pbias_hz_v": -1.4e9, "k_nbias_hz_v": 3.0e9,
                                "k_voff_hz_v": 7.0e7}},
                       reference_s2_hz=reference, comparator_sigma_s=(0, 0, 0), comparator_noise_v=(0, 0, 0),
                       pump_a2_hz=zero, pump_duty=0.0, r1_v2_hz=0.0)


def test_white_reference_through_first_order_matches_closed_form():
    corner = 3e6
    frequencies = np.logspace(3, 10, 71)
    density = 1e-27                                   # s^2/Hz of reference time
    rj, shares, psd = noise.random_jitter(None, quiet_noise(frequencies, reference=density), 1, 5, 0.85,
                                          transfer=first_order(corner), points=4000)
    low, high = noise.BAND_HZ
    expected = np.sqrt(density * corner * (np.arctan(high / corner) - np.arctan(low / corner)))
    # The test transfer is dimensionless, so the output phase variance equals the band integral.
    assert rj * 2 * np.pi * noise.OUTPUT_HZ[1] == pytest.approx(expected, rel=2e-3)
    assert shares["comparator"] == pytest.approx(1.0)
    assert psd["frequency_hz"][0] == pytest.approx(low) and psd["frequency_hz"][-1] == pytest.approx(high)


def test_vco_through_second_order_loop_matches_dense_integral():
    frequencies = np.logspace(3, 10, 141)
    ring = 1e-3 / frequencies ** 2                     # -> L(1 MHz) = -123 dBc/Hz
    rj, shares, _ = noise.random_jitter(None, quiet_noise(frequencies, ring=ring), 1, 5, 0.85,
                                        transfer=second_order_loop(), points=3000)
    grid = np.linspace(*noise.BAND_HZ, 400001)
    s = 2j * np.pi * grid
    wn = 2 * np.pi * 2e6
    high_pass = np.abs(s ** 2 / (s ** 2 + 1.8 * wn * s + wn ** 2)) ** 2
    expected = np.sqrt(np.trapezoid(high_pass * 1e-3 / grid ** 2, grid)) / (2 * np.pi * 960e6)
    assert rj == pytest.approx(expected, rel=5e-3)
    assert shares["ring"] == pytest.approx(1.0)


def test_mode_sets_the_output_frequency():
    frequencies = np.logspace(3, 10, 71)
    twin = quiet_noise(frequencies, reference=1e-27)
    twin.vco[0] = dict(twin.vco[1], band=2)
    fast, _, _ = noise.random_jitter(None, twin, 1, 5, 0.85, transfer=first_order(3e6))
    slow, _, _ = noise.random_jitter(None, twin, 0, 2, 0.85, transfer=first_order(3e6))
    assert slow / fast == pytest.approx(960 / 720)


def test_jitter_at_another_lock_point_than_measured_fails():
    frequencies = np.logspace(3, 10, 71)
    measured = quiet_noise(frequencies, reference=1e-27)
    with pytest.raises(noise.NoiseError):
        noise.random_jitter(None, measured, 1, 4, 0.85, transfer=first_order(3e6))
    with pytest.raises(noise.NoiseError):
        noise.random_jitter(None, measured, 1, 5, 1.0, transfer=first_order(3e6))
    with pytest.raises(noise.NoiseError):
        noise.random_jitter(None, measured, 0, 5, 0.85, transfer=first_order(3e6))


def test_integration_limits():
    frequencies = np.array([1e4, 1e5, 5e7, 1e8])
    assert noise.integrate(frequencies, np.ones(4)) == pytest.approx(50e6 - 100e3)
    assert noise.integrate(frequencies, np.ones(4), band=(1e5, 1e6)) == pytest.approx(0.9e6)
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array([2e5, 5e7]), np.ones(2))
    with pytest.raises(noise.NoiseError):
        noise.integrate(frequencies, np.ones(4), band=(1e6, 1e5))


def test_transfer_missing_an_entry_fails():
    frequencies = np.logspace(3, 10, 71)

    def partial(parameters, mode, band, vctrl, grid):
        return {"reference": np.ones_like(grid), "vco": np.ones_like(grid)}

    with pytest.raises(noise.NoiseError):
        noise.random_jitter(None, quiet_noise(frequencies, reference=1e-27), 1, 5, 0.85, transfer=partial)


def test_no_noise_is_never_a_zero_jitter():
    frequencies = np.logspace(3, 10, 71)
    with pytest.raises(noise.NoiseError):
        noise.random_jitter(None, quiet_noise(frequencies), 1, 5, 0.85, transfer=first_order(3e6))


# ----------------------------------------------------------------------------
# Source conversions
# ----------------------------------------------------------------------------

def test_reference_density_from_edge_sigmas():
    sigma = 2e-12
    expected = 2 * sigma ** 2 / (6 * 20e6)
    assert noise.reference_density((sigma, sigma, sigma), 20e6) == pytest.approx(expected)
    # two edges of six per comparator, in either order
    assert noise.reference_density((0, 0, sigma), 20e6) == pytest.approx(expected / 3)
    assert noise.reference_density((sigma, 0, 0), 20e6) == pytest.approx(expected / 3)


def test_duty_scaling_of_pump_noise():
    whole = np.array([10.0, 4.0, 2.0])
    flicker = np.array([8.0, 2.0, 0.0])
    scaled = noise.duty_scaled(whole, flicker, 0.1)
    assert np.allclose(scaled, [0.1 * 2 + 0.01 * 8, 0.1 * 2 + 0.01 * 2, 0.2])


GAINS = (-1.4e9, 3.0e9, 7.3e7)                        # Hz/V on pbias, nbias, voff


def segment(pbias, nbias, voff, gains=GAINS):
    start = (1.0, 0.8, 0.5)
    change = np.subtract((pbias, nbias, voff), start)
    return (955e6 + float(np.dot(gains, change)), pbias, nbias, voff)


def perturbations(gains=GAINS):
    base = segment(1.0, 0.8, 0.5, gains)
    step_n = segment(1.0, 0.809, 0.495, gains)            # voff still settling
    step_p = segment(1.0056, 0.8054, 0.4937, gains)       # pbias pulls voff down through its mirror
    down, up = segment(1.0, 0.8, 0.4950, gains), segment(1.0, 0.8, 0.5042, gains)
    return [(base, step_n), (base, step_p), (down, up)]


def test_bias_sensitivity_solves_all_three_gates_in_any_order():
    pairs = perturbations()
    assert noise.bias_sensitivity(pairs) == pytest.approx(GAINS, rel=1e-9)
    assert noise.bias_sensitivity(pairs[::-1]) == pytest.approx(GAINS, rel=1e-9)
    assert noise.bias_sensitivity([(after, before) for before, after in pairs]) == pytest.approx(GAINS, rel=1e-9)
    halved = (-1.4e9, 3.0e9, 3.65e7)
    assert noise.bias_sensitivity(perturbations(halved)) == pytest.approx(halved, rel=1e-9)


def test_bias_sensitivity_dependent_missing_or_garbled_fails():
    pairs = perturbations()
    base = pairs[0][0]
    for broken in ([(base, base)] * 3,
                   [pairs[0], pairs[0], pairs[2]],
                   pairs[:2],
                   pairs + [pairs[0]],
                   [pairs[0], pairs[1], (pairs[2][0], (np.nan, 1.0, 0.8, 0.5))],
                   [pairs[0], pairs[1], (pairs[2][0], (955e6, 1.0, 0.8))]):
        with pytest.raises(noise.NoiseError):
            noise.bias_sensitivity(broken)


def test_lock_point_prefers_mid_window_in_either_order():
    volts = np.array([0.5, 0.85, 1.2])
    near = (volts, np.array([800e6, 955e6, 1100e6]))
    far = (volts, np.array([700e6, 850e6, 962e6]))
    for bands in ({(1, 4): far, (1, 5): near}, {(1, 5): near, (1, 4): far}):
        band, vctrl = noise.lock_point(SimpleNamespace(bands=bands), 1)
        assert band == 5 and vctrl == pytest.approx(0.85 + 0.35 * 5 / 145)
    with pytest.raises(noise.NoiseError):
        noise.lock_point(SimpleNamespace(bands={(1, 0): (volts, np.array([5e8, 6e8, 7e8]))}), 1)


def test_device_names():
    assert noise.device_of("onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt") == ("xvco.xmn1", "")
    assert noise.device_of("onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf") == ("xvco.xmn1", "1overf")
    assert noise.device_of("onoise_r.xvco.xrdeg.rhead_1overf") == ("xvco.xrdeg", "1overf")
    assert noise.device_of("onoise_r.xvco.xrdeg.rbody") == ("xvco.xrdeg", "")
    assert noise.device_of("onoise_spectrum") is None
    assert noise.is_bias("xvco.xmndiode3") and not noise.is_bias("xvco.xmns1")
    assert noise.group_of("xvco.xmoffsrc") == noise.group_of("xvco.xmoffref") == "plate_gate"
    assert noise.group_of("xvco.xminv1n") == noise.group_of("xvco.xms1_2") == "ring"
    assert not noise.is_bias("xvco.xmoffref")


def test_comparator_path_drops_the_combiner_and_its_wires():
    lines = ["xcmp_zero in_zero rail_lo rail_hi t6 t5 t4 t3 t2 t1 t0 ib0 cz vdd 0 comparator",
             "xcombiner cz ch cl refm ref0 vdd 0 edge_combiner",
             "xbuf_ref0 ref0 0 0 vdd vdd ref0_out sky130_fd_sc_hd__buf_2",
             "Cw_cz cz 0 5f", "Cw_refm refm 0 10f $ wire", "Cl_ref0 ref0_out 0 5f"]
    kept = noise.comparator_path(lines, {"zero": "cz"})
    assert kept[0] == lines[0] and "Cw_cz cz 0 5f" in kept
    assert not any(line.split()[0] in ("xcombiner", "xbuf_ref0", "Cw_refm", "Cl_ref0") for line in kept)
    assert kept[-1].startswith("Cl_cz cz 0 6f")


# ----------------------------------------------------------------------------
# Band-plate gate
# ----------------------------------------------------------------------------

K_OFF   = 70.7e6                                          # Hz/V
S_VOFF  = (100e-9) ** 2                                   # V^2/Hz, flat


def test_plate_gate_phase_density_from_a_flat_voff():
    frequencies = np.logspace(3, 10, 71)
    flat = np.full_like(frequencies, K_OFF ** 2 * S_VOFF)
    devices = noise.vco_devices(frequencies, [{"xvco.xmn1": np.ones_like(frequencies)}],
                                {"xvco.xmoffref": flat, "xvco.xmpdiode": np.zeros_like(frequencies)})
    at_1mhz = int(np.argmin(np.abs(frequencies - 1e6)))
    # L(1 MHz) = K^2 S_v / (2 f^2) = 4.998e15 * 1e-14 / 2e12
    assert devices["xvco.xmoffref"][at_1mhz] == pytest.approx(4.998e-11, rel=1e-3)
    assert 10 * np.log10(devices["xvco.xmoffref"][at_1mhz] / 2) == pytest.approx(-106.02, abs=0.01)
    # a ring current density is rad^2/s^2/Hz, so it is divided by (2 pi f)^2, not f^2
    assert devices["xvco.xmn1"][at_1mhz] == pytest.approx(1 / (2 * np.pi * 1e6) ** 2)


def test_plate_gate_jitter_through_a_flat_transfer():
    frequencies = np.logspace(3, 10, 71)
    phase = K_OFF ** 2 * S_VOFF / frequencies ** 2

    def flat(parameters, mode, band, vctrl, grid):
        return {"reference": 0 * grid, "vco": np.ones_like(grid), "pump": 0 * grid, "r1": 0 * grid}

    rj, shares, psd = noise.random_jitter(None, quiet_noise(frequencies, plate_gate=phase), 1, 5, 0.85,
                                          transfer=flat, points=4000)
    low, high = noise.BAND_HZ
    expected = np.sqrt(K_OFF ** 2 * S_VOFF * (1 / low - 1 / high)) / (2 * np.pi * 960e6)
    assert expected == pytest.approx(3.70e-12, rel=2e-3)
    assert rj == pytest.approx(expected, rel=1e-3)
    assert shares["plate_gate"] == pytest.approx(1.0)
    assert shares["ring"] == shares["vco_bias"] == 0
    assert psd["plate_gate"][0] == pytest.approx(K_OFF ** 2 * S_VOFF / low ** 2, rel=1e-6)


def test_plate_gate_devices_are_counted_once():
    frequencies = np.array([1e5, 1e6, 1e7])
    ones = np.ones(3)
    # every device shows in every run, as ngspice lists them all
    everyone = {"xvco.xmn1": 4 * ones, "xvco.xminv1n": 2 * ones, "xvco.xmoffsrc": 1e6 * ones,
                "xvco.xmoffref": 1e6 * ones, "xvco.xmpdiode": 1e6 * ones}
    points = [everyone, dict(everyone, **{"xvco.xmn1": 8 * ones})]
    gates = {"xvco.xmn1": 1e9 * ones, "xvco.xminv1n": 1e9 * ones, "xvco.xmoffsrc": 3 * ones,
             "xvco.xmoffref": 5 * ones, "xvco.xmpdiode": 7 * ones}
    devices = noise.vco_devices(frequencies, points, gates)
    assert set(devices) == set(everyone)
    rate = (2 * np.pi * frequencies) ** 2
    assert devices["xvco.xmn1"] == pytest.approx(6 / rate)
    assert devices["xvco.xminv1n"] == pytest.approx(2 / rate)
    ring, bias, plate_gate = noise.split_vco(devices)
    assert plate_gate == pytest.approx(8 / frequencies ** 2)
    assert bias == pytest.approx(7 / frequencies ** 2)
    assert ring == pytest.approx(8 / rate)
    assert ring + bias + plate_gate == pytest.approx(sum(devices.values()))


def test_plate_gate_missing_fails():
    frequencies = np.array([1e5, 1e6, 1e7])
    ones = np.ones(3)
    ring = [{"xvco.xmn1": ones}]
    for gates in ({"xvco.xmpdiode": ones}, {"xvco.xmoffref": ones}, {"xvco.xmn1": ones}):
        with pytest.raises(noise.NoiseError):
            noise.vco_devices(frequencies, ring, gates)
    with pytest.raises(noise.NoiseError):
        noise.vco_devices(frequencies, [], {"xvco.xmpdiode": ones, "xvco.xmoffref": ones})
    with pytest.raises(noise.NoiseError):
        noise.split_vco({"xvco.xmn1": ones, "xvco.xmpdiode": ones})
    measured = quiet_noise(np.logspace(3, 10, 71), reference=1e-27)
    del measured.vco[1]["plate_gate"]
    with pytest.raises(noise.NoiseError):
        noise.random_jitter(None, measured, 1, 5, 0.85, transfer=first_order(3e6))


# Stand-in VCO of resistors in kit-like wrappers, so ngspice names their noise
# as it names the kit's. E buffers keep voff and nbias off pbias's impedance.
STAND_IN = """
.subckt unit a b r=1k
Rbody a b {r}
.ends unit
.subckt vco vctrl b2 b1 b0 out vdd vss
XMvi     vctrl pbias unit r=10k
XMpdiode pbias vss   unit r=10k
Ebias    pcopy vss pbias vss 1
XMpcopy  pcopy nbias unit r=30k
XMndiode nbias vss   unit r=10k
XMoffsrc pcopy voff  unit r=1meg
XMoffref voff  vss   unit r=1meg
XMp1     vctrl ring1 unit r=20k
XMn1     ring1 vss   unit r=20k
XMn2     ring2 vss   unit r=40k
XMn3     ring3 vss   unit r=40k
XMbuf    out   vss   unit r=1k
.ends vco
"""


def test_frozen_run_puts_voff_through_its_own_gain(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "vco.spice"
    netlist.write_text(STAND_IN)
    setup = {"header": header, "netlist": netlist, "folder": tmp_path, "vdd": VDD, "name": "tt"}
    gains = {"k_pbias_hz_v": -1.4e9, "k_nbias_hz_v": 3.0e9, "k_voff_hz_v": K_OFF}
    ring = dict(gains, points=[([0.9, 0.9, 0.9], [2e13, 1e13, -1e13]), ([0.9, 0.9, 0.9], [4e13, 1e13, -1e13])])
    frequencies, devices, voff, _ = noise.frozen_ring_noise(setup, 1, 6, 0.85, ring)

    four_kt = 4 * noise.BOLTZMANN * (27 + noise.KELVIN)
    at = int(np.argmin(np.abs(frequencies - 1e6)))
    f = frequencies[at]
    gate_gain = K_OFF ** 2 * four_kt * 0.5e6 / f ** 2
    assert devices["xvco.xmoffref"][at] == pytest.approx(gate_gain / 2, rel=1e-3)
    assert devices["xvco.xmoffsrc"][at] == pytest.approx(gate_gain / 2, rel=1e-3)
    # pbias noise reaches the frequency directly and through voff's half divider
    pbias_gain = (-1.4e9 + K_OFF / 2 + 3.0e9 * 0.25) ** 2
    assert devices["xvco.xmvi"][at] == pytest.approx(pbias_gain * four_kt * 2.5e3 / f ** 2, rel=1e-3)
    # 4kT/R times the node impedance squared: 7.5 kohm at nbias, 5 kohm at pbias
    assert devices["xvco.xmndiode"][at] == pytest.approx(9e18 * four_kt / 10e3 * 7.5e3 ** 2 / f ** 2, rel=1e-3)
    # ring currents weighted by the mean square of their ISF over the two points
    rate = (2 * np.pi * f) ** 2
    assert devices["xvco.xmn1"][at] == pytest.approx((4e26 + 16e26) / 2 * four_kt / 20e3 / rate, rel=1e-3)
    assert devices["xvco.xmn3"][at] == pytest.approx(1e26 * four_kt / 40e3 / rate, rel=1e-3)
    assert voff[at] == pytest.approx(four_kt * (0.5e6 + 2 * 2.5e3 / 4), rel=1e-3)
    _, _, gate_part = noise.split_vco(devices)
    assert gate_part[at] == pytest.approx(gate_gain, rel=1e-3)


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_raw_file_reads_and_adds_up():
    vectors = noise.read_raw(CASES / "noise_small_ascii.txt")
    frequencies, totals, flicker = noise.device_densities(vectors)
    assert list(frequencies) == [1e5, 1e6]
    assert set(totals) == {"xvco.xmn1", "xvco.xrdeg"}
    assert totals["xvco.xrdeg"] == pytest.approx([0.09 + 0.16, 0.0025 + 0.0])
    assert flicker["xvco.xmn1"] == pytest.approx([0.25, 0.0])


def test_raw_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "absent.raw")
    text = (CASES / "noise_small_ascii.txt").read_text()
    for broken in (text.replace("No. Points: 2", "No. Points: 3"),
                   text.replace("2.000000e-01", "nan"),
                   text.replace("2.000000e-01", "0.2x"),
                   text.split("Values:")[0]):
        path = tmp_path / "broken.raw"
        path.write_text(broken)
        with pytest.raises(noise.NoiseError):
            noise.read_raw(path)


def test_contributions_that_do_not_add_up_fail():
    vectors = noise.read_raw(CASES / "noise_small_ascii.txt")
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.5
    with pytest.raises(noise.NoiseError):
        noise.device_densities(vectors)
    bare = {"frequency": vectors["frequency"], "onoise_spectrum": vectors["onoise_spectrum"]}
    with pytest.raises(noise.NoiseError):
        noise.device_densities(bare)


def test_negative_density_fails():
    vectors = noise.read_raw(CASES / "noise_small_ascii.txt")
    vectors["onoise.m.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt.id"] = np.array([-1e-20, 1e-20])
    with pytest.raises(noise.NoiseError):
        noise.negative_check(vectors, "test")


def test_printed_value_missing_fails():
    assert noise._printed("gain_zero = 12.5\n", "gain_zero") == 12.5
    with pytest.raises(noise.NoiseError):
        noise._printed("gain_high = 3\n", "gain_zero")
    with pytest.raises(noise.NoiseError):
        noise._printed("gain_zero = lots\n", "gain_zero")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failed_deck_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    setup = {"header": header, "netlist": netlist, "folder": tmp_path, "vdd": VDD, "name": "tt"}
    with pytest.raises(noise.NoiseError):
        noise.run_deck(setup, "broken", "X1 a b nokit_cell\n.op")


def test_missing_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(noise.NoiseError):
        noise.corner_temperature(header)
    header.write_text(".temp 125\n")
    assert noise.corner_temperature(header) == pytest.approx(398.15)


# ----------------------------------------------------------------------------
# Results file and plot
# ----------------------------------------------------------------------------

def plot_tool():
    import importlib.util
    spec = importlib.util.spec_from_file_location("noise_plot", Path(__file__).parent.parent / "tools/noise_plot.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_results_round_trip_and_plot(tmp_path):
    frequencies = np.logspace(3, 10, 71)
    measured = quiet_noise(frequencies, ring=1e-3 / frequencies ** 2, reference=1e-27)
    jitter = {1: noise.random_jitter(None, measured, 1, 5, 0.85, transfer=first_order(3e6))}
    noise.write_results(tmp_path, measured, jitter)
    data = noise.read_results(tmp_path)
    assert data["note"] == noise.ESTIMATE
    assert data["jitter"]["1"]["rj_s"] == pytest.approx(jitter[1][0])
    out = tmp_path / "phase_noise_tt.png"
    plot_tool().plot(data, out)
    assert out.read_bytes()[:4] == b"\x89PNG"
    assert data["vco"]["1"]["k_voff_hz_v"] == 7.0e7
    del data["jitter"]["1"]["psd"]["plate_gate"]
    with pytest.raises(noise.NoiseError):
        plot_tool().plot(data, tmp_path / "without_gate.png")


def test_results_missing_or_garbled_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_results(tmp_path)
    (tmp_path / noise.RESULTS).write_text("{not json")
    with pytest.raises(noise.NoiseError):
        noise.read_results(tmp_path)
    (tmp_path / noise.RESULTS).write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(noise.NoiseError):
        noise.read_results(tmp_path)
