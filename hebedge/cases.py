# ============================================================================
# cases.py    model rows of the model bench
# ============================================================================

import dataclasses
import importlib
import itertools
import json
import math
import sys
import time

import numpy as np

from hebedge import model

# ----------------------------------------------------------------------------
# First-cut parameters
# ----------------------------------------------------------------------------

# Tuning curves at tt from the osc bench of the first cut (MHz at each control
# voltage). The ss_hot and ff_cold curves are this set scaled to the lowest
# frequency of those corners and stretched to their K_vco/f at 960 MHz, so they
# are estimates.
FIRST_CUT_VOLTS = (0.5, 0.65, 0.85, 1.0, 1.2)
FIRST_CUT_MHZ = (
    (494,  542,  623,  683,  753),
    (527,  577,  663,  727,  800),
    (573,  629,  722,  790,  868),
    (620,  678,  776,  848,  933),
    (710,  775,  885,  965, 1058),
    (780,  850,  968, 1055, 1153),
    (890,  970, 1097, 1193, 1300),
    (1005, 1090, 1230, 1330, 1447),
)

# R1 follows the pump's own res_high_po, I_cp R1 moving only with the supply,
# so it is scaled from the measured pump currents.
FIRST_CUT = {
    #            vdd   scale  stretch  icp up/dn (uA)   R1 (kohm)  reset (ps)  step (mV)  sampler (ps)
    "tt":      (1.80, 1.000, 1.000,   (49.1, 49.7),     5.70,      236,        1.010,      1.1),
    "ss_hot":  (1.71, 0.743, 0.915,   (39.7, 40.4),     6.68,      302,        0.962,      0.9),
    "ff_cold": (1.89, 1.366, 1.095,   (61.8, 62.6),     4.75,      191,        1.057,     -1.1),
}


def first_cut(corner="tt"):
    """Parameters from the first-cut block figures, for sizing and for benches run before block measurements."""
    vdd, scale, stretch, (up, dn), r1, reset, step, sampler = FIRST_CUT[corner]
    bands = {}
    for band, row in enumerate(FIRST_CUT_MHZ):
        volts = np.array(FIRST_CUT_VOLTS)
        stretched = 0.85 + (volts - 0.85) * stretch
        slope_low = (row[1] - row[0]) / (FIRST_CUT_VOLTS[1] - FIRST_CUT_VOLTS[0])
        slope_high = (row[-1] - row[-2]) / (FIRST_CUT_VOLTS[-1] - FIRST_CUT_VOLTS[-2])
        hertz = np.interp(stretched, FIRST_CUT_VOLTS, row)
        hertz = np.where(stretched < volts[0], row[0] + (stretched - volts[0]) * slope_low, hertz)
        hertz = np.where(stretched > volts[-1], row[-1] + (stretched - volts[-1]) * slope_high, hertz)
        for mode in model.PATTERNS:
            bands[(mode, band)] = (volts, hertz * scale * 1e6)
    # The delays, the divider delay and the current slopes over vctrl are
    # placeholders of the right size, since the first cut has no figure for them.
    # The mismatch sigma is the largest of the three comparators at tt.
    return model.Parameters(
        corner=corner,
        vdd=vdd,
        reference_hz=20e6,
        coupling_gain=0.98,
        shift_v=vdd * 25 / 224,
        trim_step_v=(step * 1e-3,) * 3,
        threshold_error_v=(0.0, 0.0, 0.0),
        delay_rise_s=(300e-12, 320e-12, 320e-12),
        delay_fall_s=(310e-12, 330e-12, 330e-12),
        icp_vctrl_v=(0.6, 0.85, 1.1),
        icp_up_a=(up * 1.02e-6, up * 1e-6, up * 0.98e-6),
        icp_dn_a=(dn * 0.98e-6, dn * 1e-6, dn * 1.02e-6),
        pfd_reset_s=reset * 1e-12,
        r1_ohm=r1 * 1e3,
        c1_f=55e-12,
        c2_f=1.5e-12,
        bands=bands,
        sampler_offset_s=sampler * 1e-12,
        divider_delay_s=250e-12,
        comparator_sigma_v=4.84e-3,
        taps_v=tuple(vdd * units / 224 for units in (75, 85, 96, 114)),
    )


# ----------------------------------------------------------------------------
# Model rows
# ----------------------------------------------------------------------------

AMPLITUDES_VPP = (0.64, 0.8, 0.96)
RESTART_PHASES = (0.0, 0.25, 0.5, 0.75)


def show(name, value, digits=4):
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {float(value):.{digits}g}")


