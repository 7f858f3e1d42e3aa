# ============================================================================
# balance.py    trim codes that balance each comparator's edges
# ============================================================================

import math

import numpy as np

from hebedge import blocks, model
from hebedge.decks import BenchError, kit_cells, simulate

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# Calibration zeroes the late count of a comparator's rising edge less that of
# its falling edge, so it places the two REFM rises exactly a third of the
# cycle apart, the comparator's rise and fall delays included. The REFM
# catcher is shared by all six edges and the six arbiters are copies of one
# circuit, so on the schematic the gap at REFM is the gap the samplers see.
EDGES          = {"high": (1, 2), "low": (4, 5)}    # REFM rises, earlier then later in the cycle
GAP            = blocks.PERIOD / 3
TRIAL_STEP     = 8              # codes between the two trial runs
OFFSET_V       = 0.010          # offset against the trim at either end, at the comparator input
MODE           = 1
TRIMMED        = ("high", "low")


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def gap_error(times, comparator):
    """Later less earlier REFM rise of the comparator, less a third of the cycle, folded into one cycle."""
    if comparator not in EDGES:
        raise BenchError(f"no edge pair for the {comparator} comparator")
    first, second = EDGES[comparator]
    if len(times) != 6 or not all(math.isfinite(t) for t in times):
        raise BenchError(f"six finite REFM rises needed, got {times}")
    return (times[second] - times[first]) % blocks.PERIOD - GAP


def balance_code(trials, comparator):
    """Code of zero gap error by a straight line through two (code, error) trials.

    A higher code raises the threshold, which shortens the +A/2 comparator's high time and
    lengthens the -A/2 comparator's low time, so the error must fall with the code for +A/2 and
    rise for -A/2.
    """
    if len(trials) != 2:
        raise BenchError(f"two trial codes needed, got {len(trials)}")
    (c0, e0), (c1, e1) = sorted(trials)
    if c1 == c0:
        raise BenchError("both trials ran the same code")
    slope = (e1 - e0) / (c1 - c0)
    sign = -1 if comparator == "high" else 1
    if not slope * sign > 0:
        raise BenchError(f"the {comparator} comparator's gap moves {slope * 1e12:+.3f} ps a code, "
                         f"the wrong way for its trim")
    return c0 - e0 / slope, slope


def trim_spare(needs, step_v, margin_v=OFFSET_V, top=model.TRIM_MAX):
    """Spare at the low and high end of the trim, volts, with margin_v of offset against it at each end.

    needs holds the balancing codes of one comparator over amplitudes and corners; step_v is the trim
    step at the comparator input.
    """
    needs = [float(n) for n in needs]
    if not needs or not all(math.isfinite(n) for n in needs):
        raise BenchError(f"balancing codes {needs} are missing or not finite")
    if not step_v > 0:
        raise BenchError(f"trim step {step_v} V must be positive")
    return min(needs) * step_v - margin_v, (top - max(needs)) * step_v - margin_v


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def trim_ends(setup):
    """Threshold node of each comparator at codes 0 and 127 from one DC sweep of the reference path."""
    lines = ["Vdd vdd 0 {vdd}", "Vtap1 tap1 0 0", "Vtap0 tap0 0 {vdd}", "Vstep step 0 0",
             "Vsine emf 0 0", "Rsource emf refin 50", "Cpad refin 0 1p $ pad and ESD, estimate"]
    for name in blocks.COMPARATORS:
        short = blocks.SHORT[name]
        for bit in range(7):
            lines.append(f"Et{short}{bit} t{short}{bit} 0 step 0 1")
    lines += blocks.refpath.reference_path()
    vdd = setup["vdd"]
    script = [f"dc vstep 0 {vdd:.6g} {vdd:.6g}", "let count = length(v(step))", "echo end_points = $&count"]
    for name in blocks.COMPARATORS:
        script += [f"let value = v({blocks.THRESHOLDS[name]})[0]", f"echo thr_{name}_bottom = $&value",
                   f"let value = v({blocks.THRESHOLDS[name]})[1]", f"echo thr_{name}_top = $&value"]
    minutes = simulate(setup, "balance_ends", "\n".join([*lines, *blocks.control(*script)]))
    names = ["end_points", *[f"thr_{name}_{end}" for name in blocks.COMPARATORS for end in ("bottom", "top")]]
    values = blocks.read_values((setup["folder"] / "balance_ends.log").read_text(), names)
    if values["end_points"] != 2:
        raise BenchError(f"the trim end sweep ran {values['end_points']} points, expected 2")
    steps = {}
    for name in blocks.COMPARATORS:
        span = values[f"thr_{name}_top"] - values[f"thr_{name}_bottom"]
        if not span > 0:
            raise BenchError(f"the {name} trim does not raise its threshold from code 0 to 127")
        steps[name] = span / model.TRIM_MAX
    return steps, minutes


