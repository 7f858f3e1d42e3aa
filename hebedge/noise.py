# ============================================================================
# noise.py    random-jitter estimate from device noise and sensitivities
# ============================================================================

import json
import re
import resource
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hebedge import measure

# ngspice has no periodic noise analysis and its devices are silent in
# transient, so every figure made here is an estimate.
ESTIMATE = ("estimate from .noise at frozen bias points and impulse sensitivity, "
            "not a noise simulation of the running loop")

BOLTZMANN       = 1.380649e-23
KELVIN          = 273.15
BAND_HZ         = (100e3, 50e6)
OUTPUT_HZ       = {0: 720e6, 1: 960e6}
VCTRL_WINDOW    = (0.5, 1.2)
VCTRL_MID       = 0.85
VCTRL_TOLERANCE = 0.05
EDGES           = 6
AMPLITUDE_V     = 0.4              # half of 0.8 Vpp
HIGH_PHASE      = np.pi / 6        # the +-A/2 edges cross 30 degrees from a zero crossing

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

SWEEP           = "dec 5 1e4 1e10"
STEPS_A_CYCLE   = 100
SETTLE_CYCLES   = 6
KICKS           = 24
KICK_SPACING    = 3                # cycles between kicks
KICK_CHARGE     = 1e-15
KICK_WIDTH      = 20e-12           # flat top, with 5 ps ramps
PHASE_POINTS    = 24
TUNE_CURRENT    = 2e-6
GATE_CURRENT    = 10e-9            # +-, into voff of two more copies
SEARCH_A        = 3e-6             # input current span of the threshold search
SEARCH_ROUNDS   = 5
SEARCH_POINTS   = 20
LOAD_F          = 25e-15
SLICER_LOAD_F   = 6e-15
RING_NODES      = ("ring1", "ring2", "ring3")

# Devices of the VCO that set the starving currents and the band plates' off
# gate (voff). They carry no signal of the cycle, so their noise is taken
# through the frequency sensitivity to pbias, nbias and voff and not through
# the impulse sensitivity.
BIAS_DEVICES = ("xmvi", "xrdeg", "xmclamp", "xrfloor", "xrclamp_top", "xrclamp_bot",
                "xmpdiode", "xmpcopy", "xmndiode")
PLATE_GATE_DEVICES = ("xmoffsrc", "xmoffref")
BIAS_GATES = ("pbias", "nbias", "voff")

FATAL = ("error", "timestep too small", "aborted", "singular matrix", "no such vector",
         "fatal", "could not find", "not available")


class NoiseError(RuntimeError):
    pass


@dataclass
class Noise:
    """Source densities at one corner; every one of them is an estimate."""
    corner: str
    temperature_k: float
    frequencies_hz: np.ndarray
    vco: dict                        # mode -> free-running VCO phase noise and its parts
    reference_s2_hz: float           # reference edge time, one-sided, flat below 60 MHz
    comparator_sigma_s: tuple        # (zero, high, low) rms edge time
    comparator_noise_v: tuple        # (zero, high, low) rms at the comparator input
    pump_a2_hz: np.ndarray           # pump output current in lock, duty included
    pump_duty: float
    r1_v2_hz: float
    minutes: float = 0.0
    note: str = ESTIMATE
    runs: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------