def sign_patterns(sigma):
    for signs in itertools.product((1, -1), repeat=3):
        yield "".join("p" if s > 0 else "n" for s in signs), tuple(3 * sigma * s for s in signs)


def loop_rows(parameters, mode):
    """Band search, lock point, bandwidth, peaking and release error of one mode."""
    band, tap, count = model.band_search(parameters, mode)
    vctrl = model.lock_voltage(parameters, mode, band)
    tuning = model.Tuning(*parameters.bands[(mode, band)])
    f3, peaking = model.bandwidth(parameters, mode, band, vctrl)
    release = tuning.frequency(parameters.taps_v[tap]) / model.target_hz(parameters, mode) - 1
    worst = model.worst_release_error(parameters, mode)
    show(f"band_m{mode}", band)
    show(f"search_count_m{mode}", count)
    show(f"tap_m{mode}", tap)
    show(f"vctrl_lock_m{mode}_v", vctrl)
    show(f"kvco_over_f_m{mode}_per_v", tuning.gain(vctrl) / model.target_hz(parameters, mode))
    show(f"release_error_m{mode}_pct", 100 * release)
    show(f"release_error_worst_m{mode}_pct", 100 * worst)
    show("bandwidth_mhz", f3 / 1e6)
    show(f"bandwidth_m{mode}_mhz", f3 / 1e6)
    show("peaking_db", peaking, 3)
    show(f"peaking_m{mode}_db", peaking, 3)
    return band, vctrl, worst


def spur_rows(parameters, mode, codes):
    """Spur of every amplitude and offset pattern; each calibration's codes are added to `codes`."""
    worst = -math.inf
    for amplitude in AMPLITUDES_VPP:
        for name, offsets in sign_patterns(parameters.comparator_sigma_v):
            detail = {}
            level = model.spur_dbc(parameters, mode, amplitude, offsets, detail)
            case = f"spur_m{mode}_a{round(amplitude * 100):03d}_{name}"
            show("spur_dbc", level)
            show(f"{case}_dbc", level)
            for comparator, code in zip(model.COMPARATORS, detail["trims"]):
                show(f"{case}_trim_{comparator}", code)
                codes.setdefault(comparator, []).append(code)
            show(f"{case}_trim_limits", sum(detail["flags"]))
            worst = max(worst, level)
    show(f"spur_worst_m{mode}_dbc", worst)


def trim_spare(codes):
    """Codes left below the lowest and above the highest code that calibration reached, each comparator."""
    if sorted(codes) != sorted(model.COMPARATORS) or not all(codes.values()):
        raise model.ModelError("trim spare needs the codes of every comparator")
    for comparator in model.COMPARATORS:
        low = min(codes[comparator])
        high = model.TRIM_MAX - max(codes[comparator])
        show(f"trim_spare_{comparator}_low_codes", low)
        show(f"trim_spare_{comparator}_high_codes", high)
        show("trim_spare_codes", low)
        show("trim_spare_codes", high)


def parameter_rows(parameters, folder):
    """Write the measured parameters to parameters.json in the run folder and print those that set the rows."""
    p = parameters
    record = {}
    for field in dataclasses.fields(p):
        value = getattr(p, field.name)
        if field.name == "noise":
            continue
        if field.name == "bands":
            value = {f"m{mode}_b{band}": {"volts": [float(v) for v in curve[0]], "hertz": [float(f) for f in curve[1]]}
                     for (mode, band), curve in sorted(value.items())}
        elif field.name == "restart_sweep" and value is not None:
            value = {f"m{mode}": [[float(v) for v in point] for point in value[mode]] for mode in sorted(model.PATTERNS)}
        elif isinstance(value, (tuple, list)):
            value = [float(v) for v in value]
        record[field.name] = value
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    up, dn = model.pump_currents(p, model.DETECTOR_VCTRL_V)
    show("param_icp_up_ua", up * 1e6)
    show("param_icp_dn_ua", dn * 1e6)
    show("param_detector_gain_ua", model.detector_gain(p, model.DETECTOR_VCTRL_V) * 1e6)
    show("param_detector_balance_ps", model.detector_balance(p) * 1e12)
    show("param_pfd_reset_ps", p.pfd_reset_s * 1e12)
    show("param_r1_kohm", p.r1_ohm / 1e3)
    show("param_c1_pf", p.c1_f * 1e12)
    show("param_c2_pf", p.c2_f * 1e12)
    for comparator, step, error, rise, fall in zip(model.COMPARATORS, p.trim_step_v, p.threshold_error_v,
                                                   p.delay_rise_s, p.delay_fall_s):
        show(f"param_trim_step_{comparator}_mv", step * 1e3)
        show(f"param_threshold_error_{comparator}_mv", error * 1e3)
        show(f"param_delay_rise_{comparator}_ps", rise * 1e12)
        show(f"param_delay_fall_{comparator}_ps", fall * 1e12)
    show("param_sampler_offset_ps", p.sampler_offset_s * 1e12)
    show("param_divider_delay_ps", p.divider_delay_s * 1e12)
    for mode in model.PATTERNS:
        show(f"param_restart_delay_m{mode}_ps", model.restart_delay(p, mode) * 1e12)
    show("param_comparator_sigma_mv", p.comparator_sigma_v * 1e3)


