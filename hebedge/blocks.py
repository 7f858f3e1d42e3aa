# ============================================================================
# blocks.py    block measurements for the loop model
# ============================================================================

import math
import re

import numpy as np

from hebedge import refpath
from hebedge.decks import BenchError, bits, kit_cells, simulate
from hebedge.measure import decay_ratio, edge_times, read_table, settled_level
from hebedge.measure import mean_frequency as frequency_between
from hebedge.model import BANDS, PATTERNS, Parameters, Tuning, band_search, lock_voltage
from hebedge.refpath import INPUTS, TRIMS, reference_path

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

REFERENCE_HZ    = 20e6
PERIOD          = 1 / REFERENCE_HZ
TARGET_HZ       = {1: 960e6, 0: 720e6}
VCTRL_POINTS    = (0.5, 0.675, 0.85, 1.025, 1.2)
VCO_SETTLE      = 10e-9     # tuning points and lock pairs read from here to VCO_STOP
VCO_STOP        = 20e-9
KVCO_STEP       = 0.015     # lock pair either side of the lock voltage
KVCO_GUARD      = 0.03      # tuning points this near the lock voltage give way to the pair
KVCO_ROUNDS     = 2
PLATE_TROUGH    = -0.1      # off plate trough held by the switch's mirror clamp, -99 to -111 mV over corners
PLATE_EARLY     = (2e-9, 6e-9)   # troughs of a pass read in its first cycles, before the clamp moves them
PLATE_PASSES    = 3
PLATE_CHECK     = 25e-9     # run after the search, for the frequency and the troughs' check
PLATE_SETTLE    = 2.5e-9    # the check's frequency is read from here to PLATE_CHECK
PLATE_READ      = 6e-9      # troughs of the check read over the last cycles of its run
PLATE_TOLERANCE = 0.02      # the clamp's own level lies within 11 mV of PLATE_TROUGH
ICP_VCTRL       = (0.6, 0.85, 1.1)
HOLD_VCTRL      = 0.85
FILTER_HZ       = 500e3
TRIM_NOMINAL    = 64
TRIM_STEPPED    = 80
SHIFT_STEPS     = 25        # the model's frame; the +A/2 and -A/2 taps sit 24.2 and 24.3 units from vcm, which their threshold errors hold
LADDER_STEPS    = 224
RAIL_STEPS      = 8.5       # trim rails either side of vcm, as in spice/refbias.sp
AMPLITUDES_VPP  = (0.64, 0.96)
START_PHASE     = 2 * math.pi / 3
STOP_PHASE      = 2 * math.pi + math.radians(55)
EDGE_EARLY      = 0.5e-9    # a REFM rise follows its ideal crossing by the comparator and combiner
EDGE_LATE       = 3.0e-9    # delays, 0.8 to 2.6 ns over corners and amplitudes; edges are 4.17 ns apart
MAX_STEP        = 20e-12
THRESHOLD_STEP  = 100e-12   # the trim DAC outputs' periodic values agree within 4 uV with 20 ps steps
EVENT_PERIOD    = PERIOD / 12
FIRST_EVENT     = 2e-9
EVENTS          = {"balance": 2, "decision": 2}
SKEW_SPAN       = 32e-12
BISECTIONS      = 6
RESET_SKEW      = 25e-12
GAIN_SKEWS      = (-300e-12, -50e-12, -25e-12, 0.0, 25e-12, 50e-12, 300e-12)
DIVIDER_STOP    = 15e-9
MISMATCH_COPIES = 20
MISMATCH_SEED   = 17
MISMATCH_SPAN   = 0.02
MISMATCH_RAMP   = 100e-9
TAU_SAMPLES     = (20e-9, 50e-9, 80e-9)   # trim DAC output decay, equally spaced
TAU_OFFSET      = 0.03                    # trim DAC output start off VCM in the decay run

SLICER_COPIES = (("small", AMPLITUDES_VPP[0]), ("large", AMPLITUDES_VPP[1]))

COMPARATORS = ("zero", "high", "low")
SHORT       = {"zero": "z", "high": "h", "low": "l"}
THRESHOLDS  = {"zero": "xcmp_zero.thr", "high": "xcmp_high.thr", "low": "xcmp_low.thr"}
RISE_EDGE   = {"zero": 0, "high": 1, "low": 5}
FALL_EDGE   = {"zero": 3, "high": 2, "low": 4}
NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Reading the simulator's output
# ----------------------------------------------------------------------------

def read_values(text, names):
    """Values of `name = number` lines, each name exactly once; anything else raises."""
    found = {}
    pattern = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
    wanted = set(names)
    for line in text.splitlines():
        match = pattern.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, word):
            raise BenchError(f"{name} is not a number: {word!r}")
        value = float(word)
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing from the simulator's output: {', '.join(missing)}")
    return found


def read_waves(path, names):
    try:
        return read_table(path, names)
    except ValueError as error:
        raise BenchError(str(error)) from None


def rises(table, name, level):
    try:
        return edge_times(table["time"], table[name], level, "rise")
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


def falls(table, name, level):
    try:
        return edge_times(table["time"], table[name], level, "fall")
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def mean_frequency(edges, start, stop):
    try:
        return frequency_between(edges, start, stop)
    except ValueError as error:
        raise BenchError(str(error)) from None


def check_curve(band, curve):
    if not np.all(np.isfinite(curve)) or np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {band} does not tune upward: {[round(f / 1e6, 2) for f in curve]} MHz")