def run_deck(setup, name, body):
    """Run a deck through the corner's header and netlist on the default sparse solver; CPU-minutes.

    KLU gives wrong .noise results, so these decks never set `.option klu`.
    """
    folder = Path(setup["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    includes = [f'.include "{setup["header"]}"', f'.include "{setup["netlist"]}"']
    if setup.get("kit_cells"):
        includes.append(f'.include "{setup["kit_cells"]}"')
    deck.write_text("\n".join([f"* {name} at corner {setup['name']}", *includes, body, ".end", ""]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(done.stdout + done.stderr)
    minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    bad = [line for line in log.read_text().lower().splitlines()
           if any(word in line for word in FATAL) and "warning" not in line]
    if done.returncode != 0 or bad:
        raise NoiseError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return minutes


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, keyed by their names without v( )."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ngspice ASCII raw file") from None
    if count < 1 or points < 1:
        raise NoiseError(f"{path} holds no vectors")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: unreadable variable line {line!r}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise NoiseError(f"{path}: non-numeric value line {line!r}") from None
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: NaN or infinite value")
    return {name: table[:, k] for k, name in enumerate(names)}


MOSFET_NOISE = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[^.]+(?P<part>\.[^.]+)?$")


def device_of(name):
    """(instance path, part) of one per-device noise vector, part '' for its total, or None."""
    found = MOSFET_NOISE.match(name)
    if found:
        return found.group("path"), (found.group("part") or "")[1:]
    if name.startswith("onoise_r."):
        rest = name[len("onoise_r."):]
        part = ""
        for suffix in ("_1overf", "_thermal"):
            if rest.endswith(suffix):
                rest, part = rest[:-len(suffix)], suffix[1:]
        path = rest.rsplit(".", 1)[0] if "." in rest else rest
        return path, part
    return None


def device_densities(vectors):
    """Squared output density of every device, and of its flicker part, keyed by instance path."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("noise output lacks frequency or onoise_spectrum")
    totals, flicker = {}, {}
    for name, values in vectors.items():
        found = device_of(name)
        if not found:
            continue
        path, part = found
        if part == "":
            totals[path] = totals.get(path, 0) + values ** 2
        elif part == "1overf":
            flicker[path] = flicker.get(path, 0) + values ** 2
    if not totals:
        raise NoiseError("noise output holds no device contributions (run .noise with a summary count)")
    whole = vectors["onoise_spectrum"] ** 2
    parts = sum(totals.values())
    if np.any(np.abs(parts - whole) > 0.02 * whole + 1e-60):
        raise NoiseError("device contributions do not add up to the output noise")
    return vectors["frequency"], totals, flicker


def negative_check(vectors, where):
    """The kit gives some fully-on devices negative thermal noise; a density must never fall below zero."""
    for name, values in vectors.items():
        if name.startswith("onoise") and np.any(values < 0):
            raise NoiseError(f"{where}: negative noise density in {name}")


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------

def lock_point(parameters, mode):
    """Band and control voltage of the measured tuning curves nearest mid-window at the mode's frequency."""
    target = OUTPUT_HZ[mode]
    best = None
    for (curve_mode, band), (vctrl, frequency) in parameters.bands.items():
        if curve_mode != mode:
            continue
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        order = np.argsort(frequency)
        if not frequency[order[0]] <= target <= frequency[order[-1]]:
            continue
        voltage = float(np.interp(target, frequency[order], vctrl[order]))
        if not VCTRL_WINDOW[0] <= voltage <= VCTRL_WINDOW[1]:
            continue
        if best is None or abs(voltage - VCTRL_MID) < abs(best[1] - VCTRL_MID):
            best = (band, voltage)
    if best is None:
        raise NoiseError(f"no measured band reaches {target / 1e6:.0f} MHz inside the control window")
    return best


def lock_points(parameters):
    """The lock point of each mode, by the model's band search where the model is present."""
    try:
        from hebedge import model
        search, voltage = model.band_search, model.lock_voltage
    except (ImportError, AttributeError):
        return {mode: lock_point(parameters, mode) for mode in (1, 0)}
    points = {}
    for mode in (1, 0):
        band, _, _ = search(parameters, mode)
        points[mode] = (band, float(voltage(parameters, mode, band)))
    return points


def band_bits(band):
    if not 0 <= band < 8:
        raise NoiseError(f"band {band} is outside 3 bits")
    return [(band >> bit) & 1 for bit in (2, 1, 0)]


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def kick_schedule(period, start, count=KICKS, spacing=KICK_SPACING):
    """Kick times and nodes, one node after another, at golden-ratio fractions of a cycle."""
    golden = (np.sqrt(5) - 1) / 2
    times = [start + (k * spacing + (k * golden) % 1.0) * period for k in range(count)]
    return [(t, RING_NODES[k % 3]) for k, t in enumerate(times)]


def kick_source(node, kicks, charge=KICK_CHARGE, width=KICK_WIDTH, copy="xkick"):
    ramp = 5e-12
    amplitude = charge / (width + ramp)
    points = ["0 0"]
    for start, target in kicks:
        if target != node:
            continue
        begin = start - (width + 2 * ramp) / 2
        points += [f"{begin:.6e} 0", f"{begin + ramp:.6e} {amplitude:.6e}",
                   f"{begin + ramp + width:.6e} {amplitude:.6e}", f"{begin + 2 * ramp + width:.6e} 0"]
    return f"Ikick_{node} 0 {copy}.{node} PWL({' '.join(points)})"


def isf_from_edges(reference, kicked, kicks, charge, period):
    """Phase sensitivity h (rad/C) of each kick and its phase in the kicked node's own cycle.

    reference and kicked map (node, 'rise' or 'fall') to crossing times. The shift of kick k
    is the change of the mean kicked-minus-reference crossing delay over the half cycle
    before kick k+1 against the half cycle before kick k. A charge that advances the
    crossings gives a positive h = -2 pi shift / (period charge). The phase is measured
    from the kicked node's last rise, as a fraction of a cycle.
    """
    if charge == 0 or period <= 0:
        raise NoiseError("kick charge and period must be non-zero")
    if len(kicks) < 2:
        raise NoiseError("fewer than two kicks")

    def delay_before(moment):
        delays = []
        for key, kicked_times in kicked.items():
            reference_times = np.asarray(reference.get(key, []))
            kicked_times = np.asarray(kicked_times)
            chosen = kicked_times[(kicked_times < moment) & (kicked_times >= moment - period / 2)]
            if chosen.size == 0 or reference_times.size == 0:
                continue
            nearest = reference_times[np.abs(reference_times[:, None] - chosen[None, :]).argmin(axis=0)]
            delays.extend(chosen - nearest)
        if not delays:
            raise NoiseError(f"no crossings in the half cycle before {moment:.4g} s")
        return float(np.mean(delays))

    moments = [t for t, _ in kicks] + [kicks[-1][0] + KICK_SPACING * period]
    delays = [delay_before(moment) for moment in moments]
    phases, sensitivity = [], []
    for k, (moment, node) in enumerate(kicks):
        rises = np.asarray(kicked.get((node, "rise"), []))
        earlier = rises[rises <= moment]
        if earlier.size == 0:
            raise NoiseError(f"no rise of {node} before the kick at {moment:.4g} s")
        phases.append(((moment - earlier[-1]) / period) % 1.0)
        shift = delays[k + 1] - delays[k]
        sensitivity.append(-2 * np.pi * shift / (period * charge))
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivity)[order]


def isf_at(phases, sensitivity, phase):
    """Periodic linear interpolation of the measured sensitivity at a fraction of a cycle."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    values = np.concatenate([sensitivity] * 3)
    return np.interp(np.mod(phase, 1.0), wrapped, values)


def last_rise_phase(rises, moment, period):
    earlier = np.asarray(rises)[np.asarray(rises) <= moment]
    if earlier.size == 0:
        raise NoiseError(f"no rise before {moment:.4g} s")
    return ((moment - earlier[-1]) / period) % 1.0


def bias_sensitivity(pairs):
    """Frequency sensitivity (Hz/V) to pbias, nbias and voff from three pairs of steady segments.

    Each segment is the (frequency, pbias, nbias, voff) mean of one window, and each pair
    (before, after) is one perturbation. All three gates are solved together, because a
    pbias step also moves voff through the plate gate's mirror.
    """
    if len(pairs) != len(BIAS_GATES):
        raise NoiseError(f"{len(pairs)} bias perturbations for {len(BIAS_GATES)} gates")
    rows, change = [], []
    for before, after in pairs:
        before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
        if before.shape != (4,) or after.shape != (4,) or not np.all(np.isfinite([*before, *after])):
            raise NoiseError("a bias segment is not four finite means")
        rows.append(after[1:] - before[1:])
        change.append(after[0] - before[0])
    matrix = np.array(rows)
    lengths = np.linalg.norm(matrix, axis=1)
    if np.any(lengths == 0) or np.linalg.svd(matrix / lengths[:, None], compute_uv=False)[-1] < 1e-3:
        raise NoiseError("bias perturbations did not move the bias gates independently")
    k_p, k_n, k_off = np.linalg.solve(matrix, np.array(change))
    return float(k_p), float(k_n), float(k_off)


def steady_segment(table, copy, start, end, level):
    """(frequency, pbias, nbias, voff) of one copy over the last two thirds of a window."""
    rises = measure.edge_times(table["time"], table[f"{copy}.ring1"], level, "rise")
    inside = rises[(rises > start + (end - start) / 3) & (rises < end)]
    if inside.size < 4:
        raise NoiseError(f"{copy}: too few cycles in a bias segment")
    window = (table["time"] >= inside[0]) & (table["time"] <= inside[-1])
    weights = np.gradient(table["time"])[window]
    means = [np.average(table[f"{copy}.{node}"][window], weights=weights) for node in BIAS_GATES]
    return [(inside.size - 1) / (inside[-1] - inside[0]), *means]


# ----------------------------------------------------------------------------
# Ring and its bias
# ----------------------------------------------------------------------------

def oscillator_lines(vdd, band, vctrl, copies):
    lines = [f"Vdd vdd 0 {vdd:.6g}", f"Vctrl vctrl 0 dc {vctrl:.6g} ac 1"]
    for bit, value in zip((2, 1, 0), band_bits(band)):
        lines.append(f"Vb{bit} b{bit} 0 {vdd * value:.6g}")
    for copy in copies:
        lines += [f"{copy} vctrl b2 b1 b0 out_{copy} vdd 0 vco",
                  f"Cl_{copy} out_{copy} 0 {LOAD_F:.3g} $ divider clock and output driver inputs, estimate"]
    return lines


def measure_ring(setup, mode, band, vctrl, period_guess):
    """ISF from kicks, bias-gate sensitivity, and ring voltages at points along one cycle.

    The two voff copies carry a fixed current either way from the start and are compared
    over the same window, so the ring's own settling drops out of their difference. At tt
    and 960 MHz that settling, mostly voff's own, moved the frequency 0.75 MHz over the
    first 100 ns, against 0.67 MHz between the two copies.
    """
    vdd = setup["vdd"]
    step = period_guess / STEPS_A_CYCLE
    first = SETTLE_CYCLES * period_guess
    kicks = kick_schedule(period_guess, first + 4 * period_guess)
    stop = kicks[-1][0] + (KICK_SPACING + 1) * period_guess
    third = (stop - first) / 3
    n_step, p_step = first + third, first + 2 * third
    copies = ("xvco", "xkick", "xtune", "xgate_up", "xgate_down")
    saved = [f"v({copy}.{node})" for copy in copies[:2] for node in RING_NODES]
    saved += [f"v({copy}.{node})" for copy in copies[2:] for node in ("ring1", *BIAS_GATES)]
    name = f"noise_ring_m{mode}"
    body = "\n".join([
        *oscillator_lines(vdd, band, vctrl, copies),
        *[kick_source(node, kicks) for node in RING_NODES],
        f"Itune_n 0 xtune.nbias PWL(0 0 {n_step:.6e} 0 {n_step + 1e-10:.6e} {TUNE_CURRENT:.3g})",
        f"Itune_p 0 xtune.pbias PWL(0 0 {p_step:.6e} 0 {p_step + 1e-10:.6e} {TUNE_CURRENT:.3g})",
        f"Igate_up 0 xgate_up.voff dc {GATE_CURRENT:.3g}",
        f"Igate_down xgate_down.voff 0 dc {GATE_CURRENT:.3g}",
        ".ic " + " ".join(f"v({copy}.ring1)=0" for copy in copies),
        ".options num_threads=1",
        ".control",
        "set wr_singlescale",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {name}.txt {' '.join(saved)}",
        ".endc",
    ])
    minutes = run_deck(setup, name, body)
    table = measure.read_table(Path(setup["folder"]) / f"{name}.txt", [s[2:-1] for s in saved])
    level = vdd / 2

    def edges(copy):
        return {(node, direction): measure.edge_times(table["time"], table[f"{copy}.{node}"], level, direction)
                for node in RING_NODES for direction in ("rise", "fall")}

    reference, kicked = edges("xvco"), edges("xkick")
    rises = reference[("ring1", "rise")]
    settled = rises[(rises > first) & (rises < kicks[0][0])]
    if settled.size < 3:
        raise NoiseError(f"{name}: the ring made fewer than three cycles before the first kick")
    period = float(np.mean(np.diff(settled)))
    phases, sensitivity = isf_from_edges(reference, kicked, kicks, KICK_CHARGE, period)

    # bias gate sensitivity
    base, step_n, step_p = (steady_segment(table, "xtune", start, end, level)
                            for start, end in ((first, n_step), (n_step, p_step), (p_step, stop)))
    gate_up, gate_down = (steady_segment(table, copy, first, stop, level) for copy in ("xgate_up", "xgate_down"))
    k_p, k_n, k_off = bias_sensitivity([(base, step_n), (base, step_p), (gate_down, gate_up)])

    # frozen points over the last settled cycle
    anchor = settled[-2]
    points = []
    for k in range(PHASE_POINTS):
        moment = anchor + (k + 0.5) / PHASE_POINTS * period
        voltages = [float(np.interp(moment, table["time"], table[f"xvco.{node}"])) for node in RING_NODES]
        weights = [float(isf_at(phases, sensitivity, last_rise_phase(reference[(node, "rise")], moment, period)))
                   for node in RING_NODES]
        points.append((voltages, weights))
    return {"period_s": period, "isf_phase": phases, "isf_rad_per_c": sensitivity,
            "k_pbias_hz_v": k_p, "k_nbias_hz_v": k_n, "k_voff_hz_v": k_off, "points": points,
            "minutes": minutes}


def frozen_ring_noise(setup, mode, band, vctrl, ring):
    """.noise of the ISF-weighted ring node currents at each frozen point, and of the bias gates.

    The densities are averaged over the cycle. That is exact for white noise, but for
    flicker noise only the cycle mean of the weighted current upconverts, and its square
    is never more than the mean square used here, so the ring's flicker term reads high.
    Returns the sweep, each device's free-running phase density and the density at voff.
    """
    name = f"noise_frozen_m{mode}"
    lines = [*oscillator_lines(setup["vdd"], band, vctrl, ("xvco",))]
    lines += [f"Vf{k} xvco.{node} 0 dc 0" for k, node in enumerate(RING_NODES, 1)]
    lines += ["H1 sum1 0 Vf1 1", "H2 sum2 sum1 Vf2 1", "H3 rate sum2 Vf3 1",
              f"Ep pterm 0 xvco.pbias 0 {ring['k_pbias_hz_v']:.6g}",
              f"En nterm pterm xvco.nbias 0 {ring['k_nbias_hz_v']:.6g}",
              f"Eg frequency nterm xvco.voff 0 {ring['k_voff_hz_v']:.6g}",
              ".options num_threads=1", ".control", "set filetype=ascii"]
    for k, (voltages, weights) in enumerate(ring["points"]):
        for index, (voltage, weight) in enumerate(zip(voltages, weights), 1):
            lines += [f"alter vf{index} dc={voltage:.6g}", f"alter h{index} gain={weight:.6g}"]
        lines += [f"noise v(rate) Vctrl {SWEEP} 1", "setplot previous", f"write {name}_{k}.raw"]

    # bias gates at the last frozen point
    lines += [f"noise v(frequency) Vctrl {SWEEP} 1", "setplot previous", f"write {name}_bias.raw",
              f"noise v(xvco.voff) Vctrl {SWEEP} 1", "setplot previous", f"write {name}_voff.raw", ".endc"]
    minutes = run_deck(setup, name, "\n".join(lines))
    folder = Path(setup["folder"])

    point_totals = []
    for k in range(len(ring["points"])):
        vectors = read_raw(folder / f"{name}_{k}.raw")
        negative_check(vectors, name)
        frequencies, totals, _ = device_densities(vectors)
        point_totals.append(totals)
    vectors = read_raw(folder / f"{name}_bias.raw")
    negative_check(vectors, name)
    bias_frequencies, gate_totals, _ = device_densities(vectors)
    vectors = read_raw(folder / f"{name}_voff.raw")
    negative_check(vectors, name)
    voff_frequencies, _, _ = device_densities(vectors)
    if not (np.allclose(bias_frequencies, frequencies) and np.allclose(voff_frequencies, frequencies)):
        raise NoiseError(f"{name}: sweeps differ")
    devices = vco_devices(frequencies, point_totals, gate_totals)
    return frequencies, devices, vectors["onoise_spectrum"] ** 2, minutes


def group_of(path):
    """'bias', 'plate_gate' or 'ring' for a device's instance path."""
    device = path.rsplit(".", 1)[-1]
    if device.startswith(PLATE_GATE_DEVICES):
        return "plate_gate"
    if device.startswith(BIAS_DEVICES):
        return "bias"
    return "ring"


def is_bias(path):
    return group_of(path) == "bias"


def vco_devices(frequencies, point_totals, gate_totals):
    """Free-running phase density (rad^2/Hz) of every VCO device, each from one run only.

    point_totals holds the squared rate densities (rad^2/s^2/Hz) of the frozen points and
    gate_totals the squared frequency densities (Hz^2/Hz) of the bias gates' run. Ring
    devices are averaged over the points. Bias and plate-gate devices are taken from the
    gates' run alone, and their share in the frozen points is dropped.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if not point_totals:
        raise NoiseError("no frozen points")
    if np.any(frequencies <= 0):
        raise NoiseError("noise sweep has a frequency at or below zero")
    ring = {}
    for totals in point_totals:
        for path, density in totals.items():
            if group_of(path) == "ring":
                ring[path] = ring.get(path, 0) + np.asarray(density, dtype=float) / len(point_totals)
    gates = {path: np.asarray(density, dtype=float) for path, density in gate_totals.items()
             if group_of(path) != "ring"}
    for group, what in (("bias", "VCO bias"), ("plate_gate", "band-plate gate")):
        if not any(group_of(path) == group for path in gates):
            raise NoiseError(f"no {what} device in the noise output")
    if not ring:
        raise NoiseError("no ring device in the noise output")

    # rad^2/s^2/Hz and Hz^2/Hz to free-running phase, rad^2/Hz
    devices = {path: density / (2 * np.pi * frequencies) ** 2 for path, density in ring.items()}
    devices.update({path: density / frequencies ** 2 for path, density in gates.items()})
    return devices


def split_vco(devices):
    """Phase densities of the ring, bias and plate-gate devices."""
    parts = {}
    for path, density in devices.items():
        group = group_of(path)
        parts[group] = parts.get(group, 0) + np.asarray(density, dtype=float)
    missing = [group for group in ("ring", "bias", "plate_gate") if group not in parts]
    if missing:
        raise NoiseError(f"no VCO device in the group {', '.join(missing)}")
    return parts["ring"], parts["bias"], parts["plate_gate"]


# ----------------------------------------------------------------------------
# Comparators
# ----------------------------------------------------------------------------

def comparator_noise(setup, reference_hz):
    """Input-referred noise of each comparator at its decision point, as rms edge time.

    A noiseless DC current into each comparator input moves it onto its own threshold,
    because the AC coupling holds the input's DC at its bias tap. The output noise above
    100 kHz is referred to the generator through the gain at the reference frequency and
    divided by the generator's sine slope at 0.8 Vpp (30 degrees off a zero crossing for
    the +-A/2 comparators).
    """
    from hebedge import refpath
    inputs = refpath.INPUTS
    outputs = {"zero": "cz", "high": "ch", "low": "cl"}
    vdd = setup["vdd"]
    folder = Path(setup["folder"])
    circuit = [f"Vdd vdd 0 {vdd:.6g}", "Vsine emf 0 dc 0 ac 1", "Rsource emf refin 50",
               "Cpad refin 0 1p $ pad and ESD, estimate"]
    for name in "zhl":
        for bit in range(6, -1, -1):
            circuit.append(f"Vt{name}{bit} t{name}{bit} 0 {vdd if bit == 6 else 0:.6g}")
    circuit += ["Vtap1 tap1 0 0", f"Vtap0 tap0 0 {vdd:.6g}", *comparator_path(refpath.reference_path(), outputs)]
    nodes = sorted(set(inputs.values()))
    circuit += [f"Iadj{k} 0 {node} dc 0" for k, node in enumerate(nodes)]
    circuit += [".options num_threads=1"]
    source = {which: f"iadj{nodes.index(inputs[which])}" for which in outputs}

    # Each round narrows the bracket to two sweep steps around the crossing. Values go
    # through shell variables into the constant plot, because every analysis makes a new
    # current plot.
    control = [".control", "set filetype=ascii", "set wr_singlescale", "setplot const",
               f"let half = {vdd / 2:.6g}"]
    for which, output in outputs.items():
        control += [f"let low = {-SEARCH_A:.3e}", f"let high = {SEARCH_A:.3e}"]
        for stage in range(SEARCH_ROUNDS):
            control += [f"let width = (high - low)/{SEARCH_POINTS}",
                        f"dc {source[which]} $&low $&high $&width"]
            if stage == 0:
                control.append(f"wrdata noise_cmp_{which}_sweep.txt v({output})")
            control += [f"meas dc crossing when v({output})=$&half", "set found = $&crossing",
                        "destroy all", "setplot const",
                        "let low = $found - width", "let high = $found + width"]
        control += ["let middle = (low + high)/2", f"alter {source[which]} dc = $&middle",
                    "op", f"echo level_{which} = $&{output}",
                    f"ac lin 1 {reference_hz:.6g} {reference_hz:.6g}",
                    f"let gain = mag(v({output}))", f"echo gain_{which} = $&gain",
                    f"noise v({output}) Vsine {SWEEP} 1", "setplot previous", f"write noise_cmp_{which}.raw",
                    "destroy all", "setplot const", f"alter {source[which]} dc = 0"]
    minutes = run_deck(setup, "noise_comparators", "\n".join(circuit + control + [".endc"]))
    for which, output in outputs.items():
        table = measure.read_table(folder / f"noise_cmp_{which}_sweep.txt", [output])
        threshold_crossing(table["time"], table[output], vdd / 2, f"comparator {which}")

    sigmas = {}
    log = (folder / "noise_comparators.log").read_text()
    for which, output in outputs.items():
        level, gain = _printed(log, f"level_{which}"), _printed(log, f"gain_{which}")
        if not 0.1 * vdd < level < 0.9 * vdd:
            raise NoiseError(f"comparator {which} is not at its decision point ({level:.3g} V)")
        vectors = read_raw(folder / f"noise_cmp_{which}.raw")
        negative_check(vectors, f"comparator {which}")
        frequencies = vectors["frequency"]
        above = frequencies >= BAND_HZ[0]
        variance = np.trapezoid(vectors["onoise_spectrum"][above] ** 2, frequencies[above]) / gain ** 2
        slope = 2 * np.pi * reference_hz * AMPLITUDE_V * (1.0 if which == "zero" else np.cos(HIGH_PHASE))
        sigmas[which] = float(np.sqrt(variance) / slope)
    return sigmas, minutes


def comparator_path(lines, outputs):
    """The reference path up to the comparator outputs, each loaded by a capacitor.

    The edge combiner's one-shots slow every DC point about fivefold at ff_cold, and its
    input gates are a few femtofarads, so it and the stages after it are replaced by that
    load. Wire capacitors left on removed nodes are dropped with them.
    """
    removed = ("xcombiner", "xpfd", "xbb", "xbuf_")
    kept = [line for line in lines if not line.split()[0].lower().startswith(removed)]
    used = set()
    for line in kept:
        if not line.split()[0].lower().startswith("c"):
            used.update(line.split("$")[0].split()[1:])
    kept = [line for line in kept
            if not line.split()[0].lower().startswith("c") or line.split()[1] in used]
    kept += [f"Cl_{output} {output} 0 {SLICER_LOAD_F * 1e15:.3g}f $ combiner and status buffer inputs, estimate"
             for output in outputs.values()]
    return kept


def threshold_crossing(inputs, outputs, level, what):
    """The one input value where a swept output crosses level."""
    found = np.concatenate([measure.edge_times(inputs, outputs, level, direction) for direction in ("rise", "fall")])
    if found.size != 1:
        raise NoiseError(f"{what}: {found.size} output crossings over the input sweep")
    return float(found[0])


def _printed(log, name):
    for line in log.splitlines():
        if line.strip().lower().startswith(name.lower() + " ="):
            try:
                return float(line.split("=")[1].split()[0])
            except (IndexError, ValueError):
                break
    raise NoiseError(f"no printed value of {name}")


def slope_at_input(parameters, which):
    """Sine slope (V/s) at a comparator input for 0.8 Vpp at the generator."""
    angle = 0.0 if which == "zero" else HIGH_PHASE
    return 2 * np.pi * parameters.reference_hz * AMPLITUDE_V * parameters.coupling_gain * np.cos(angle)


def reference_density(sigmas, reference_hz):
    """One-sided density (s^2/Hz) of the reference edge time from per-edge rms times.

    Edges are taken as independent, two per comparator a cycle, so their variance spreads
    flat up to half the mean update rate.
    """
    zero, high, low = sigmas
    variance = (2 * zero ** 2 + 2 * high ** 2 + 2 * low ** 2) / EDGES
    return 2 * variance / (EDGES * reference_hz)


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------

def pump_noise(setup, vctrl, duty):
    """Output current noise of the pump with both sources on, scaled to the duty in lock.

    The white part scales with the duty and the flicker part with its square, because a
    slow fluctuation is chopped by the same pulse train.
    """
    vdd = setup["vdd"]
    body = "\n".join([
        f"Vdd vdd 0 {vdd:.6g}", f"Vref_cp vref_cp 0 {vdd / 4:.6g}",
        f"Vup up 0 {vdd:.6g}", "Vupb upb 0 0", f"Vdn dn 0 {vdd:.6g}", "Vdnb dnb 0 0",
        "Vicp1 icp1 0 0", f"Vicp0 icp0 0 {vdd:.6g}", "Vpreset preset 0 0", f"Vpre vpreset 0 {VCTRL_MID}",
        f"Vhold vctrl 0 dc {vctrl:.6g} ac 1",
        "xcp up upb dn dnb vref_cp icp1 icp0 preset vpreset vctrl vdd 0 chargepump",
        "Hout current 0 Vhold 1",
        ".options num_threads=1", ".control", "set filetype=ascii",
        f"noise v(current) Vhold {SWEEP} 1", "setplot previous", "write noise_pump.raw", ".endc"])
    minutes = run_deck(setup, "noise_pump", body)
    vectors = read_raw(Path(setup["folder"]) / "noise_pump.raw")
    negative_check(vectors, "pump")
    frequencies, totals, flicker = device_densities(vectors)
    whole = sum(totals.values())
    slow = sum(flicker.values()) if flicker else np.zeros_like(whole)
    return frequencies, duty_scaled(whole, slow, duty), minutes


def duty_scaled(whole, flicker, duty):
    """Density of a source switched on for a fraction duty: d (S - S_flicker) + d^2 S_flicker."""
    whole = np.asarray(whole, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    return duty * (whole - flicker) + duty ** 2 * flicker


# ----------------------------------------------------------------------------
# Whole corner
# ----------------------------------------------------------------------------

def corner_temperature(header):
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".temp":
            return float(fields[1]) + KELVIN
    raise NoiseError(f"no .temp line in {header}")


def measure_noise(setup, parameters, points=None):
    """Noise sources of the loop at one corner, from .noise and kicked transients.

    VCO: S_phi(f) = <(sum_k h_k i_k)^2>_cycle / (2 pi f)^2 for the ring devices, with the
    ISF h_k (rad/C) of each ring node from charge kicks and the node currents i_k from
    .noise at frozen points of one cycle, plus S_f / f^2 for the bias and plate-gate devices,
    with S_f the density of K_p v(pbias) + K_n v(nbias) + K_off v(voff). Comparators: rms
    edge time at the decision point. Pump: output current with both sources on, times the
    duty in lock. R1: 4kTR.
    points gives {mode: (band, vctrl)}; without it the model's band search chooses them.
    """
    started = time.monotonic()
    temperature = corner_temperature(setup["header"])
    points = points or lock_points(parameters)
    vco, runs = {}, {}
    minutes = 0.0
    frequencies = None
    for mode in (1, 0):
        band, vctrl = points[mode]
        ring = measure_ring(setup, mode, band, vctrl, 1 / OUTPUT_HZ[mode])
        freqs, devices, voff_density, frozen_minutes = frozen_ring_noise(setup, mode, band, vctrl, ring)
        if frequencies is not None and not np.allclose(freqs, frequencies):
            raise NoiseError("noise sweeps differ between runs")
        frequencies = freqs
        ring_part, bias_part, gate_part = split_vco(devices)
        vco[mode] = {"band": band, "vctrl_v": vctrl, "frequency_hz": 1 / ring["period_s"],
                     "ring": ring_part, "bias": bias_part, "plate_gate": gate_part, "devices": devices,
                     "voff_v2_hz": voff_density,
                     "isf_phase": ring["isf_phase"], "isf_rad_per_c": ring["isf_rad_per_c"],
                     "k_pbias_hz_v": ring["k_pbias_hz_v"], "k_nbias_hz_v": ring["k_nbias_hz_v"],
                     "k_voff_hz_v": ring["k_voff_hz_v"]}
        minutes += ring["minutes"] + frozen_minutes

    sigmas, comparator_minutes = comparator_noise(setup, parameters.reference_hz)
    duty = parameters.pfd_reset_s * EDGES * parameters.reference_hz
    pump_frequencies, pump_density, pump_minutes = pump_noise(setup, vco[1]["vctrl_v"], duty)
    if not np.allclose(pump_frequencies, frequencies):
        raise NoiseError("pump sweep differs from the ring sweep")
    minutes += comparator_minutes + pump_minutes
    runs["wall_minutes"] = (time.monotonic() - started) / 60
    return Noise(corner=setup["name"], temperature_k=temperature, frequencies_hz=frequencies, vco=vco,
                 reference_s2_hz=reference_density((sigmas["zero"], sigmas["high"], sigmas["low"]),
                                                   parameters.reference_hz),
                 comparator_sigma_s=(sigmas["zero"], sigmas["high"], sigmas["low"]),
                 comparator_noise_v=tuple(sigmas[which] * slope_at_input(parameters, which)
                                          for which in ("zero", "high", "low")),
                 pump_a2_hz=pump_density, pump_duty=duty,
                 r1_v2_hz=4 * BOLTZMANN * temperature * parameters.r1_ohm,
                 minutes=minutes, runs=runs)


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def integrate(frequencies, density, band=BAND_HZ):
    """Integral of a density over band, trapezoids on a fine log grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if band[0] <= 0 or band[1] <= band[0]:
        raise NoiseError(f"bad band {band}")
    if frequencies[0] > band[0] * (1 + 1e-9) or frequencies[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the density does not cover the band")
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    grid = np.unique(np.concatenate([[band[0], band[1]], frequencies[inside]]))
    values = np.interp(grid, frequencies, density)
    return float(np.trapezoid(values, grid))


def log_interp(grid, frequencies, density):
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        return np.interp(grid, frequencies, density)
    return np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))