def trial_edges(setup, path, codes, run):
    """REFM rises 0 to 5 of both amplitude copies at trim codes keyed (copy, comparator)."""
    minutes = 0.0
    taus = {}
    for copy, _ in blocks.SLICER_COPIES:
        trims = {blocks.SHORT[name]: codes[(copy, name)] for name in blocks.COMPARATORS}
        found, spent = blocks.threshold_tau(setup, trims, show=False)
        minutes += spent
        for name in blocks.COMPARATORS:
            taus[(copy, name)] = found[name]
    thresholds, spent = blocks.slicer_thresholds(setup, path, taus, codes=codes, deck=f"balance_thresholds{run}")
    minutes += spent
    found, spent = blocks.slicer_edges(setup, path, thresholds, codes=codes, deck=f"balance_slicer{run}")
    return found, minutes + spent


def model_codes(parameters):
    """The model's calibrated codes at each copy's amplitude, no offset, in the mode of the sign-off rows."""
    band, _, _ = model.band_search(parameters, MODE)
    vctrl = model.lock_voltage(parameters, MODE, band)
    found = {}
    for copy, amplitude in blocks.SLICER_COPIES:
        codes, flags = model.calibrate(parameters, MODE, amplitude, (0.0, 0.0, 0.0), band, vctrl)
        if any(flags):
            raise BenchError(f"the model's calibration at {amplitude} Vpp ended at a trim limit")
        for name, code in zip(model.COMPARATORS, codes):
            found[(copy, name)] = int(code)
    return found


def run(setup, parameters):
    """Print the balancing codes on transistors, the model's codes against them and the trim spare."""
    setup = dict(setup, folder=setup["folder"] / "balance")
    setup["folder"].mkdir(parents=True, exist_ok=True)
    (setup["folder"] / ".spiceinit").write_text("set ngbehavior=hsa\n")
    setup["kit_cells"] = kit_cells(setup)
    path, minutes = blocks.path_point(setup)
    steps, spent = trim_ends(setup)
    minutes += spent

    calibrated = model_codes(parameters)
    trials = {key: [] for key in calibrated if key[1] in TRIMMED}
    for run_index, move in enumerate((0, TRIAL_STEP)):
        codes = {}
        for key, code in calibrated.items():
            step = move if code + move <= model.TRIM_MAX else -move
            codes[key] = code + step if key[1] in TRIMMED else code
        edges, spent = trial_edges(setup, path, codes, run_index)
        minutes += spent
        for key in trials:
            trials[key].append((codes[key], gap_error(edges[key[0]], key[1])))

    needs = {name: [] for name in TRIMMED}
    for (copy, name), pair in sorted(trials.items()):
        code, slope = balance_code(pair, name)
        amplitude = dict(blocks.SLICER_COPIES)[copy]
        case = f"{name}_a{round(amplitude * 100):03d}"
        print(f"balance_{case}_code = {code:.2f}")
        print(f"balance_{case}_model_code = {calibrated[(copy, name)]}")
        print(f"balance_{case}_gap_ps_per_code = {slope * 1e12:.3f}")
        print(f"balance_model_error_codes = {calibrated[(copy, name)] - code:.2f}")
        needs[name].append(code)

    spares = []
    for name in TRIMMED:
        low, high = trim_spare(needs[name], steps[name])
        print(f"trim_step_{name}_mv = {steps[name] * 1e3:.4f}")
        print(f"trim_spare_{name}_low_mv = {low * 1e3:.2f}")
        print(f"trim_spare_{name}_high_mv = {high * 1e3:.2f}")
        spares += [low, high]
    print(f"trim_spare_mv = {min(spares) * 1e3:.2f}")
    print(f"balance_minutes = {minutes:.2f}")