def loop_filter(frequency_hz, admittance, zero_ratio):
    """R1, C1 and C2 of R1-C1 || C2 from one AC point.

    With the filter input at 1 V, Y = jwC2 + jwC1*H where H = V(zero) = 1/(1 + jwR1C1),
    so C1 = Im(Y/jw)/Im(H), C2 = Re(Y/jw) - C1*Re(H) and R1 = Im(1/H)/(w*C1).
    """
    omega = 2 * math.pi * frequency_hz
    ratio = complex(admittance) / (1j * omega)
    zero_ratio = complex(zero_ratio)
    if abs(zero_ratio.imag) < 1e-9 or abs(zero_ratio) == 0:
        raise BenchError(f"the filter's zero node shows no phase at {frequency_hz:g} Hz")
    c1 = ratio.imag / zero_ratio.imag
    c2 = ratio.real - c1 * zero_ratio.real
    r1 = (1 / zero_ratio).imag / (omega * c1)
    if not (c1 > 0 and c2 > 0 and r1 > 0):
        raise BenchError(f"the loop filter gives R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r1, c1, c2


def assign_edges(times, expected, early, late):
    """The one time from `early` before to `late` after each expected time, in expected order."""
    times = np.asarray(times, dtype=float)
    chosen = []
    for k, when in enumerate(expected):
        near = times[(times >= when - early) & (times <= when + late)]
        if near.size != 1:
            raise BenchError(f"{near.size} REFM rises near edge {k} at {when * 1e9:.3f} ns")
        chosen.append(float(near[0]))
    return chosen


def expected_angles(levels_v, amplitudes_v):
    """Ideal phase of edges 0 to 5 for the +-A/2 decision levels (high, low), each from its input's
    mean, and the comparator amplitudes (zero, high, low) in volts."""
    _, high, low = amplitudes_v
    for level, amplitude in zip((levels_v[0], -levels_v[1]), (high, low)):
        if not 0 < level < amplitude:
            raise BenchError(f"a sine of {amplitude:.4g} V never reaches a decision level {level:.4g} V off its mean")
    up = math.asin(levels_v[0] / high)
    down = math.asin(-levels_v[1] / low)
    return [0.0, up, math.pi - up, math.pi, math.pi + down, 2 * math.pi - down]


def wrap(time):
    """A time difference folded into (-T/2, T/2]."""
    return time - PERIOD * math.ceil(time / PERIOD - 0.5)


def crossing_phases(level_v, amplitude_v):
    """Phase of the upward and downward crossings of `level_v` by a sine of `amplitude_v`."""
    if not abs(level_v) < amplitude_v:
        raise BenchError(f"a level of {level_v:.4g} V is outside a {amplitude_v:.4g} V sine")
    up = math.asin(level_v / amplitude_v)
    return up % (2 * math.pi), math.pi - up


def decision_level(rise_times, fall_times, amplitudes_v):
    """Decision level and rise and fall delays from one comparator's edges at two amplitudes.

    An edge at amplitude A_j lies at asin(x/A_j)/w + d_rise (upward) or (pi - asin(x/A_j))/w + d_fall
    (downward), times from the sine's upward mean crossing. The delays cancel in the differences
    between amplitudes, so [asin(x/A_1) - asin(x/A_2)]/w equals half of the rise difference less
    the fall difference, which is monotonic in x and solved by bisection.
    """
    omega = 2 * math.pi * REFERENCE_HZ
    first, second = amplitudes_v
    if not 0 < first < second:
        raise BenchError(f"the amplitudes must rise, got {first:.4g} and {second:.4g} V")
    target = (wrap(rise_times[0] - rise_times[1]) - wrap(fall_times[0] - fall_times[1])) / 2

    def spread(level):
        return (math.asin(level / first) - math.asin(level / second)) / omega

    low, high = -first * (1 - 1e-12), first * (1 - 1e-12)
    if not spread(low) <= target <= spread(high):
        raise BenchError(f"edge spread of {target * 1e12:.2f} ps fits no decision level")
    for _ in range(100):
        middle = (low + high) / 2
        if spread(middle) < target:
            low = middle
        else:
            high = middle
    level = (low + high) / 2

    delays = []
    for times, pick in ((rise_times, 0), (fall_times, 1)):
        found = [wrap(time - crossing_phases(level, amplitude)[pick] / omega)
                 for time, amplitude in zip(times, amplitudes_v)]
        delays.append(float(np.mean(found)))
    return level, delays[0], delays[1]


def decision_point(samples):
    """Skew (DIV less REFM) at which the sampler stops deciding DIV first, from (skew, decision) pairs.

    The decision must be 1 below one skew and 0 above it, and is placed midway between the two
    nearest samples that differ.
    """
    if len(samples) < 2:
        raise BenchError(f"{len(samples)} sampler runs, at least 2 needed")
    ordered = sorted(samples)
    skews = np.array([sample[0] for sample in ordered])
    decisions = np.array([sample[1] for sample in ordered])
    if np.any(np.diff(skews) <= 0):
        raise BenchError("two sampler runs share one skew")
    if not set(decisions.tolist()) <= {0, 1}:
        raise BenchError(f"sampler decisions must be 0 or 1, got {sorted(set(decisions.tolist()))}")
    changes = np.flatnonzero(np.diff(decisions) != 0)
    if changes.size != 1 or decisions[0] != 1:
        raise BenchError(f"the sampler decisions {decisions.tolist()} do not flip once from DIV first")
    return (skews[changes[0]] + skews[changes[0] + 1]) / 2


def balance_point(samples):
    """Skew of zero net pump charge from (skew, charge) pairs.

    The charge must rise with skew. Its zero is interpolated between the samples that bracket it,
    or extrapolated from the two samples of least charge where none do.
    """
    if len(samples) < 2:
        raise BenchError(f"{len(samples)} charge runs, at least 2 needed")
    ordered = sorted(samples)
    skews = np.array([sample[0] for sample in ordered])
    charges = np.array([sample[1] for sample in ordered])
    if np.any(np.diff(skews) <= 0):
        raise BenchError("two charge runs share one skew")
    if np.any(np.diff(charges) <= 0):
        raise BenchError("the net pump charge does not rise with the skew")
    above = np.flatnonzero(charges > 0)
    if 0 < above.size < charges.size:
        pair = [above[0] - 1, above[0]]
    else:
        pair = sorted(np.argsort(np.abs(charges))[:2])
    (s0, s1), (q0, q1) = skews[pair], charges[pair]
    return s0 - q0 * (s1 - s0) / (q1 - q0)


def pulse_width(table, name, level, high, after):
    """Width of the first pulse of `name` after `after`, high or low going."""
    start = (rises if high else falls)(table, name, level)
    stop = (falls if high else rises)(table, name, level)
    start = start[start > after]
    if start.size == 0:
        raise BenchError(f"no {name} pulse after {after * 1e9:.3f} ns")
    stop = stop[stop > start[0]]
    if stop.size == 0:
        raise BenchError(f"the {name} pulse at {start[0] * 1e9:.3f} ns does not end")
    return stop[0] - start[0]


def threshold_crossings(sweep, outputs, level):
    """Input voltage at which each output crosses `level`, exactly once over the sweep."""
    sweep = np.asarray(sweep, dtype=float)
    found = []
    for n, output in enumerate(outputs):
        output = np.asarray(output, dtype=float)
        high = output >= level
        change = np.flatnonzero(high[1:] != high[:-1])
        if change.size != 1:
            raise BenchError(f"comparator copy {n} crosses {level:.3g} V {change.size} times")
        k = change[0]
        fraction = (level - output[k]) / (output[k + 1] - output[k])
        found.append(sweep[k] + fraction * (sweep[k + 1] - sweep[k]))
    return np.array(found)


def sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise BenchError(f"{values.size} mismatch samples, at least 3 needed")
    return float(np.std(values, ddof=1))


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def level(bit):
    return "vdd" if bit else "0"


def trim_nodes(code):
    return " ".join(level(bit) for bit in bits(code))


def input_nodes():
    names = refpath.INPUTS
    if set(names) != set(COMPARATORS):
        raise BenchError(f"refpath.INPUTS names {sorted(names)}, expected {list(COMPARATORS)}")
    return dict(names)


def control(*lines):
    return [".control", *lines, ".endc"]


# ----------------------------------------------------------------------------
# Trim DAC output time constants
# ----------------------------------------------------------------------------

def threshold_tau(setup, trims, show=True):
    """Time constant of each trim DAC output, from its decay in the reference path with no reference.

    Each output starts 30 mV off VCM and relaxes through the DAC to its code's level; the
    ratio of successive changes over equal spacings gives exp(-spacing/tau).
    """
    lines = ["Vdd vdd 0 {vdd}", "Vtap1 tap1 0 0", "Vtap0 tap0 0 {vdd}",
             "Vsine emf 0 0", "Rsource emf refin 50", "Cpad refin 0 1p $ pad and ESD, estimate"]
    for name in "zhl":
        for bit, value in zip(range(6, -1, -1), bits(trims[name])):
            lines.append(f"Vt{name}{bit} t{name}{bit} 0 {{vdd*{value}}}")
    lines += reference_path()
    # Each output starts 30 mV from VCM on the side away from its code's level, so it moves at least 30 mV
    for name in INPUTS:
        side = 1 if trims[TRIMS[name]] <= 64 else -1
        lines.append(f".ic v(xcmp_{name}.thr)={setup['vdd'] / 2 + side * TAU_OFFSET:.6g}")
    saves = " ".join(f"v(xcmp_{name}.thr)" for name in INPUTS)
    script = ["set wr_singlescale", "run", f"wrdata tau.txt {saves}"]
    body = "\n".join([*lines, f".save {saves}", f".tran 0.1n {TAU_SAMPLES[-1]:.6g} 0 0.1n",
                      ".control", *script, ".endc"])
    minutes = simulate(setup, "tau", body)
    table = read_waves(setup["folder"] / "tau.txt", list(INPUTS))
    spacing = TAU_SAMPLES[1] - TAU_SAMPLES[0]
    if abs(TAU_SAMPLES[2] - TAU_SAMPLES[1] - spacing) > 1e-15:
        raise BenchError("the decay samples are not equally spaced")
    taus = {}
    for name in INPUTS:
        samples = np.interp(TAU_SAMPLES, table["time"], table[name])
        try:
            ratio = decay_ratio(*samples)
        except ValueError as error:
            raise BenchError(f"trim DAC output of the {name} comparator: {error}") from None
        taus[name] = -spacing / np.log(ratio)
        if show:
            print(f"threshold_{name}_tau_ns = {taus[name] * 1e9:.1f}")
    if show:
        print(f"tau_minutes = {minutes:.2f}")
    return taus, minutes


# ----------------------------------------------------------------------------
# Oscillator tuning curves
# ----------------------------------------------------------------------------

PLATES = tuple(f"sw{node}_{bit}" for node in (1, 2, 3) for bit in range(3))


def off_plates(band):
    """Bottom plates of the band capacitors whose bit is high, so whose switch is off."""
    bits(band, 3)
    return [plate for plate in PLATES if (band >> int(plate[-1])) & 1]


def oscillator_lines(ring1=0.0):
    """One VCO loaded as in the chip, with its band, control voltage and plate starts as parameters,
    started with ring1 at `ring1`."""
    return [
        ".param vctrl_v=0.85 band2_v=0 band1_v=0 band0_v=0",
        ".param " + " ".join(f"plate_{plate}=0" for plate in PLATES),
        "Vdd vdd 0 {vdd}", "Vctrl vctrl 0 {vctrl_v}",
        "Vb2 b2 0 {band2_v}", "Vb1 b1 0 {band1_v}", "Vb0 b0 0 {band0_v}",
        "xvco vctrl b2 b1 b0 ck vdd 0 vco",
        "xdivload ck 0 0 vdd vdd stub sky130_fd_sc_hd__inv_12",
        "xout ck out vdd 0 outdrv",
        "Cw_ck ck 0 12f",
        "Cload out 0 300f",
        f".ic v(xvco.ring1)={ring1:.6g} " + " ".join(f"v(xvco.{plate})={{plate_{plate}}}" for plate in PLATES),
        ".save v(out) " + " ".join(f"v(xvco.{plate})" for plate in PLATES),
    ]


def settle_plates(setup, band, vctrl, warm=False):
    """Control lines that start every off plate of `band` at its settled level, at `vctrl`.

    An off plate is held behind its switch by a mirror clamp that settles it with its trough near
    PLATE_TROUGH in about 100 ns from the operating point, a hidden state worth up to 0.8% of
    frequency. Each pass starts the plates at the levels found so far, runs the ring for a few
    cycles and moves each start by its early troughs' distance from PLATE_TROUGH; the first pass
    starts them at the supply. A warm search starts from the levels that the deck's previous
    search in the same band left, which are already close, and makes one pass. The last reset
    leaves the deck with the settled starts.
    """
    off = off_plates(band)
    lines = [f"alterparam vctrl_v = {vctrl:.6g}"]
    for bit, value in zip((2, 1, 0), bits(band, 3)):
        lines.append(f"alterparam band{bit}_v = {setup['vdd'] * value:.6g}")
    if not warm:
        for plate in PLATES:
            level = setup["vdd"] if plate in off else 0.0
            lines += [f"let level_{plate} = {level:.6g}", f"alterparam plate_{plate} = {level:.6g}"]
    lines.append("reset")
    for _ in range((1 if warm else PLATE_PASSES) if off else 0):
        lines.append(f"tran 10p {PLATE_EARLY[1]:.3g} 0 10p")
        for plate in off:
            lines += [f"meas tran trough_{plate} min v(xvco.{plate}) from={PLATE_EARLY[0]:.3g} to={PLATE_EARLY[1]:.3g}",
                      f"let level_{plate} = level_{plate} - trough_{plate} + {PLATE_TROUGH:.6g}",
                      f"alterparam plate_{plate} = $&level_{plate}"]
        lines += ["destroy all", "reset"]
    return lines


def plate_levels(setup, band, vctrl, ring1=0.0, name="plates"):
    """Settled start of each band capacitor plate and the oscillator's frequency there, from a short
    run of the oscillator alone at the band and control voltage, started with ring1 at `ring1`.

    The starts hold for that start of the ring only: an off plate's charge follows its ring node.
    """
    off = off_plates(band)
    script = ["set wr_singlescale", *settle_plates(setup, band, vctrl),
              *[f"echo plate_{plate} = $&level_{plate}" for plate in PLATES],
              f"tran 10p {PLATE_CHECK:.3g} 0 10p",
              f"wrdata {name}.txt v(out) {' '.join(f'v(xvco.{plate})' for plate in off)}"]
    minutes = simulate(setup, name, "\n".join([*oscillator_lines(ring1), *control(*script)]))
    levels = read_values((setup["folder"] / f"{name}.log").read_text(), [f"plate_{plate}" for plate in PLATES])
    table = read_waves(setup["folder"] / f"{name}.txt", ["out", *off])
    frequency = mean_frequency(rises(table, "out", setup["vdd"] / 2), PLATE_SETTLE, PLATE_CHECK)
    late = table["time"] > PLATE_CHECK - PLATE_READ
    for plate in off:
        trough = float(np.min(table[plate][late]))
        if abs(trough - PLATE_TROUGH) > PLATE_TOLERANCE:
            raise BenchError(f"plate {plate} settles with its trough at {trough * 1e3:.1f} mV, "
                             f"{PLATE_TROUGH * 1e3:.0f} mV intended")
    return {plate: levels[f"plate_{plate}"] for plate in PLATES}, frequency, minutes


def oscillators(setup, name, points, stop, settle):
    """Frequencies of one VCO, loaded as in the chip, at each (band, vctrl) point in turn.

    The points run one after another in one deck, because free-running copies side by side
    force a time step on every copy at every copy's edges. The plates are settled at every point,
    because the clamp's level follows the control voltage. The first point of a band searches
    from the supply in PLATE_PASSES passes, and each later point starts from the levels settled at
    the point before and makes one pass. In runs of the tuning curves at tt, the later points came
    within 0.034% of a three-pass search from the supply, where two passes from the supply at every
    point had been up to 0.13% off it and 49 passes now take the place of 70.
    """
    script = ["set wr_singlescale"]
    for n, (band, vctrl) in enumerate(points):
        warm = n > 0 and band == points[n - 1][0]
        script += [*settle_plates(setup, band, vctrl, warm), f"tran 10p {stop:.3g} 0 10p",
                   f"wrdata {name}_{n}.txt v(out)", "destroy all"]

    # The divider's clock input is an inv_12 of nearly equal gate, as in the osc testbench,
    # because the divider would slow every run several times.
    minutes = simulate(setup, name, "\n".join([*oscillator_lines(), *control(*script)]))

    found = []
    for n in range(len(points)):
        table = read_waves(setup["folder"] / f"{name}_{n}.txt", ["out"])
        found.append(mean_frequency(rises(table, "out", setup["vdd"] / 2), settle, stop))
    return found, minutes


def tuning_curves(setup):
    """Curves over VCTRL_POINTS of every band, since band search and the preset taps span them all."""
    points = [(band, vctrl) for band in range(BANDS) for vctrl in VCTRL_POINTS]

    # Every point is read from 10 ns on, as the lock pairs are. Over its first 10 ns the ring's
    # frequency still falls by 0.07 to 0.21% (band 6 at tt), most at the low control voltages, and a
    # 30 mV slope read from 2.5 ns came out 1.2% low. From 10 to 20 ns it was within 0.02% of its
    # value from 20 to 30 ns.
    found, minutes = oscillators(setup, "blocks_vco", points, VCO_STOP, VCO_SETTLE)
    print(f"vco_minutes = {minutes:.2f}")
    if len(found) != len(points):
        raise BenchError(f"{len(found)} tuning point frequencies for {len(points)} runs")

    curves = {band: np.array(found[band * len(VCTRL_POINTS):(band + 1) * len(VCTRL_POINTS)])
              for band in range(BANDS)}
    at_middle = [curve[len(VCTRL_POINTS) // 2] for curve in curves.values()]
    return curves, at_middle, minutes


def band_table(curves):
    bands = {}
    for mode in TARGET_HZ:
        for band, curve in curves.items():
            check_curve(band, curve)
            bands[(mode, band)] = (np.array(VCTRL_POINTS), curve.copy())
    return bands


# ----------------------------------------------------------------------------
# Oscillator gain at the lock points
# ----------------------------------------------------------------------------

def refined_curve(volts, hertz, vctrl, pair):
    """The curve with the pair measured KVCO_STEP either side of `vctrl` in place of its points
    within KVCO_GUARD of it, so that the segment holding `vctrl` is the pair's own slope."""
    pair = [float(value) for value in pair]
    if len(pair) != 2 or not all(math.isfinite(value) and value > 0 for value in pair):
        raise BenchError(f"the lock pair at {vctrl:.4f} V needs two frequencies, got {pair}")
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    keep = np.abs(volts - vctrl) >= KVCO_GUARD
    volts = np.concatenate([volts[keep], [vctrl - KVCO_STEP, vctrl + KVCO_STEP]])
    hertz = np.concatenate([hertz[keep], pair])
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        points = ", ".join(f"{v:.4f} V {f / 1e6:.2f} MHz" for v, f in zip(volts, hertz))
        raise BenchError(f"the curve refined at {vctrl:.4f} V does not tune upward: {points}")
    return volts, hertz


def lock_point(values, mode):
    """Band and lock voltage of `mode` as the model finds them on the block figures `values`."""
    measured = parameters(values)
    band, _, _ = band_search(measured, mode)
    return band, float(lock_voltage(measured, mode, band))


def lock_gains(setup, values):
    """Tuning curves refined by a measured pair at each mode's lock point, and the CPU-minutes.

    The oscillator runs KVCO_STEP below and above each lock voltage in the mode's band, loaded and
    with its plates settled as at the tuning points, and the pair goes into that band's curve. Where
    the band or the lock voltage on the refined curve leaves the pair, one more pair is run around
    the new lock point.
    """
    grid = values["bands"]
    bands = dict(grid)
    pending = {mode: lock_point(values, mode) for mode in sorted(TARGET_HZ, reverse=True)}
    minutes = 0.0
    for round_index in range(KVCO_ROUNDS):
        points = [(band, vctrl + side * KVCO_STEP) for band, vctrl in pending.values() for side in (-1, 1)]
        # The pair is read in the tuning points' window, VCO_SETTLE to VCO_STOP, so that it lies on
        # their curve and the segments either side of it keep their slope.
        found, spent = oscillators(setup, f"blocks_kvco{round_index}", points, VCO_STOP, VCO_SETTLE)
        minutes += spent
        if len(found) != len(points):
            raise BenchError(f"{len(found)} lock pair frequencies for {len(points)} runs")
        for n, (mode, (band, vctrl)) in enumerate(pending.items()):
            bands[(mode, band)] = refined_curve(*bands[(mode, band)], vctrl, found[2 * n:2 * n + 2])

        moved = {}
        for mode, (band, vctrl) in pending.items():
            again = lock_point(dict(values, bands=bands), mode)
            if again[0] != band or not vctrl - KVCO_STEP < again[1] < vctrl + KVCO_STEP:
                moved[mode] = again
        if not moved:
            break
        left = pending
        pending = moved
    else:
        text = "; ".join(f"mode {mode} moved to band {band} at {vctrl:.4f} V from the pair {left[mode][1] - KVCO_STEP:.4f} "
                         f"to {left[mode][1] + KVCO_STEP:.4f} V in band {left[mode][0]}"
                         for mode, (band, vctrl) in pending.items())
        raise BenchError(f"the lock point leaves its pair a second time: {text}")

    for mode in sorted(TARGET_HZ, reverse=True):
        band, vctrl = lock_point(dict(values, bands=bands), mode)
        local = Tuning(*bands[(mode, band)]).gain(vctrl)
        chord = Tuning(*grid[(mode, band)]).gain(vctrl)
        print(f"kvco_lock_m{mode}_mhz_per_v = {local / 1e6:.2f}")
        print(f"kvco_chord_m{mode}_mhz_per_v = {chord / 1e6:.2f}")
        print(f"kvco_lock_over_chord_m{mode}_pct = {100 * local / chord:.2f}")
    print(f"kvco_minutes = {minutes:.2f}")
    return bands, minutes


# ----------------------------------------------------------------------------
# Reference path bias, pump currents and loop filter
# ----------------------------------------------------------------------------

def path_point(setup):
    """Taps, vref_cp, pump currents and filter from the bias deck, input means, trim DAC outputs and
    coupling from the reference path.

    Every operating point of the whole reference path needs gmin stepping, so the bias figures
    come from a deck that holds the reference bias block alone.
    """
    inputs = input_nodes()
    unique = sorted(set(inputs.values()))
    vdd = setup["vdd"]
    bias = [line for line in reference_path() if line.split()[0] == "xrefbias"]
    if len(bias) != 1:
        raise BenchError(f"the reference path holds {len(bias)} xrefbias lines")
    source = ["Vsine emf 0 dc 0 ac 1", "Rsource emf refin 50", "Cpad refin 0 1p $ pad and ESD, estimate"]

    # Bias deck
    lines = ["Vdd vdd 0 {vdd}", "Vhigh hi 0 {vdd}", "Vzero lo 0 0", "Vtap1 tap1 0 0", "Vtap0 tap0 0 {vdd}",
             *source, *bias,
             "Vicp1 icp1 0 0",
             "Vicp0 icp0 0 {vdd}",
             "xcp_up hi lo lo hi vref_cp icp1 icp0 lo vpreset pump_up vdd 0 chargepump",
             "xcp_dn lo hi hi lo vref_cp icp1 icp0 lo vpreset pump_dn vdd 0 chargepump",
             "Vmeas_up pump_up vset 0",
             "Vmeas_dn pump_dn vset 0",
             f"Vset vset 0 {HOLD_VCTRL}",
             f"Vfilter lf 0 dc {HOLD_VCTRL} ac 1",
             "xlf lf 0 loopfilter"]
    script = [f"dc vtap0 0 {vdd:.6g} {vdd:.6g} vtap1 0 {vdd:.6g} {vdd:.6g}",
              "let count = length(v(vpreset))", "echo tap_points = $&count",
              "let value = v(vref_cp)[1]", "echo vref_cp_v = $&value"]
    for k in range(4):
        script += [f"let value = v(vpreset)[{k}]", f"echo tap{k}_v = $&value"]
    script += [f"dc vset {ICP_VCTRL[0]} {ICP_VCTRL[-1]} {ICP_VCTRL[1] - ICP_VCTRL[0]:.6g}",
               "let count = length(v(vset))", "echo pump_points = $&count",
               "let iup = i(vmeas_up)", "let idn = -i(vmeas_dn)", "let sweep = v(vset)"]
    for k in range(len(ICP_VCTRL)):
        script += [f"let value = sweep[{k}]", f"echo icp_v{k} = $&value",
                   f"let value = iup[{k}]", f"echo icp_up{k} = $&value",
                   f"let value = idn[{k}]", f"echo icp_dn{k} = $&value"]
    script += [f"ac lin 1 {FILTER_HZ:.6g} {FILTER_HZ:.6g}",
               "let y = -i(vfilter)", "let h = v(xlf.zero)",
               "let value = real(y)", "echo filter_y_re = $&value",
               "let value = imag(y)", "echo filter_y_im = $&value",
               "let value = real(h)", "echo filter_h_re = $&value",
               "let value = imag(h)", "echo filter_h_im = $&value"]
    minutes = simulate(setup, "blocks_bias", "\n".join([*lines, *control(*script)]))

    # Reference path deck, with the trim bits that differ between the two codes on one source
    lines = ["Vdd vdd 0 {vdd}", "Vtap1 tap1 0 0", "Vtap0 tap0 0 {vdd}", "Vstep step 0 0"]
    stepped = [bit for bit in range(7) if (TRIM_NOMINAL >> bit ^ TRIM_STEPPED >> bit) & 1]
    for name in COMPARATORS:
        for bit, value in zip(range(6, -1, -1), bits(TRIM_NOMINAL)):
            node = f"t{SHORT[name]}{bit}"
            if bit not in stepped:
                lines.append(f"Vt{SHORT[name]}{bit} {node} 0 {{vdd*{value}}}")
            elif value:
                lines.append(f"Et{SHORT[name]}{bit} {node} 0 vdd step 1")
            else:
                lines.append(f"Et{SHORT[name]}{bit} {node} 0 step 0 1")
    lines += [*source, *reference_path()]
    script = [f"dc vstep 0 {vdd:.6g} {vdd:.6g}", "let count = length(v(step))", "echo step_points = $&count"]
    for n, node in enumerate(unique):
        script += [f"let value = v({node})[0]", f"echo mean{n}_v = $&value"]
    for name in COMPARATORS:
        script += [f"let value = v({THRESHOLDS[name]})[0]", f"echo thr_{name}_nominal = $&value",
                   f"let value = v({THRESHOLDS[name]})[1]", f"echo thr_{name}_stepped = $&value"]
    script += [f"ac lin 1 {REFERENCE_HZ:.6g} {REFERENCE_HZ:.6g}",
               "let value = mag(v(refin))", "echo pad_gain = $&value",
               "let value = ph(v(refin))", "echo pad_lead = $&value"]
    for k, node in enumerate(unique):
        script += [f"let value = mag(v({node}))", f"echo gain{k} = $&value",
                   f"let value = ph(v({node}))", f"echo lead{k} = $&value"]
    minutes += simulate(setup, "blocks_path", "\n".join([*lines, *control(*script)]))

    text = "\n".join((setup["folder"] / f"{name}.log").read_text() for name in ("blocks_bias", "blocks_path"))
    values = read_values(text, path_names(len(unique)))
    return parse_path(values, inputs, unique), minutes


def path_names(input_count):
    names = ["tap_points", "pump_points", "step_points", "vref_cp_v", "pad_gain", "pad_lead",
             "filter_y_re", "filter_y_im", "filter_h_re", "filter_h_im"]
    names += [f"tap{k}_v" for k in range(4)]
    names += [f"{kind}{k}" for k in range(len(ICP_VCTRL)) for kind in ("icp_v", "icp_up", "icp_dn")]
    names += [name for k in range(input_count) for name in (f"mean{k}_v", f"gain{k}", f"lead{k}")]
    names += [f"thr_{name}_{code}" for name in COMPARATORS for code in ("nominal", "stepped")]
    return names


def parse_path(values, inputs, unique):
    counts = (values["tap_points"], values["pump_points"], values["step_points"])
    if counts != (4, len(ICP_VCTRL), 2):
        raise BenchError(f"the sweeps ran {counts} points, expected 4, {len(ICP_VCTRL)} and 2")
    result = {"vref_cp_v": values["vref_cp_v"],
              "taps_v": tuple(values[f"tap{k}_v"] for k in range(4)),
              "pad_gain": values["pad_gain"], "pad_lead": values["pad_lead"]}
    sweep = [values[f"icp_v{k}"] for k in range(len(ICP_VCTRL))]
    if not np.allclose(sweep, ICP_VCTRL, atol=1e-6):
        raise BenchError(f"the pump sweep ran at {sweep} V, not {list(ICP_VCTRL)}")
    result["icp_up_a"] = tuple(values[f"icp_up{k}"] for k in range(len(ICP_VCTRL)))
    result["icp_dn_a"] = tuple(values[f"icp_dn{k}"] for k in range(len(ICP_VCTRL)))
    if min(result["icp_up_a"] + result["icp_dn_a"]) <= 0:
        raise BenchError(f"pump currents must flow outward for up and inward for dn: "
                         f"{result['icp_up_a']} {result['icp_dn_a']}")
    result["r1_ohm"], result["c1_f"], result["c2_f"] = loop_filter(
        FILTER_HZ, complex(values["filter_y_re"], values["filter_y_im"]),
        complex(values["filter_h_re"], values["filter_h_im"]))
    taps = result["taps_v"]
    if np.any(np.diff(taps) <= 0):
        raise BenchError(f"the preset taps do not rise with the code: {taps}")
    result["inputs"] = {}
    for name in COMPARATORS:
        k = unique.index(inputs[name])
        gain = values[f"gain{k}"]
        if not 0.5 < gain <= 1.01:
            raise BenchError(f"the {name} comparator input has a coupling gain of {gain:.4g}")
        step = (values[f"thr_{name}_stepped"] - values[f"thr_{name}_nominal"]) / (TRIM_STEPPED - TRIM_NOMINAL)
        result["inputs"][name] = {"node": inputs[name], "mean": values[f"mean{k}_v"],
                                  "gain": gain, "lead": values[f"lead{k}"], "step": step}
    return result


# ----------------------------------------------------------------------------
# Comparator thresholds, trim steps and delays
# ----------------------------------------------------------------------------

def wrapper_subcircuit():
    trims = " ".join(f"t{SHORT[name]}{bit}" for name in COMPARATORS for bit in range(6, -1, -1))
    return [f".subckt blocks_path refin {trims} tap1 tap0 vdd", *reference_path(), ".ends blocks_path"]


def slicer_deck(path, stop, thresholds=None, max_step=MAX_STEP, codes=None):
    """Both amplitude copies of the reference path from START_PHASE, every coupling network in its
    steady state, and each trim DAC output at the given start value or else its operating point.
    Trim codes are keyed (copy, comparator) and default to TRIM_NOMINAL."""
    inputs = path["inputs"]
    omega = 2 * math.pi * REFERENCE_HZ
    lead = inputs["zero"]["lead"]
    codes = codes or {}
    lines = ["Vdd vdd 0 {vdd}", "Vtap1 tap1 0 0", "Vtap0 tap0 0 {vdd}", *wrapper_subcircuit()]
    for name, amplitude in SLICER_COPIES:
        half = amplitude / 2
        trims = " ".join(trim_nodes(codes.get((name, comparator), TRIM_NOMINAL)) for comparator in COMPARATORS)
        lines += [f"Bsine_{name} emf_{name} 0 V = {half:.6g}*sin({omega:.9g}*time+{START_PHASE - lead:.9g})",
                  f"Rsource_{name} emf_{name} refin_{name} 50",
                  f"Cpad_{name} refin_{name} 0 1p $ pad and ESD, estimate",
                  f"xpath_{name} refin_{name} {trims} tap1 tap0 vdd blocks_path",
                  f".ic v(refin_{name})={half * path['pad_gain'] * math.sin(START_PHASE - lead + path['pad_lead']):.6g}"]
        for entry in {entry["node"]: entry for entry in inputs.values()}.values():
            value = entry["mean"] + half * entry["gain"] * math.sin(START_PHASE - lead + entry["lead"])
            lines.append(f".ic v(xpath_{name}.{entry['node']})={value:.6g}")
        for comparator in COMPARATORS:
            if thresholds:
                lines.append(f".ic v(xpath_{name}.{THRESHOLDS[comparator]})={thresholds[(name, comparator)]:.6g}")
    return lines + [f".tran {max_step:.3g} {stop:.6g} 0 {max_step:.3g}"]


def slicer_thresholds(setup, path, taus, codes=None, deck="blocks_thresholds"):
    """Each trim DAC output's steady periodic value at START_PHASE, for both amplitudes.

    The input pair kicks the output through its gate capacitance, so over a cycle the output
    ripples by several millivolts about its operating point; started at the operating point it
    keeps the ripple's value at the start phase as an error for microseconds. Two cycles from the
    operating point and the output's time constant give the periodic value:
    v_ss = v(2T) + g (v(2T) - v(T)) / (1 - g), g = exp(-T / tau).
    """
    saves = [f"v(xpath_{name}.{THRESHOLDS[comparator]})" for name, _ in SLICER_COPIES for comparator in COMPARATORS]
    body = "\n".join([*slicer_deck(path, 2 * PERIOD, max_step=THRESHOLD_STEP, codes=codes), f".save {' '.join(saves)}",
                      *control("set wr_singlescale", "run", f"wrdata {deck}.txt {' '.join(saves)}")])
    minutes = simulate(setup, deck, body)
    keys = [(name, comparator) for name, _ in SLICER_COPIES for comparator in COMPARATORS]
    table = read_waves(setup["folder"] / f"{deck}.txt", [f"{name}_{comparator}" for name, comparator in keys])
    found = {}
    for name, comparator in keys:
        early, late = np.interp((PERIOD, 2 * PERIOD), table["time"], table[f"{name}_{comparator}"])
        tau = taus[(name, comparator)] if (name, comparator) in taus else taus[comparator]
        ratio = math.exp(-PERIOD / tau)
        try:
            found[(name, comparator)] = settled_level(early, late, ratio)
        except ValueError as error:
            raise BenchError(f"trim DAC output of the {comparator} comparator: {error}") from None
    return found, minutes


def slicer_edges(setup, path, thresholds, codes=None, deck="blocks_slicer"):
    """Times of REFM rises 0 to 5 at each amplitude, from the upward mean crossing of the zero input.

    The sine starts at 120 degrees, just ahead of edge 2, and runs to just past edge 1, the
    shortest window that holds all six edges. The pad and every comparator input start at
    their steady-state values, because the coupling networks take microseconds to forget a
    wrong start, and each trim DAC output at its steady periodic value at that phase. Trim
    codes are keyed (copy, comparator) as in slicer_deck, and the +-A/2 edges are looked for
    where each code's trim step moves them.
    """
    inputs = path["inputs"]
    codes = codes or {}
    omega = 2 * math.pi * REFERENCE_HZ
    stop = (STOP_PHASE - START_PHASE) / omega
    saves = [f"v(xpath_{name}.refm)" for name, _ in SLICER_COPIES]
    body = "\n".join([*slicer_deck(path, stop, thresholds, codes=codes), f".save {' '.join(saves)}",
                      *control("set wr_singlescale", "run", f"wrdata {deck}.txt {' '.join(saves)}")])
    minutes = simulate(setup, deck, body)
    table = read_waves(setup["folder"] / f"{deck}.txt", [name for name, _ in SLICER_COPIES])
    shift = shift_volts(setup)
    found = {}
    for name, amplitude in SLICER_COPIES:
        swing = [amplitude / 2 * inputs[key]["gain"] for key in COMPARATORS]
        moved = [(codes.get((name, key), TRIM_NOMINAL) - TRIM_NOMINAL) * inputs[key]["step"] for key in ("high", "low")]
        angles = expected_angles((shift + moved[0], -shift + moved[1]), swing)
        expected = [((angle - START_PHASE) % (2 * math.pi)) / omega for angle in angles]
        times = assign_edges(rises(table, name, setup["vdd"] / 2), expected, EDGE_EARLY, EDGE_LATE)
        found[name] = [(time + START_PHASE / omega) % PERIOD for time in times]
    return found, minutes


def shift_volts(setup):
    return setup["vdd"] * SHIFT_STEPS / LADDER_STEPS


def comparator_figures(edges, inputs, shift):
    """Threshold errors, trim steps and delays in the model's frame.

    The model's sine is the zero comparator's input, so a level x on an input of gain g_c is
    x*g/g_c there, and each input's phase against it falls into that comparator's delays.
    """
    gain = inputs["zero"]["gain"]
    ideal = {"zero": 0.0, "high": shift, "low": -shift}
    small, large = AMPLITUDES_VPP
    result = {"threshold_error_v": [], "trim_step_v": [], "delay_rise_s": [], "delay_fall_s": []}
    for name in COMPARATORS:
        own = inputs[name]["gain"]
        rise, fall = RISE_EDGE[name], FALL_EDGE[name]
        swings = (small / 2 * own, large / 2 * own)
        level, delay_rise, delay_fall = decision_level(
            (edges["small"][rise], edges["large"][rise]), (edges["small"][fall], edges["large"][fall]), swings)
        for delay in (delay_rise, delay_fall):
            if not 0 < delay < 5e-9:
                raise BenchError(f"the {name} comparator has a delay of {delay * 1e12:.1f} ps")
        result["threshold_error_v"].append(level * gain / own - ideal[name])
        result["trim_step_v"].append(inputs[name]["step"] * gain / own)
        result["delay_rise_s"].append(delay_rise)
        result["delay_fall_s"].append(delay_fall)
    return {key: tuple(values) for key, values in result.items()}


# ----------------------------------------------------------------------------
# Comparator mismatch
# ----------------------------------------------------------------------------

def mismatch_header(setup):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text = setup["header"].read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)
    if len(switch.findall(text)) != 1:
        raise BenchError(f"{setup['header']} does not set MC_MM_SWITCH=0 exactly once")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text += f"\n.option seed={MISMATCH_SEED}\n"
    path = setup["folder"] / "blocks_mismatch_header.spice"
    path.write_text(text)
    return path


def comparator_sigma(setup):
    """One-sigma threshold spread of zero comparators with the kit's mismatch, on one slow ramp.

    A DC sweep needs gmin stepping at every point once twenty high-gain comparators flip, so
    the input ramps instead. The ramp is slow enough that each copy's delay moves its reading
    by a fraction of a millivolt, and that shift is common to all copies.
    """
    vdd = setup["vdd"]
    middle = vdd * 112 / LADDER_STEPS
    low, high = middle - MISMATCH_SPAN, middle + MISMATCH_SPAN
    lines = ["Vdd vdd 0 {vdd}",
             f"Vrail_lo rail_lo 0 {vdd * (112 - RAIL_STEPS) / LADDER_STEPS:.6g}",
             f"Vrail_hi rail_hi 0 {vdd * (112 + RAIL_STEPS) / LADDER_STEPS:.6g}",
             f"Vin in 0 PWL(0 {low:.6g} 5n {low:.6g} {5e-9 + MISMATCH_RAMP:.6g} {high:.6g})"]
    for n in range(MISMATCH_COPIES):
        lines += [f"Ibias{n} vdd ib{n} 20u",
                  f"xcmp{n} in rail_lo rail_hi {trim_nodes(TRIM_NOMINAL)} ib{n} out{n} vdd 0 comparator",
                  f"Cw_out{n} out{n} 0 5f"]
    saves = " ".join(["v(in)", *[f"v(out{n})" for n in range(MISMATCH_COPIES)]])
    lines += [f".save {saves}", f".tran 0.1n {5e-9 + MISMATCH_RAMP:.6g} 0 1n"]
    mismatch = dict(setup, header=mismatch_header(setup))
    minutes = simulate(mismatch, "blocks_mismatch", "\n".join(
        [*lines, *control("set wr_singlescale", "run", f"wrdata blocks_mismatch.txt {saves}")]))

    names = ["in", *[f"out{n}" for n in range(MISMATCH_COPIES)]]
    table = read_waves(setup["folder"] / "blocks_mismatch.txt", names)
    levels = threshold_crossings(table["in"], [table[f"out{n}"] for n in range(MISMATCH_COPIES)], vdd / 2)
    return sigma(levels), minutes


# ----------------------------------------------------------------------------
# PFD, pump charge balance and sampler
# ----------------------------------------------------------------------------

def charge_curve(points):
    """(skews, charges) of the edge-pair sweep, refused unless the charge rises with skew through one zero."""
    if len(points) < 3:
        raise BenchError(f"{len(points)} points of charge against skew, at least 3 needed")
    skews, charges = (tuple(float(v) for v in column) for column in zip(*sorted(points)))
    if any(abs(charge) > 1e-12 or not math.isfinite(charge) for charge in charges):
        raise BenchError("a skew run has no pump charge measurement")
    if any(b <= a for a, b in zip(skews, skews[1:])):
        raise BenchError("charge against skew has repeated skews")
    above = np.asarray(charges) >= 0
    if above[0] or not above[-1] or np.count_nonzero(above[1:] != above[:-1]) != 1:
        raise BenchError("charge against skew does not rise through zero once")
    return skews, charges


def sampler_deck(setup):
    """Sampler 0 against the charge balance of the PFD and pump, and the PFD reset delay.

    REFM and DIV are shared nets, so a skew at the sources is the same skew at the PFD and
    sampler pins. All six samplers share one arbiter, and sampler 0 is timed for all.
    """
    last = {kind: FIRST_EVENT + EVENT_PERIOD * (count - 1) for kind, count in EVENTS.items()}
    stop = {kind: when + 4e-9 for kind, when in last.items()}
    lines = [".options reltol=1e-4",
             ".param skew=0",
             "Vdd vdd 0 {vdd}",
             "Vcpref vrefcp 0 {vdd/4}",
             f"Vpre vpre 0 {HOLD_VCTRL}",
             f"Vhold vctrl 0 {HOLD_VCTRL}",
             "Vidle idle 0 0",
             "Vindex i0 0 {vdd}",
             f"Vrefsrc refsrc 0 PULSE(0 {{vdd}} {FIRST_EVENT:.6g} 50p 50p 0.65n {EVENT_PERIOD:.6g})",
             f"Vdivsrc divsrc 0 PULSE(0 {{vdd}} {{{FIRST_EVENT:.6g}+skew}} 50p 50p 2.03n {EVENT_PERIOD:.6g})",
             "xdrv_refm refsrc 0 0 vdd vdd refm sky130_fd_sc_hd__buf_1",
             "xdrv_div divsrc 0 0 vdd vdd div sky130_fd_sc_hd__buf_1",
             "xpfd refm div vdd up upb dn dnb vdd 0 pfd",
             "xcp up upb dn dnb vrefcp idle vdd idle vpre vctrl vdd 0 chargepump",
             "xbb refm div i0 idle idle idle idle idle bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 bbflops",
             "Cw_refm refm 0 10f", "Cw_div div 0 10f",
             "Cw_up up 0 4f", "Cw_upb upb 0 4f", "Cw_dn dn 0 4f", "Cw_dnb dnb 0 4f",
             *[f"Cl_bb{k} bb{k} 0 5f" for k in range(6)]]

    # Charge against skew, which gives the balance, the detector gain and the reset delay. The
    # charge is taken on the second of two events, because the first one's depends on the operating
    # point that the run starts from; in a run of this deck at tt with four events a run, the second,
    # third and fourth events' charges agreed within 0.005 fC (0.1 ps at the pump current) at all
    # seven skews. At the deck's tolerance one run's charge wanders by 0.1 to 0.3 fC, a few ps of
    # balance, so the charge runs tighten it; reset restores the deck's for the sampler runs.
    window = (last["balance"] - 1e-9, last["balance"] + 3e-9)
    run = ["reset", "option reltol=1e-5", f"tran 5p {stop['balance']:.6g} 0 {MAX_STEP:.3g}", "let charge = 1",
           f"meas tran charge integ i(vhold) from={window[0]:.6g} to={window[1]:.6g}"]
    # Vectors made before the first run live in the constant plot and stay visible in every
    # later one. Others vanish with the plot of their run.
    script = ["set wr_singlescale", "let skew = 0", f"let low = {-SKEW_SPAN:.6g}", f"let high = {SKEW_SPAN:.6g}"]
    for k, skew in enumerate(GAIN_SKEWS):
        script += [f"let skew = {skew:.6g}", "alterparam skew = $&skew", *run,
                   f"echo gain_skew{k} = $&skew", f"echo gain_charge{k} = $&charge"]
        if skew in (-RESET_SKEW, RESET_SKEW):
            script.append(f"wrdata blocks_pfd{int(skew > 0)}.txt v(upb) v(dn)")

    # Sampler decision by bisection
    for k in range(BISECTIONS):
        script += ["let skew = (low + high)/2", "alterparam skew = $&skew",
                   "reset", f"tran 5p {stop['decision']:.6g} 0 {MAX_STEP:.3g}",
                   "let decision = -1",
                   f"meas tran decision find v(bb0) at={stop['decision'] - 0.2e-9:.6g}",
                   f"echo skew{k} = $&skew", f"echo decision{k} = $&decision",
                   f"if decision > {setup['vdd'] / 2:.6g}", "let low = skew", "else", "let high = skew", "end"]
    minutes = simulate(setup, "blocks_sampler", "\n".join([*lines, *control(*script)]))

    text = (setup["folder"] / "blocks_sampler.log").read_text()
    names = [f"{kind}{k}" for k in range(BISECTIONS) for kind in ("skew", "decision")]
    names += [f"{kind}{k}" for k in range(len(GAIN_SKEWS)) for kind in ("gain_skew", "gain_charge")]
    values = read_values(text, names)
    decisions = []
    for k in range(BISECTIONS):
        decision = values[f"decision{k}"]
        if not -0.05 * setup["vdd"] <= decision <= 1.05 * setup["vdd"]:
            raise BenchError(f"sampler run {k} has no decision reading")
        decisions.append((values[f"skew{k}"], int(decision > setup["vdd"] / 2)))
    curve = charge_curve([(values[f"gain_skew{k}"], values[f"gain_charge{k}"]) for k in range(len(GAIN_SKEWS))])
    offset = decision_point(decisions) - balance_point(list(zip(*curve)))

    # Reset delay, as the later output's pulse when the other edge leads by RESET_SKEW
    half = setup["vdd"] / 2
    after = last["balance"] - 0.5e-9
    early = read_waves(setup["folder"] / "blocks_pfd0.txt", ["upb", "dn"])
    late = read_waves(setup["folder"] / "blocks_pfd1.txt", ["upb", "dn"])
    reset = (pulse_width(early, "upb", half, False, after) + pulse_width(late, "dn", half, True, after)) / 2
    return offset, reset, curve, minutes


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------

MODEL_SLOTS = 12     # REF0 phases a mode for the model's restart timing; the restart bench runs 24


def sweep_timing(slots):
    """Divider delay in mode 1, each mode's median restart delay (mode 0, mode 1) and each mode's
    restart points for the model, from the restart sweep's slots of each mode ({mode: slots}).

    The divider delay is the clock rise to DIV rise of the last edge before each REF0 rise, which
    must agree within 10 ps over the sweep. A restart delay is the first clock rise after REF0 to
    edge 0 of the restarted pattern (restart.slot_figures).
    """
    from hebedge import restart

    if sorted(slots) != [0, 1]:
        raise BenchError(f"restart sweeps of modes {sorted(slots)}, both 0 and 1 needed")
    delays = [slot["delay_s"] for slot in slots[1]]
    if not delays or np.ptp(delays) > 10e-12:
        raise BenchError(f"divider delays {np.round(np.array(delays) * 1e12, 1).tolist()} ps do not agree")
    points = {mode: restart.model_points(slots[mode]) for mode in (0, 1)}
    medians = tuple(float(np.median([edge0 for _, edge0, _ in points[mode]])) for mode in (0, 1))
    return float(np.mean(delays)), medians, (points[0], points[1])


def divider_delay(setup):
    """sweep_timing of a MODEL_SLOTS restart sweep in each mode, and its CPU-minutes."""
    from hebedge import restart

    minutes = 0.0
    slots = {}
    for mode in (1, 0):
        slots[mode], spent = restart.run_sweep(setup, mode, MODEL_SLOTS)
        minutes += spent
    return (*sweep_timing(slots), minutes)


# ----------------------------------------------------------------------------
# All blocks at one corner
# ----------------------------------------------------------------------------

FIELDS = ("corner", "vdd", "reference_hz", "coupling_gain", "shift_v", "trim_step_v", "threshold_error_v",
          "delay_rise_s", "delay_fall_s", "icp_vctrl_v", "icp_up_a", "icp_dn_a", "pfd_reset_s",
          "r1_ohm", "c1_f", "c2_f", "bands", "sampler_offset_s", "divider_delay_s",
          "comparator_sigma_v", "taps_v", "pfd_skew_s", "pfd_charge_c", "restart_delay_s", "restart_sweep")


def measure_all(setup):
    """Every block figure of the model at the set-up's corner, and CPU-minutes by deck."""
    # The block decks run in a folder of their own under HSPICE-compatible parsing, as signoff's
    # deck benches do, because ngspice then expands the kit's device subcircuits about ten
    # times faster.
    setup = dict(setup, folder=setup["folder"] / "blocks")
    setup["folder"].mkdir(parents=True, exist_ok=True)
    (setup["folder"] / ".spiceinit").write_text("set ngbehavior=hsa\n")
    setup["kit_cells"] = kit_cells(setup)
    minutes = {}

    curves, at_middle, minutes["vco"] = tuning_curves(setup)
    path, minutes["path"] = path_point(setup)
    taus, minutes["tau"] = threshold_tau(setup, dict.fromkeys("zhl", TRIM_NOMINAL), show=False)
    thresholds, minutes["thresholds"] = slicer_thresholds(setup, path, {name: taus[name] for name in COMPARATORS})
    edges, minutes["slicer"] = slicer_edges(setup, path, thresholds)
    comparators = comparator_figures(edges, path["inputs"], shift_volts(setup))
    spread, minutes["mismatch"] = comparator_sigma(setup)
    offset, reset, (skews, charges), minutes["sampler"] = sampler_deck(setup)
    delay, restarts, sweeps, minutes["divider"] = divider_delay(setup)

    values = {
        "corner": setup["name"],
        "vdd": setup["vdd"],
        "reference_hz": REFERENCE_HZ,
        "coupling_gain": path["inputs"]["zero"]["gain"],
        "shift_v": shift_volts(setup),
        **comparators,
        "icp_vctrl_v": ICP_VCTRL,
        "icp_up_a": path["icp_up_a"],
        "icp_dn_a": path["icp_dn_a"],
        "pfd_reset_s": reset,
        "r1_ohm": path["r1_ohm"],
        "c1_f": path["c1_f"],
        "c2_f": path["c2_f"],
        "bands": band_table(curves),
        "sampler_offset_s": offset,
        "divider_delay_s": delay,
        "restart_delay_s": restarts,
        "restart_sweep": sweeps,
        "pfd_skew_s": skews,
        "pfd_charge_c": charges,
        "comparator_sigma_v": spread,
        "taps_v": path["taps_v"],
    }
    values["bands"], minutes["kvco"] = lock_gains(setup, values)
    extras = {"curves": curves, "at_middle": at_middle, "vref_cp_v": path["vref_cp_v"], "inputs": path["inputs"], "edges": edges}
    return values, extras, minutes


def measure(setup):
    """model.Parameters for the set-up's corner, from short decks in the run folder's blocks/.

    The VCO runs over VCTRL_POINTS in every band, then in a pair 15 mV either side of each mode's
    lock voltage for the oscillator's gain there. Operating points of the reference path give the taps (vpreset at
    each tap code), the input means and the trim DAC step, a DC sweep gives the pump currents, and
    AC runs give the loop filter and the coupling at 20 MHz. Two sine runs at 0.64 and 0.96 Vpp
    separate each comparator's decision level from its rise and fall delays. Twenty mismatched
    comparators on one ramp give the threshold sigma. The pump charge is swept over the DIV to
    REFM skew and the sampler decision searched on it, and the divider's restart is swept over
    MODEL_SLOTS REF0 phases in both modes.
    """
    values, _, _ = measure_all(setup)
    return parameters(values)


def parameters(values):
    if sorted(values) != sorted(FIELDS):
        raise BenchError(f"block figures do not match the model's fields: {sorted(set(values) ^ set(FIELDS))}")
    return Parameters(**values)