def source_densities(noise, mode, grid):
    """Input densities at the loop's noise inputs: reference time, VCO phase, pump current, R1 voltage."""
    if mode not in noise.vco:
        raise NoiseError(f"no VCO noise measured for mode {mode}")
    vco = noise.vco[mode]
    missing = [key for key in ("ring", "bias", "plate_gate") if key not in vco]
    if missing:
        raise NoiseError(f"VCO noise of mode {mode} lacks {', '.join(missing)}")
    return {
        "ring": ("vco", log_interp(grid, noise.frequencies_hz, vco["ring"])),
        "vco_bias": ("vco", log_interp(grid, noise.frequencies_hz, vco["bias"])),
        "plate_gate": ("vco", log_interp(grid, noise.frequencies_hz, vco["plate_gate"])),
        "comparator": ("reference", np.full_like(grid, noise.reference_s2_hz)),
        "pump": ("pump", log_interp(grid, noise.frequencies_hz, noise.pump_a2_hz)),
        "r1": ("r1", np.full_like(grid, noise.r1_v2_hz)),
    }


def random_jitter(parameters, noise, mode, band, vctrl, transfer=None, points=600):
    """Integrated rms jitter (s) of the output, 100 kHz to 50 MHz, an estimate.

    S_out(f) = sum over sources of |H_src(f)|^2 S_src(f), with H from transfer() to output
    phase in radians, and rj = sqrt(integral of S_out) / (2 pi f_out). Returns rj, each
    source's share of the variance, and the output phase densities by source with their
    frequencies under 'frequency_hz'.
    """
    if transfer is None:
        from hebedge.model import transfer
    if mode not in OUTPUT_HZ:
        raise NoiseError(f"mode {mode} is not 0 or 1")
    measured = noise.vco.get(mode)
    if measured is None:
        raise NoiseError(f"no VCO noise measured for mode {mode}")
    if measured["band"] != band or abs(measured["vctrl_v"] - vctrl) > VCTRL_TOLERANCE:
        raise NoiseError(f"VCO noise of mode {mode} was measured in band {measured['band']} at "
                         f"{measured['vctrl_v']:.3f} V, not band {band} at {vctrl:.3f} V")
    grid = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), points)
    gains = transfer(parameters, mode, band, vctrl, grid)
    psd = {"frequency_hz": grid}
    variance = {}
    for source, (entry, density) in source_densities(noise, mode, grid).items():
        if entry not in gains:
            raise NoiseError(f"transfer lacks the {entry!r} entry")
        gain = np.asarray(gains[entry])
        if gain.shape != grid.shape or not np.all(np.isfinite(gain)):
            raise NoiseError(f"transfer {entry!r} is not a finite array over the grid")
        psd[source] = np.abs(gain) ** 2 * density
        variance[source] = integrate(grid, psd[source])
    total = sum(variance.values())
    if not total > 0:
        raise NoiseError("no noise integrated")
    rj = np.sqrt(total) / (2 * np.pi * OUTPUT_HZ[mode])
    shares = {source: value / total for source, value in variance.items()}
    return float(rj), shares, psd