def lock_rows(parameters, mode, band, vctrl, worst_release):
    trims, flags = model.calibrate(parameters, mode, 0.8, (0.0, 0.0, 0.0), band, vctrl)
    for comparator, code in zip(model.COMPARATORS, trims):
        show(f"trim_{comparator}_m{mode}", code)
    slowest = 0.0
    for sign in (1, -1):
        for phase in RESTART_PHASES:
            slowest = max(slowest, model.lock_time(parameters, mode, sign * abs(worst_release), phase, trims))
    show("lock_time_us", slowest * 1e6 if math.isfinite(slowest) else 1e3)
    show(f"lock_time_m{mode}_us", slowest * 1e6 if math.isfinite(slowest) else 1e3)
    return trims


def first_lock_rows(parameters, worst_release):
    """Slips and lock time of a first lock from the reset codes at 0.96 Vpp, each mode and the worse of both."""
    slips = {}
    slowest = {}
    for mode in (1, 0):
        release = abs(worst_release[mode])
        slips[mode], slowest[mode] = model.first_lock(parameters, mode, (release, -release))
        show(f"first_lock_slips_m{mode}", slips[mode])
        show(f"first_lock_time_m{mode}_us", slowest[mode] * 1e6 if math.isfinite(slowest[mode]) else 1e3)
    worst = max(slowest.values())
    show("first_lock_slips", max(slips.values()))
    show("first_lock_time_us", worst * 1e6 if math.isfinite(worst) else 1e3)


def run(setup, parameters):
    """Print the model rows of one corner; exit non-zero at the end if a row could not be made."""
    started = time.process_time()
    failures = []
    model.check(parameters)
    parameter_rows(parameters, setup["folder"])
    low, middle, high = model.TAP_THRESHOLDS
    show("tap_threshold_low", low)
    show("tap_threshold_middle", middle)
    show("tap_threshold_high", high)

    # Noise first, because calibration sees the comparator noise
    try:
        noise = importlib.import_module("hebedge.noise")
        if parameters.noise is None:
            parameters.noise = noise.measure_noise(setup, parameters)
    except Exception as error:
        noise = None
        failures.append(f"noise measurement: {type(error).__name__}: {error}")
    for comparator, volts in zip(model.COMPARATORS, model.comparator_noise(parameters)):
        show(f"comparator_noise_{comparator}_mv", volts * 1e3)

    points = {}
    releases = {}
    for mode in (1, 0):
        band, vctrl, worst = loop_rows(parameters, mode)
        points[mode] = (band, vctrl)
        releases[mode] = worst
        lock_rows(parameters, mode, band, vctrl, worst)
    try:
        first_lock_rows(parameters, releases)
    except model.ModelError as error:
        failures.append(f"first lock: {error}")
    codes = {}
    for mode in (1, 0):
        spur_rows(parameters, mode, codes)
    trim_spare(codes)
    show("model_cpu_s", time.process_time() - started, 3)

    # Random jitter, an estimate from the noise measurements
    if noise is not None and parameters.noise is not None:
        try:
            print(noise.ESTIMATE)
            jitter = {}
            for mode in (1, 0):
                band, vctrl = points[mode]
                rj, shares, psd = noise.random_jitter(parameters, parameters.noise, mode, band, vctrl)
                jitter[mode] = (rj, shares, psd)
                show("rj_ps", rj * 1e12)
                show(f"rj_m{mode}_ps", rj * 1e12)
                for source, share in sorted(shares.items()):
                    show(f"rj_m{mode}_share_{source}", share)
            noise.write_results(setup["folder"], parameters.noise, jitter)
        except Exception as error:
            failures.append(f"random jitter: {type(error).__name__}: {error}")

    # Self-test of the control logic around the model
    try:
        selftest = importlib.import_module("tb.selftest")
        show("selftest_errors", selftest.errors(parameters))
    except Exception as error:
        failures.append(f"self-test: {type(error).__name__}: {error}")

    show("cases_cpu_s", time.process_time() - started, 3)
    if failures:
        for failure in failures:
            print(f"model rows incomplete, {failure}", file=sys.stderr)
        raise SystemExit(1)