# ----------------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------------

RESULTS = "noise_results.json"


def write_results(folder, noise, jitter):
    """Write the corner's densities and, for each mode, (rj, shares, psd) from random_jitter."""
    def listed(value):
        return np.asarray(value, dtype=float).tolist()

    data = {
        "note": noise.note, "corner": noise.corner, "temperature_k": noise.temperature_k,
        "minutes": noise.minutes, "frequencies_hz": listed(noise.frequencies_hz),
        "vco": {str(mode): {"band": entry["band"], "vctrl_v": entry["vctrl_v"],
                            "frequency_hz": entry["frequency_hz"], "ring": listed(entry["ring"]),
                            "bias": listed(entry["bias"]), "plate_gate": listed(entry["plate_gate"]),
                            "voff_v2_hz": listed(entry["voff_v2_hz"]),
                            **{key: entry[key] for key in ("k_pbias_hz_v", "k_nbias_hz_v", "k_voff_hz_v")}}
                for mode, entry in noise.vco.items()},
        "reference_s2_hz": noise.reference_s2_hz, "comparator_sigma_s": list(noise.comparator_sigma_s),
        "pump_a2_hz": listed(noise.pump_a2_hz), "pump_duty": noise.pump_duty, "r1_v2_hz": noise.r1_v2_hz,
        "jitter": {str(mode): {"rj_s": rj, "shares": shares,
                               "psd": {source: listed(values) for source, values in psd.items()}}
                   for mode, (rj, shares, psd) in jitter.items()},
    }
    path = Path(folder) / RESULTS
    path.write_text(json.dumps(data, indent=1))
    return path


def read_results(folder):
    path = Path(folder) / RESULTS
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path} is not valid JSON: {error}") from None
    for key in ("note", "corner", "frequencies_hz", "vco", "jitter"):
        if key not in data:
            raise NoiseError(f"{path} lacks {key!r}")
    return data
