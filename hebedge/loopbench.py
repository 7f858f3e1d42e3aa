# ============================================================================
# loopbench.py    model and loop benches of the PLL
# ============================================================================

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from hebedge import balance, blocks, cases, measure, model
from hebedge.blocks import threshold_tau
from hebedge.decks import BenchError, bits, corner, cpu_seconds, kit_cells, levels_above, simulate
from hebedge.refpath import INPUTS, TAPS, TRIMS

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

REFERENCE_HZ   = 20e6
MODE           = int(os.environ.get("HEBEDGE_MODE", "1"))    # 0 for the 720 MHz run of make lock-720
OUTPUT_HZ      = blocks.TARGET_HZ.get(MODE, math.nan)
PERIOD         = 1 / REFERENCE_HZ
AMPLITUDE_VPP  = 0.8
SINE_START     = 25e-9          # first zero-crossing rise on the comparators
PHASE_STEP     = 0.2e-9
SYNC_DROP      = SINE_START + PERIOD / 4     # middle of the long gap after edge 1, after the restart
STEP_AT        = SINE_START + 0.5e-9         # shift ramp after edge 0's crossing, which the restart captures,
STEP_RAMP      = 2.5e-9                      # and done 0.6 ns ahead of edge 1's crossing at 4.17 ns
SETTLE_STOP    = 1.5e-6                      # settling run; the model's tail is under 8 ps of drift there
LOCKED_CYCLES  = 10
LOCKED_LEAD    = 2              # reference cycles at least between release and the jitter window
LOCKED_SPAN    = (LOCKED_LEAD + LOCKED_CYCLES + 0.25) * PERIOD   # release to the end of the locked run
WINDOW         = 10 * PERIOD    # last ten reference cycles
START_STOP     = 3 * PERIOD + 5e-9           # start run with the PFD off, to the last sample and edge it reads
CAPTURE_GUARD  = 0.2                         # share of a VCO cycle kept between REF0 and the capturing edge
SAMPLER_READ   = 3e-9           # after a REFM edge, inside the shortest gap of 4.17 ns
MAX_STEP       = 20e-12         # runs with the transistor ring: about 50 steps a VCO cycle
SETTLE_STEP    = 30e-12         # settling run, whose oscillator integrates its phase (lock_run)
EDGE_SHARPNESS = 5              # behavioural oscillator: 10-90% rise 2.2/(2 pi k f), 70 ps at 1 GHz like the ring
ICP_CODE       = 1
RELEASE_LIMIT  = 0.25           # share of a VCO cycle between the locked run's release and the start run's


class CaptureTooClose(BenchError):
    """The restart's REF0 rise fell inside the guard of a VCO edge."""

    def __init__(self, message, margin):
        super().__init__(message)
        self.margin = margin


def top_instance():
    trims = " ".join(f"t{name}{bit}" for name in "zhl" for bit in range(6, -1, -1))
    return (f"xdut refin clkout mode sync rstb pfd_arm band2 band1 band0 {trims} icp1 icp0 preset tap1 tap0 "
            "ref0 fbclk high_o low_o bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 hebedge")


def controls(band, trims, preset, tap, mode=1):
    lines = ["Vdd  vdd  0 {vdd}", "Vdrv vdrv 0 {vdd}", f"Vmode mode 0 {{vdd*{mode}}}"]
    for bit, value in zip((2, 1, 0), bits(band, 3)):
        lines.append(f"Vband{bit} band{bit} 0 {{vdd*{value}}}")
    for name in "zhl":
        for bit, value in zip(range(6, -1, -1), bits(trims[name])):
            lines.append(f"Vt{name}{bit} t{name}{bit} 0 {{vdd*{value}}}")
    for bit, value in zip((1, 0), bits(ICP_CODE, 2)):
        lines.append(f"Vicp{bit} icp{bit} 0 {{vdd*{value}}}")
    for bit, value in zip((1, 0), bits(tap, 2)):
        lines.append(f"Vtap{bit} tap{bit} 0 {{vdd*{value}}}")
    lines.append(f"Vpreset preset 0 {{vdd*{int(preset)}}}")
    return lines


def logic_drivers(rstb, sync, pfd_arm):
    """Control edges through kit buffers, as the control logic would drive them."""
    lines = []
    for name, points in (("rstb", rstb), ("sync", sync), ("pfd_arm", pfd_arm)):
        wave = " ".join(f"{t:.4g} {{vdd*{v}}}" for t, v in points)
        lines += [f"Vsrc_{name} src_{name} 0 PWL({wave})",
                  f"xdrv_{name} src_{name} 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_1"]
    return lines


def comparator_inputs():
    """Each distinct comparator input node with its bias tap node."""
    found = {}
    for name, node in INPUTS.items():
        if node not in [input_node for input_node, _ in found.values()]:
            found[name] = (node, TAPS[name])
    return found


def reference_source(coupling, shift=0.0, prefix=""):
    """Sine generator behind 50 ohm, started with every coupling network in its steady state.

    The generator lags by the zero comparator's lead at 20 MHz, so that input starts at its mean.
    Each input and the pad are set to their steady-state values at t = 0, because a wrong charge
    on a coupling capacitor decays over microseconds and moves the edges. A reference phase shift
    of `shift` seconds (positive: reference later) is ramped in between edge 0 and edge 1, so the restart
    captures the unshifted edge 0 and every edge the PFD compares is shifted.
    """
    lead = coupling["lead_zero"]
    start = -np.pi - lead
    pad = AMPLITUDE_VPP / 2 * coupling["pad_gain"] * np.sin(start + coupling["pad_lead"])
    ramp = f"{shift:.6g}*min(max((time-{STEP_AT:.6g})/{STEP_RAMP:.6g},0),1)" if shift else "0"
    lines = [f"Bsine emf 0 V = {AMPLITUDE_VPP / 2:.4g}*sin(2*pi*{REFERENCE_HZ:.6g}*(time-{SINE_START:.6g}-{ramp})-{lead:.6g})",
             f".ic v(refin)={pad:.6g}"]
    for name, (node, _) in comparator_inputs().items():
        value = coupling[f"mean_{name}"] + AMPLITUDE_VPP / 2 * coupling[f"gain_{name}"] * np.sin(start + coupling[f"lead_{name}"])
        lines.append(f".ic v({prefix}{node})={value:.6g}")
    return lines + ["Rsource emf refin 50", "Cpad refin 0 1p $ pad and ESD, estimate"]


def loads():
    lines = ["Cload clkout 0 300f"]
    lines += [f"Cl_{name} {name} 0 5f" for name in ("ref0", "fbclk", "high_o", "low_o", "bb0", "bb1", "bb2", "bb3", "bb4", "bb5")]
    return lines


# ----------------------------------------------------------------------------
# Trim search from the widths of the comparator outputs
# ----------------------------------------------------------------------------

def coupling_lead(setup, band, trims):
    """Input means from the whole chip's operating point, then each input's gain and lead at 20 MHz.

    The whole chip is used, so every coupling network sees its own loads. It is held in reset, as at
    power-up: with rstb high the zero comparator's input sits at its threshold at DC, so its output
    and REF0 sit near their trip points and lead the divider and the ring to an operating point that
    Newton's method did not reach at ss_hot (gmin and source stepping failed, and ngspice's transient
    operating point then ran without end). Reset leaves the front end's inputs as they are: at tt
    the means, gains and leads agreed with those taken out of reset to five digits.
    """
    inputs = comparator_inputs()
    names = [f"{kind}_{name}" for name in inputs for kind in ("mean", "lead", "gain")] + ["pad_lead", "pad_gain"]
    body = "\n".join([
        *controls(band, trims, preset=False, tap=1, mode=MODE),
        *logic_drivers(rstb=[(0, 0)], sync=[(0, 0)], pfd_arm=[(0, 0)]),
        "Vsine emf 0 dc 0 ac 1",
        "Rsource emf refin 50",
        "Cpad refin 0 1p $ pad and ESD, estimate",
        top_instance(),
        *loads(),
        ".control",
        "op",
        *[f"let mean_{name} = v(xdut.{node})" for name, (node, _) in inputs.items()],
        *[f"print mean_{name}" for name in inputs],
        f"ac lin 1 {REFERENCE_HZ:.6g} {REFERENCE_HZ:.6g}",
        *[f"let lead_{name} = ph(v(xdut.{node}))" for name, (node, _) in inputs.items()],
        *[f"let gain_{name} = mag(v(xdut.{node}))" for name, (node, _) in inputs.items()],
        "let pad_lead = ph(v(refin))",
        "let pad_gain = mag(v(refin))",
        *[f"print {name}" for name in names if not name.startswith("mean_")],
        ".endc",
    ])
    minutes = simulate(setup, "coupling", body)
    values = {}
    for line in (setup["folder"] / "coupling.log").read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in names:
            values[words[0]] = float(words[1])
    gains = [values.get(name, 0.0) for name in names if "gain" in name]
    if len(values) != len(names) or not all(0 < gain <= 1.01 for gain in gains):
        raise BenchError(f"the coupling run gave no usable means, leads and gains: {values}")
    for name in inputs:
        print(f"coupling_gain_{name} = {values[f'gain_{name}']:.4f}")
        print(f"coupling_lead_{name}_mrad = {values[f'lead_{name}'] * 1e3:.3f}")
    print(f"coupling_minutes = {minutes:.2f}")
    return values


# ----------------------------------------------------------------------------
# Band and control voltage near lock
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Whole transistor lock run
# ----------------------------------------------------------------------------

REFERENCE_NODES = ("vcm", "bias_high", "bias_low", "rail_lo", "rail_hi", "vref_cp")   # the reference bias's capacitors

LOCK_VECTORS = ["refm", "div", "ref0", "clkout", "vctrl", "idd",
                *[f"i{k}" for k in range(6)], *[f"bb{k}" for k in range(6)], "vco_out", "fbclk", "pfd_en"]


def lock_probes():
    probes = ["v(xdut.refm)", "v(xdut.div)", "v(xdut.ref0_int)", "v(clkout)", "v(xdut.vctrl)", "i(vdd)",
              *[f"v(xdut.i{k})" for k in range(6)], *[f"v(bb{k})" for k in range(6)],
              "v(xdut.vco_out)", "v(fbclk)", "v(xdut.pfd_en)"]
    names = list(LOCK_VECTORS)
    for name, (node, tap) in comparator_inputs().items():
        probes.append(f"v(xdut.{node})")
        names.append(f"input_{name}")
        probes.append(f"v(xdut.{tap})")
        names.append(f"tap_{name}")
    for name in INPUTS:
        probes.append(f"v(xdut.xcmp_{name}.thr)")
        names.append(f"threshold_{name}")
    for node in REFERENCE_NODES:
        probes.append(f"v(xdut.{node})")
        names.append(f"reference_{node}")
    return probes, names


def lock_run(setup, band, trims, vctrl, coupling, stop, name, armed=False, shift=0.0, max_step=MAX_STEP):
    """Whole chip from preset codes: restart at the first REF0 rise after sync, and with `armed` the
    logic's pfd_arm raised with sync, so the divider releases the PFD at the restart window's end.

    `shift` moves the reference between edge 0 and edge 1 of the restart. A run with the transistor
    ring keeps MAX_STEP, because the ring's frequency depends on the step. The settling run's
    oscillator integrates its phase, and at tt its run at SETTLE_STEP took 12.2 CPU-minutes against
    15.4 at MAX_STEP, with the phase error of its last ten cycles 2.1 ps larger, each index's mean
    error within 3.4 ps, the drift within 0.3 ps and the same faults (none); at 40 ps the phase
    error grew by 11.1 ps.
    """
    restart = SINE_START - 10e-9
    probes, _ = lock_probes()
    arm = [(0, 0), (restart, 0), (restart + 0.1e-9, 1)] if armed else [(0, 0)]
    body = "\n".join([
        *controls(band, trims, preset=False, tap=1, mode=MODE),
        *logic_drivers(rstb=[(0, 0), (5e-9, 0), (5.1e-9, 1)],
                       sync=[(0, 0), (restart, 0), (restart + 0.1e-9, 1), (SYNC_DROP, 1), (SYNC_DROP + 0.1e-9, 0)],
                       pfd_arm=arm),
        *reference_source(coupling, shift, prefix="xdut."),
        top_instance(),
        *loads(),
        f".ic v(xdut.vctrl)={vctrl:.5f}",
        *[f".ic v(xdut.xcmp_{key}.thr)={value:.6g}" for key, value in coupling.get("thresholds", {}).items()],
        *[f".ic v(xdut.{node})={value:.6g}" for node, value in coupling.get("reference", {}).items()],
        *[f".ic v(xdut.xvco.ring1)={coupling.get('ring1', 0.0):.6g}"] * ("vco" not in setup.get("stand_in_names", [])),
        *[f".ic v(xdut.xvco.{plate})={level:.6g}" for plate, level in coupling.get("plates", {}).items()
          if "vco" not in setup.get("stand_in_names", [])],
        f".save {' '.join(probes)}",
        f".tran {MAX_STEP:.3g} {stop:.6g} 0 {max_step:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
    ])
    return simulate(setup, name, body)


# ----------------------------------------------------------------------------
# Start run: input charge, trim DAC outputs, restart error and frequency
# ----------------------------------------------------------------------------

def edges(table, name, vdd, direction="rise"):
    return measure.edge_times(table["time"], table[name], vdd / 2, direction)


def edge_rise(time, wave, vdd, after):
    """Median 10-90% rise time of a wave's rises after `after`, each 10% crossing paired with the next 90% one."""
    low = measure.edge_times(time, wave, 0.1 * vdd, "rise")
    high = measure.edge_times(time, wave, 0.9 * vdd, "rise")
    low = low[low > after]
    rises = [float(high[high > t][0] - t) for t in low if np.any(high > t)]
    rises = [r for r in rises if r < 1e-9]
    if len(rises) < 3:
        raise BenchError(f"{len(rises)} whole rises to time, at least 3 needed")
    return float(np.median(rises))


def release_instant(table, vdd, parameters):
    """The divider's PFD release for the start run's restart, which runs unarmed: the first VCO rise after
    the restart's REF0 rise plus the release delay that the restart sweep gives at that REF0 phase.

    The release must fall in the short gap after edge 0.
    """
    capture, first, period = restart_phase(table, vdd)
    _, delay = model.restart_timing(parameters, MODE, (first - capture) / period)
    release = first + delay
    if not capture < release < capture + PERIOD / 12:
        raise BenchError(f"the release comes {(release - capture) * 1e9:.2f} ns after the restart's REF0 rise, "
                         "outside the short gap after edge 0")
    return release


def locked_release(table, vdd, expected):
    """The divider's own pfd_en rise in the locked run, held against the release that the start run gave.

    The locked run starts a little off the start run's frequency, so the capture may move by part of a
    VCO cycle, never by a whole one.
    """
    capture = first_rise_after(edges(table, "ref0", vdd), SINE_START - 10e-9)
    rises = edges(table, "pfd_en", vdd)
    if rises.size != 1:
        raise BenchError(f"{rises.size} pfd_en rises in the locked run, one expected")
    release = float(rises[0])
    offset = release - expected
    print(f"locked_release_after_ref0_ns = {(release - capture) * 1e9:.3f}")
    print(f"locked_release_offset_ps = {offset * 1e12:.1f}")
    if abs(offset) > RELEASE_LIMIT / OUTPUT_HZ:
        raise BenchError(f"the divider released the PFD {offset * 1e12:.0f} ps off the start run's release")
    return release


def first_rise_after(edges, when):
    later = edges[edges > when]
    if later.size == 0:
        raise BenchError(f"no rise after {when * 1e9:.2f} ns")
    return float(later[0])


def restart_figures(table, vdd, name, release, capture, margin):
    """PFD error at the first edge after release, printed with the restart capture's instant and
    margin that capture_margin found.

    The divider restarts on the first VCO rise after the first REF0 rise that follows sync; a
    REF0 rise close to a VCO rise may be captured one cycle early or late in a later run.
    """
    half = vdd / 2
    refm = measure.edge_times(table["time"], table["refm"], half, "rise")
    div = measure.edge_times(table["time"], table["div"], half, "rise")
    released = refm[(refm > release) & (refm < table["time"][-1] - SAMPLER_READ)]
    ref_times, errors = measure.pfd_errors(released, div, window=3e-9)
    first = float(ref_times[0])
    error = measure.restart_error(ref_times, errors, first, 2 * PERIOD)
    print(f"{name}_restart_error_ps = {error * 1e12:.2f}")
    print(f"{name}_capture_margin = {margin:.3f}")
    return error, first, capture


def restart_phase(table, vdd):
    """The restart's REF0 rise, the first VCO rise after it and the VCO period around it."""
    capture = first_rise_after(edges(table, "ref0", vdd), SINE_START - 10e-9)
    clock = edges(table, "vco_out", vdd)
    period = float(np.median(np.diff(clock[(clock > capture - 10e-9) & (clock < capture + 10e-9)])))
    return capture, first_rise_after(clock, capture), period


def capture_margin(table, vdd, name):
    """The restart's REF0 rise and its distance to the capturing VCO rise, in VCO cycles, refused
    inside the guard of either VCO edge."""
    capture, first, period = restart_phase(table, vdd)
    margin = (first - capture) / period
    if not CAPTURE_GUARD < margin < 1 - CAPTURE_GUARD:
        raise CaptureTooClose(f"the {name} run's REF0 rise falls {margin:.2f} of a VCO cycle before the capturing "
                              f"edge, too close to a VCO edge to repeat in the next run", margin)
    return capture, margin


def start_run(setup, band, trims, vctrl, coupling, taus, parameters):
    """The whole chip for three cycles with the PFD off, to start the later runs in their steady state.

    The comparator pairs hold a different gate charge at the operating point than on average over a
    cycle, and the difference stays on the coupling capacitors for microseconds, so each input's
    starting value moves by its cycle-mean offset from its tap. Each trim DAC output starts at its
    steady periodic value at the phase of t = 0, from its values two and three periods in and its
    time constant. The run also gives the frequency with the PFD off and the error that the
    restart leaves at release.
    """
    minutes = lock_run(setup, band, trims, vctrl, coupling, stop=START_STOP, name="start")
    _, names = lock_probes()
    table = measure.read_table(setup["folder"] / "start.txt", names)
    capture, margin = capture_margin(table, setup["vdd"], "start")
    clock = measure.edge_times(table["time"], table["clkout"], setup["vdd"] / 2, "rise")
    frequency = measure.mean_frequency(clock, SINE_START, START_STOP)
    print(f"start_frequency_mhz = {frequency / 1e6:.3f}")
    charges, early, settled = start_offsets(table, taus)
    mended = dict(coupling, thresholds=settled)
    for key in comparator_inputs():
        mended[f"mean_{key}"] = coupling[f"mean_{key}"] - charges[key]
        print(f"input_{key}_charge_mv = {charges[key] * 1e3:.3f}")
    for key in INPUTS:
        print(f"threshold_{key}_start_mv = {(settled[key] - table[f'threshold_{key}'][0]) * 1e3:.3f}")
    release = release_instant(table, setup["vdd"], parameters)
    error, at, capture = restart_figures(table, setup["vdd"], "start", release, capture, margin)
    print(f"release_after_ref0_ns = {(release - capture) * 1e9:.3f}")
    div_rise = edge_rise(table["time"], table["div"], setup["vdd"], SINE_START)
    print(f"div_rise_ps = {div_rise * 1e12:.1f}")
    print(f"charge_minutes = {minutes:.2f}")
    return mended, {"frequency": frequency, "error": error, "at": at, "capture": capture, "table": table,
                    "release": release, "div_rise": div_rise,
                    "charges": charges, "early": early, "settled": settled, "taus": taus}


def start_offsets(table, taus):
    """What the start run leaves off the steady state: each input's cycle mean off its tap in the
    second source cycle, and each trim DAC output's value at two periods with the steady periodic
    value there, from its values at two and three periods and its time constant."""
    first = SINE_START + PERIOD
    charges = {key: measure.mean_value(table["time"], table[f"input_{key}"] - table[f"tap_{key}"], first, first + PERIOD)
               for key in comparator_inputs()}
    early, settled = {}, {}
    for key in INPUTS:
        early[key], late = np.interp((2 * PERIOD, 3 * PERIOD), table["time"], table[f"threshold_{key}"])
        settled[key] = measure.settled_level(early[key], late, np.exp(-PERIOD / taus[key]))
    return charges, early, settled


# ----------------------------------------------------------------------------
# Comparator thresholds as the whole chip shows them, and calibration on them
# ----------------------------------------------------------------------------

THRESHOLD_SPAN = 0.012          # largest threshold correction, volts at the comparator input: twice the
                                # largest seen, and a nanosecond's move of one edge lies beyond it


def chip_edges(table, vdd, cycle):
    """REFM rises of one source cycle, from 15 degrees before its zero phase, relative to that phase."""
    origin = SINE_START + cycle * PERIOD
    early = PERIOD / 24
    refm = measure.edge_times(table["time"], table["refm"], vdd / 2, "rise")
    chosen = refm[(refm >= origin - early) & (refm < origin + PERIOD - early)]
    return chosen - origin


def match_edges(times, expected):
    """Each expected edge's nearest measured edge; every edge must be matched once, within 15 degrees."""
    times = np.asarray(times, dtype=float)
    if times.size != len(expected):
        raise BenchError(f"{times.size} REFM edges in the cycle, {len(expected)} expected")
    matched = []
    for value in expected:
        nearest = int(np.argmin(np.abs(times - value)))
        if abs(times[nearest] - value) > PERIOD / 24:
            raise BenchError(f"no REFM edge within 15 degrees of {value * 1e9:.3f} ns")
        matched.append(nearest)
    if len(set(matched)) != len(matched):
        raise BenchError("two expected edges matched the same REFM edge")
    return times[matched]


def chip_thresholds(parameters, trims, start, vdd):
    """Parameters whose threshold errors give each comparator's rise-to-fall spacing of the start run.

    The block decks leave each comparator deciding up to a few mV from where it decides in the whole
    chip, which leaves static pattern errors of up to 140 ps at the model's codes; calibration on the
    chip would take them out, so the model calibrates on thresholds read from the chip. In the start
    run's second source cycle each comparator's rising and falling REFM edges are measured, and its
    threshold error is the one with which the model gives the same spacing. Each edge is taken with
    the two offsets that the later runs start without, as start_offsets found them: its trim DAC
    output's distance from the steady periodic value, decaying with the output's time constant from
    the value at two periods, and its input's cycle mean off the bias tap. A common delay moves both edges alike, which no trim
    takes out, and is left to the loop.
    """
    table = start["table"]
    codes = tuple(trims[TRIMS[name]] for name in model.COMPARATORS)
    expected = model.edge_offsets(parameters, AMPLITUDE_VPP, codes, (0.0, 0.0, 0.0))
    if any(value is None for value in expected):
        raise BenchError("a comparator does not cross the sine in the model")
    cycle = 1
    origin = SINE_START + cycle * PERIOD
    measured = match_edges(chip_edges(table, vdd, cycle), expected)
    errors = list(parameters.threshold_error_v)
    for c, name in enumerate(model.COMPARATORS):
        rise, fall = model.RISING_EDGE[c], model.FALLING_EDGE[c]
        away = start["early"][name] - start["settled"][name]
        offsets = {k: away * np.exp(-(origin + measured[k] - 2 * PERIOD) / start["taus"][name]) - start["charges"][name]
                   for k in (rise, fall)}
        spacing = measured[fall] - measured[rise]

        def mismatch(shift):
            times = {}
            for k in (rise, fall):
                own = [0.0, 0.0, 0.0]
                own[c] = shift + offsets[k]
                value = model.edge_offsets(parameters, AMPLITUDE_VPP, codes, tuple(own))[k]
                if value is None:
                    raise BenchError(f"the {name} comparator stops crossing the sine {shift * 1e3:.1f} mV off")
                times[k] = value
            return times[fall] - times[rise] - spacing

        low, high = -THRESHOLD_SPAN, THRESHOLD_SPAN
        at_low = mismatch(low)
        if at_low * mismatch(high) > 0:
            raise BenchError(f"no threshold within {THRESHOLD_SPAN * 1e3:.0f} mV gives the {name} comparator's "
                             f"rise-to-fall spacing of {spacing * 1e9:.4f} ns")
        for _ in range(60):
            middle = (low + high) / 2
            at_middle = mismatch(middle)
            if at_low * at_middle <= 0:
                high = middle
            else:
                low, at_low = middle, at_middle
        shift = (low + high) / 2
        errors[c] += shift
        print(f"chip_threshold_{name}_mv = {shift * 1e3:.3f}")
    return dataclasses.replace(parameters, threshold_error_v=tuple(errors))


# ----------------------------------------------------------------------------
# Behavioural oscillator and divider of the settling run
# ----------------------------------------------------------------------------

DIGITAL = Path(__file__).resolve().parent.parent / "benches" / "behavioural" / "digital.v"
PHASE_NODE   = "behavioural_phase"    # oscillator phase beyond the target's, shared with the divider
RATE_NODE    = "behavioural_ghz"      # oscillator frequency, shared with the divider
TANH_RISE = 2 * math.atanh(0.8)       # 10-90% rise of 0.5 (1 + tanh(x / w)) in units of w


def divider_sequence(mode, rises):
    """Levels of DIV and IDX after each VCO rise, counted from the restart's rise, as the divider's RTL does it.

    At the restart rise DIV goes high with index 0 and count 1. At each later rise the count reaches
    the segment's length and starts the next segment with DIV high, or it counts on; where it reaches
    the middle of the segment DIV goes low and the index moves on. Returns lists of DIV levels and of
    indices, one entry a rise from 0 to `rises`.
    """
    lengths = model.PATTERNS[mode]
    div, index, segment, count = 1, 0, 0, 1
    levels, indices = [div], [index]
    for _ in range(rises):
        length, middle = lengths[segment], (lengths[segment] + 1) // 2
        before = count                          # both tests read the count before the rise, and the
        if before + 1 == length:                # second's DIV low wins, as in the RTL
            count, segment, div = 0, (segment + 1) % 6, 1
        else:
            count += 1
        if before + 1 == middle:
            div, index = 0, (index + 1) % 6
        levels.append(div)
        indices.append(index)
    return levels, indices


def divider_toggles(mode):
    """Each divider output's toggles as (rise count, +1 or -1): those of the restart before `wrap`, and
    those of one pattern period from `wrap`, where no output toggles. Returns (wrap, period, before,
    periodic, levels at wrap), the outputs being div and i0 to i5 and all of them low before the restart
    except i0."""
    period = sum(model.PATTERNS[mode])
    levels, indices = divider_sequence(mode, 3 * period + 2)
    waves = {"div": [0] + levels}
    for k in range(6):
        waves[f"i{k}"] = [int(k == 0)] + [int(index == k) for index in indices]
    # waves[name][n + 1] is the level after rise n; entry 0 is the level before the restart
    toggles = {name: [(n, wave[n + 1] - wave[n]) for n in range(len(wave) - 1) if wave[n + 1] != wave[n]]
               for name, wave in waves.items()}
    changed = {n for events in toggles.values() for n, _ in events}
    wrap = next(n for n in range(period, 2 * period) if n not in changed)
    before = {name: [(n, d) for n, d in events if n < wrap] for name, events in toggles.items()}
    periodic = {name: [(n - wrap, d) for n, d in events if wrap <= n < wrap + period] for name, events in toggles.items()}
    for name, events in toggles.items():
        later = [(n - wrap - period, d) for n, d in events if wrap + period <= n < wrap + 2 * period]
        if later != periodic[name]:
            raise BenchError(f"the divider's {name} does not repeat every {period} rises")
    at_wrap = {name: wave[wrap] for name, wave in waves.items()}
    return wrap, period, before, periodic, at_wrap


def tuning_table(parameters, band):
    """The band's measured tuning curve, extended a volt either way along its end slopes."""
    volts, hertz = (list(map(float, values)) for values in parameters.bands[(MODE, band)])
    low_slope = (hertz[1] - hertz[0]) / (volts[1] - volts[0])
    high_slope = (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2])
    volts = [volts[0] - 1.0, *volts, volts[-1] + 1.0]
    hertz = [max(hertz[0] - low_slope, 0.05 * hertz[0]), *hertz, hertz[-1] + high_slope]
    return volts, hertz


def fitted_stand_ins(setup, parameters, band, init_phase, restart, rise, release):
    """Oscillator on the measured tuning curve of the band at this corner, and the pattern divider.

    Both are analog and smooth, because bridged digital edges cut the time step at every edge: a
    digital oscillator and a divider in Verilator fed by a bridge cost twice the time points. The
    oscillator integrates the band's curve from the block measurement into its phase beyond the
    target's, phi' = f(vctrl) - f_out, which stays small where a whole phase would lose the time step
    to round-off, and its output is vdd/2 (1 + tanh(k sin(2 pi Phi))) with Phi = f_out t + phi + phi0,
    whose rise of about 70 ps matches the ring's. The divider reads the same phase and frequency:
    with n = Phi - f d - N0, the rises since the restart's rise N0 less the block measurement's
    divider delay d, each output is its level before the restart plus a tanh step at each of its
    toggles (divider_toggles) whose 10-90% rise is the transistor divider's DIV rise `rise` from the
    start run, so the PFD sees DIV cross its threshold as on the chip, one pattern period of them
    repeated from a rise where none
    toggles. It restarts at the rise N0 that behavioural_blocks finds from the start run's REF0
    capture and reads neither sync, REF0 nor its mode pin, since the settling run holds one mode
    and one restart; the oscillator's band inputs are not read, since the run holds one band. pfd_en
    follows pfd_arm from `release`, the start run's release instant.
    """
    volts, hertz = tuning_table(parameters, band)
    pairs = ", ".join(f"{v:.6g},{f:.6g}" for v, f in zip(volts, hertz))
    wrap, period, before, periodic, at_wrap = divider_toggles(MODE)
    rises = (f"({OUTPUT_HZ:.10g}*time+v({PHASE_NODE})+{init_phase / 360:.10g}"
             f"-v({RATE_NODE})*{1e9 * parameters.divider_delay_s:.10g}-{restart:d})")
    within = f"({rises}-{wrap}-{period}*floor(({rises}-{wrap})/{period}))"

    width = rise * OUTPUT_HZ / TANH_RISE

    def step(x, at):
        return f"0.5*(1+tanh(({x}-{at})/{width:.6g}))"

    def level(name):
        early = " ".join(f"{'+' if d > 0 else '-'}{step(rises, n)}" for n, d in before[name])
        late = " ".join(f"{'+' if d > 0 else '-'}{step(within, n)}" for n, d in periodic[name])
        initial = int(name == "i0")
        return f"(({rises}<{wrap})?({initial}{early}):({at_wrap[name]}{late}))"

    outputs = {"div": "div", **{f"i{k}": f"i{k}" for k in range(6)}}
    lines = [
        "* behavioural oscillator and divider of the settling run, fitted at this corner; written by hebedge/loopbench.py",
        f".global {PHASE_NODE} {RATE_NODE}",
        f".ic v({PHASE_NODE})=0",
        ".subckt vco vctrl b2 b1 b0 out vdd vss",
        "* phase in cycles beyond the target's, on 1 nF: 1 nA per Hz off the target, off at the operating point",
        f"Bphase 0 {PHASE_NODE} I = 1e-9*((time>0)?1:0)*(pwl(v(vctrl), {pairs})-{OUTPUT_HZ:.6g})",
        f"Cphase {PHASE_NODE} 0 1e-9",
        f"Rphase {PHASE_NODE} 0 1e15 $ operating point only; leaks under 1e-13 of the phase rate",
        f"Brate {RATE_NODE} 0 V = 1e-9*pwl(v(vctrl), {pairs}) $ frequency in GHz, for the divider's delay",
        f"Bout out vss V = 0.5*v(vdd,vss)*(1+tanh({EDGE_SHARPNESS:g}*sin(2*pi*({OUTPUT_HZ:.10g}*time+v({PHASE_NODE})"
        f"+{init_phase / 360:.10g}))))",
        ".ends vco",
        ".subckt divider clk mode sync ref0 rstb pfd_arm div i0 i1 i2 i3 i4 i5 fbclk pfd_en vdd vss",
        *[f"B{name} {node} vss V = v(vdd,vss)*{level(name)}" for name, node in outputs.items()],
        f"Bfbclk fbclk vss V = v(vdd,vss)*{level('i0')}",
        f"Bpfd_en pfd_en vss V = v(pfd_arm,vss)*0.5*(1+tanh((time-{release:.6g})/{rise / TANH_RISE:.6g}))",
        ".ends divider",
        "",
    ]
    path = setup["folder"] / "settle_stand_ins.sp"
    path.write_text("\n".join(lines))
    return path


def divider_library(folder):
    """The pattern divider compiled by Verilator into the run folder, where d_cosim loads it."""
    source = DIGITAL.read_text()
    start = source.index("module divider_model ")
    (folder / "divider_model.v").write_text("`timescale 1ps/1ps\n" + source[start:source.index("endmodule", start)] + "endmodule\n")
    done = subprocess.run(["ngspice", "vlnggen", "divider_model.v"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "divider_model.so").exists():
        raise BenchError(f"Verilator failed on the divider: {(done.stdout + done.stderr)[-400:]}")


def behavioural_blocks(setup, parameters, band, vctrl, start):
    """Stand-ins for the settling run, with the oscillator's phase set so that the restart capture sits
    mid-cycle, and the error they leave at release against the start run's reference edges.

    Before release the control voltage holds, so the oscillator's phase is f(vctrl) t + phi0 and its
    rises and the divider's are known without a run: the restart takes the first rise after the start
    run's REF0 capture, and DIV rises at the pattern's rises after it, the divider delay later.
    """
    volts, hertz = tuning_table(parameters, band)
    frequency = float(np.interp(vctrl, volts, hertz))
    capture = start["capture"]
    phase0 = (0.5 - frequency * capture) % 1.0          # capture half a cycle before a rise
    restart = int(round(frequency * capture + phase0 + 0.5))
    margin = restart - (frequency * capture + phase0)
    levels, _ = divider_sequence(MODE, 4 * sum(model.PATTERNS[MODE]))
    counts = [n for n in range(1, len(levels)) if levels[n] and not levels[n - 1]]
    div = np.array([(restart + n - phase0) / frequency for n in [0, *counts]]) + parameters.divider_delay_s
    table = start["table"]
    refm = measure.edge_times(table["time"], table["refm"], setup["vdd"] / 2, "rise")
    released = refm[(refm > start["release"]) & (refm < START_STOP - SAMPLER_READ)]
    ref_times, errors = measure.pfd_errors(released, div, window=3e-9)
    error = measure.restart_error(ref_times, errors, float(ref_times[0]), 2 * PERIOD)
    init_phase = 360.0 * phase0
    print(f"behavioural_restart_rise = {restart}")
    print(f"behavioural_restart_error_ps = {error * 1e12:.2f}")
    print(f"behavioural_capture_margin = {margin:.3f}")
    print(f"behavioural_init_phase_deg = {init_phase:.1f}")
    if not CAPTURE_GUARD < margin < 1 - CAPTURE_GUARD:
        raise BenchError(f"the behavioural restart capture margin is {margin:.2f} of a VCO cycle")
    return fitted_stand_ins(setup, parameters, band, init_phase, restart, start["div_rise"], start["release"]), error


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def lock_edges(folder, vdd, name):
    """PFD errors, divider index and sampler decisions of every reference edge after release."""
    _, names = lock_probes()
    table = measure.read_table(folder / f"{name}.txt", names)
    half = vdd / 2
    stop = table["time"][-1]
    refm = measure.edge_times(table["time"], table["refm"], half, "rise")
    div = measure.edge_times(table["time"], table["div"], half, "rise")
    ref0 = measure.edge_times(table["time"], table["ref0"], half, "rise")

    # Edges after release
    released = refm[(refm > SYNC_DROP + PERIOD / 4) & (refm < stop - SAMPLER_READ)]
    ref_times, errors = measure.pfd_errors(released, div, window=2e-9)
    lines = [table[f"i{k}"] for k in range(6)]
    indices = measure.index_readings(table["time"], lines, ref_times, half)
    rises = ref0[(ref0 > SYNC_DROP) & (ref0 < stop)]
    at_ref0 = measure.index_readings(table["time"], lines, rises, half)

    # Sampler decision of each edge's own index
    decisions = np.zeros(ref_times.size, dtype=bool)
    for k in range(6):
        chosen = indices == k
        decisions[chosen] = measure.levels_at(table["time"], table[f"bb{k}"], ref_times[chosen] + SAMPLER_READ, half)
    return table, ref_times, errors, indices, at_ref0, decisions


def judge_lock(setup, name, settling):
    """Print one run's figures and return the reasons its judgement fails.

    The settling run gives the lock rows and shows that the error has settled; the run on
    transistors alone, started in lock, gives jitter and power and shows the count and the sign
    of every correction. Each comparator input is compared with its bias tap node.
    """
    table, ref_times, errors, indices, at_ref0, decisions = lock_edges(setup["folder"], setup["vdd"], name)
    half = setup["vdd"] / 2
    stop = table["time"][-1]
    start = stop - WINDOW
    clock = measure.edge_times(table["time"], table["clkout"], half, "rise")
    last = ref_times > start
    window_clock = clock[(clock > start) & (clock <= stop)]
    prefix = "" if settling else "locked_"

    # Rows of this run
    frequency = abs(measure.frequency_error_ppm(clock, OUTPUT_HZ, start, stop))
    phase = abs(measure.worst(errors[last])) * 1e12
    print(f"{prefix}freq_error_ppm = {frequency:.3f}")
    print(f"{prefix}phase_error_ps = {phase:.2f}")
    if not settling:
        print(f"dj_pp_ps = {measure.tie_peak_to_peak(window_clock) * 1e12:.2f}")
        print(f"power_mw = {measure.mean_power(table['time'], table['idd'], setup['vdd'], start, stop) * 1e3:.3f}")
        acquiring(table, clock, start, stop)
        threshold_changes(table, start, stop)

    # Per-index errors and inputs
    for k in range(6):
        chosen = last & (indices == k)
        if chosen.any():
            print(f"{prefix}edge{k}_error_ps = {np.mean(errors[chosen]) * 1e12:.2f}")
    print(f"{prefix}vctrl_end_v = {measure.mean_value(table['time'], table['vctrl'], start, stop):.4f}")
    for key in comparator_inputs():
        reference = table[f"tap_{key}"]
        offset = measure.mean_value(table["time"], table[f"input_{key}"] - reference, start, stop)
        print(f"{prefix}input_{key}_offset_mv = {offset * 1e3:.3f}")

    # Judgement
    sign_faults = measure.sampler_sign_faults(errors, indices, decisions)
    pump_faults = measure.pump_sign_faults(table["time"], table["vctrl"], ref_times, errors, 0.5e-9, 1.5e-9)
    print(f"{prefix}idx_faults = {int(np.sum(at_ref0 != 0))}")
    print(f"{prefix}idx_unknown = {int(np.sum(indices < 0))}")
    print(f"{prefix}sign_faults = {sign_faults}")
    print(f"{prefix}pump_sign_faults = {pump_faults}")
    print(f"{prefix}signs_judged = {int(np.sum(np.abs(errors) > measure.SIGN_THRESHOLD))}")
    if settling:
        drift = measure.settling_drift(ref_times, errors, indices, stop, PERIOD)
        print(f"settle_drift_ps = {drift * 1e12:.2f}")
    else:
        drift = 0.0
    failures = measure.lock_failures(at_ref0, sign_faults, drift)
    if pump_faults:
        failures.append(f"{pump_faults} pump corrections have the wrong sign")
    if np.any(indices < 0):
        failures.append(f"IDX is not one-hot at {int(np.sum(indices < 0))} reference edges")
    return [f"{'settling' if settling else 'locked'} run: {failure}" for failure in failures], ref_times, errors, indices


def acquiring(table, clock, start, stop):
    """Control voltage change and frequency error of each half across the window, and the jitter of
    its last half, so that a run still acquiring shows it."""
    first = measure.mean_value(table["time"], table["vctrl"], start, start + PERIOD)
    last = measure.mean_value(table["time"], table["vctrl"], stop - PERIOD, stop)
    middle = (start + stop) / 2
    halves = [measure.frequency_error_ppm(clock, OUTPUT_HZ, *window) for window in ((start, middle), (middle, stop))]
    late = clock[(clock > middle) & (clock <= stop)]
    print(f"locked_vctrl_change_mv = {(last - first) * 1e3:.3f}")
    print(f"locked_freq_error_first_half_ppm = {halves[0]:.3f}")
    print(f"locked_freq_error_last_half_ppm = {halves[1]:.3f}")
    print(f"locked_dj_last_half_ps = {measure.tie_peak_to_peak(late) * 1e12:.2f}")


def settled_levels(table, shift):
    """Each trim DAC output and each capacitor node of the reference bias at the settling run's last
    whole reference cycle, at the reference phase of t = 0, for the run on transistors alone to start
    from: ({comparator: volts}, {node: volts}).

    The settling run holds the later codes for six of the outputs' time constants, where the start
    run's two samples leave a fast first-cycle step and the input charge's drift in the estimate. The
    reference bias's nodes start at their operating point otherwise, about 0.3 mV off their cycle
    mean, and the trim DAC outputs follow them. The settling run's reference is `shift` seconds late
    at the end, so the phase of t = 0 falls `shift` after a whole number of periods.
    """
    stop = table["time"][-1]
    cycles = math.floor((stop - shift) / PERIOD)
    at = cycles * PERIOD + shift
    if cycles < 1 or at < SETTLE_STOP / 2:
        raise BenchError(f"the settling run ends at {stop * 1e9:.1f} ns, too early for its settled thresholds")
    thresholds = {name: float(np.interp(at, table["time"], table[f"threshold_{name}"])) for name in INPUTS}
    reference = {node: float(np.interp(at, table["time"], table[f"reference_{node}"])) for node in REFERENCE_NODES}
    return thresholds, reference


def threshold_changes(table, start, stop):
    """Each trim DAC output's mean over the window's last reference cycle less that over its first."""
    changes = {}
    for name in INPUTS:
        first = measure.mean_value(table["time"], table[f"threshold_{name}"], start, start + PERIOD)
        last = measure.mean_value(table["time"], table[f"threshold_{name}"], stop - PERIOD, stop)
        changes[name] = last - first
        print(f"locked_threshold_{name}_change_mv = {changes[name] * 1e3:.3f}")
    return changes


def responses(expected, measured, own, tail):
    """Each error less its edge index's mean over the tail, for the model and the transistors."""
    response_model = np.empty_like(expected)
    response_measured = np.empty_like(measured)
    static = 0.0
    for k in range(6):
        chosen = own == k
        if not np.any(chosen & tail):
            raise BenchError(f"edge index {k} has no edge in the last ten cycles")
        settled_model = expected[chosen & tail].mean()
        settled_measured = measured[chosen & tail].mean()
        static = max(static, abs(settled_model - settled_measured))
        response_model[chosen] = expected[chosen] - settled_model
        response_measured[chosen] = measured[chosen] - settled_measured
    return response_model, response_measured, static


def step_error(model, parameters, band, vctrl, trims, ref_times, errors, indices):
    """Largest difference of the response to the step, model against transistors, in percent of the step.

    Each run's response is its PFD error less that edge index's mean over the run's last ten
    reference cycles, so the static pattern errors, printed apart, do not enter. The restart leaves
    the transistors a few tens of ps off the intended step, so the step is the one they saw: the
    model is run again with the step that gives its first edge after the step the transistors'
    first response. That step must lie within a factor of two of the intended one, with its sign.
    """
    after = ref_times > STEP_AT
    own = indices[after]
    if np.any(own < 0):
        raise BenchError("an edge after the step has no index")
    relative = ref_times[after] - STEP_AT
    measured = errors[after]
    tail = relative > relative[-1] - WINDOW
    duration = relative[-1] + PERIOD

    def model_errors(step):
        times, values = model.step_response(parameters, MODE, band, vctrl, trims, step, duration,
                                            at_edge=1, origin_s=STEP_AT - SINE_START)
        times = np.asarray(times)
        nearest = np.abs(times[None, :] - relative[:, None]).argmin(axis=1)
        if np.max(np.abs(times[nearest] - relative)) > 1e-9:
            raise BenchError("the model's edges do not line up with the transistors' edges after the step")
        # The model counts a late reference as positive, the PFD error here is t_div - t_ref.
        return -np.asarray(values)[nearest]

    first_model, first_measured, _ = responses(model_errors(PHASE_STEP), measured, own, tail)
    scale = first_measured[0] / first_model[0]
    if not 0.5 <= scale <= 2:
        raise BenchError(f"the transistors' first response after the step is {first_measured[0] * 1e12:.1f} ps "
                         f"against the model's {first_model[0] * 1e12:.1f} ps, not the same step")
    step = PHASE_STEP * scale
    response_model, response_measured, static = responses(model_errors(step), measured, own, tail)
    print(f"step_seen_ps = {step * 1e12:.1f}")
    print(f"static_difference_ps = {static * 1e12:.2f}")
    return float(np.max(np.abs(response_model - response_measured)) / step * 100)


# ----------------------------------------------------------------------------
# Codes from the model or from the stand-in search
# ----------------------------------------------------------------------------

def model_codes(setup, blocks, model):
    started = cpu_seconds()
    parameters = blocks.measure(setup)
    print(f"measure_minutes = {(cpu_seconds() - started) / 60:.2f}")
    band, tap, count = model.band_search(parameters, MODE)
    vctrl = float(model.lock_voltage(parameters, MODE, band))
    codes, flags = model.calibrate(parameters, MODE, AMPLITUDE_VPP, (0.0, 0.0, 0.0), band, vctrl)
    trims = dict(zip("zhl", (int(code) for code in codes)))
    print(f"band = {band}")
    print(f"band_count = {count}")
    print(f"tap = {tap}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    for key, name in (("z", "zero"), ("h", "high"), ("l", "low")):
        print(f"trim_{name}_code = {trims[key]}")
    if any(flags):
        raise BenchError(f"calibration in the model ended at a trim limit: {flags}")
    return parameters, band, vctrl, trims


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def model_bench(setup):
    started = cpu_seconds()
    parameters = blocks.measure(setup)
    balance.run(setup, parameters)
    cases.run(setup, parameters)
    print(f"model_minutes = {(cpu_seconds() - started) / 60:.2f}")


def chip_calibration(parameters, band, vctrl, trims, coupling, start, vdd):
    """Calibration in the model on the thresholds that the start run shows; the later runs start from its codes.

    Each trim DAC output's starting value moves by its code change times the trim step at the DAC
    output (the model's step is referred to the zero comparator's input, so it is scaled back by the
    two inputs' coupling gains), and the reference edges move on average by what the model gives for the new codes, which is taken out
    of the restart errors that the start run measured at the old codes (returned as `moved`).
    """
    corrected = chip_thresholds(parameters, trims, start, vdd)
    old = tuple(trims[TRIMS[name]] for name in model.COMPARATORS)
    codes, flags = model.calibrate(corrected, MODE, AMPLITUDE_VPP, (0.0, 0.0, 0.0), band, vctrl, trims=old)
    if any(flags):
        raise BenchError(f"calibration on the chip's thresholds ended at a trim limit: {flags}")
    new = dict(trims)
    mended = dict(coupling, thresholds=dict(coupling["thresholds"]))
    for c, name in enumerate(model.COMPARATORS):
        new[TRIMS[name]] = int(codes[c])
        node_step = corrected.trim_step_v[c] * coupling[f"gain_{name}"] / coupling["gain_zero"]
        mended["thresholds"][name] += (codes[c] - old[c]) * node_step
        print(f"chip_trim_{name}_code = {int(codes[c])}")
    before = model.edge_offsets(corrected, AMPLITUDE_VPP, old, (0.0, 0.0, 0.0))
    after = model.edge_offsets(corrected, AMPLITUDE_VPP, tuple(codes), (0.0, 0.0, 0.0))
    moved = float(np.mean([b - a for a, b in zip(before, after)]))
    print(f"chip_codes_edge_move_ps = {moved * 1e12:.2f}")
    return corrected, new, mended, moved


def loop_bench(setup):
    """Codes from the model, then the specification's two runs.

    A whole-chip run long enough to settle a 0.2 ns step (about 1.5 us) costs over 30 CPU-minutes a
    corner, so the settling run has the oscillator and divider behavioural, fitted to their block
    measurements at this corner, and ten reference cycles on transistors alone, started in lock,
    show the count and the sign of every correction, the jitter and the power.
    """
    started = cpu_seconds()
    print(f"mode = {MODE}")
    print(f"output_mhz = {OUTPUT_HZ / 1e6:.1f}")
    parameters, band, vctrl, trims = model_codes(setup, blocks, model)
    tuning = model.Tuning(*parameters.bands[(MODE, band)])

    # Oscillator alone with settled band plates, for the plates' starts and a first lock voltage
    plates, alone, minutes = blocks.plate_levels(setup, band, vctrl)
    start_vctrl = vctrl + (OUTPUT_HZ - alone) / tuning.gain(vctrl)
    print(f"plates_frequency_mhz = {alone / 1e6:.3f}")
    print(f"start_vctrl_v = {start_vctrl:.4f}")
    print(f"plates_minutes = {minutes:.2f}")

    taus, _ = threshold_tau(setup, trims)
    coupling = dict(coupling_lead(setup, band, trims), plates=plates)
    # The ring starts with ring1 low. Where the restart's REF0 rise then falls within the guard of a
    # VCO edge, the start run is repeated with ring1 high, which moves the ring's phase at the
    # restart, on plate starts searched for that start of the ring, and the run on transistors alone
    # starts the same way.
    try:
        coupling, start = start_run(setup, band, trims, start_vctrl, coupling, taus, parameters)
    except CaptureTooClose as error:
        print(f"start_first_capture_margin = {error.margin:.3f}")
        plates, again, minutes = blocks.plate_levels(setup, band, vctrl, ring1=setup["vdd"], name="plates_high")
        print(f"plates_high_frequency_mhz = {again / 1e6:.3f}")
        print(f"plates_high_minutes = {minutes:.2f}")
        coupling = dict(coupling, ring1=setup["vdd"], plates=plates)
        coupling, start = start_run(setup, band, trims, start_vctrl, coupling, taus, parameters)
    print(f"start_ring1_v = {coupling.get('ring1', 0.0):.3f}")
    parameters, trims, coupling, moved = chip_calibration(parameters, band, vctrl, trims, coupling, start, setup["vdd"])
    start = dict(start, error=start["error"] - moved)
    stand_ins, behavioural_error = behavioural_blocks(setup, parameters, band, vctrl, start)
    behavioural_error -= moved
    print(f"codes_minutes = {(cpu_seconds() - started) / 60:.2f}")

    # Settling run
    behavioural = dict(setup, stand_ins=[stand_ins], stand_in_names=["vco", "divider"])
    settle_shift = behavioural_error + PHASE_STEP
    minutes = lock_run(behavioural, band, trims, vctrl, coupling, SETTLE_STOP, "settle", armed=True,
                       shift=settle_shift, max_step=SETTLE_STEP)
    print(f"settle_run_minutes = {minutes:.2f}")
    failures, ref_times, errors, indices = judge_lock(setup, "settle", settling=True)
    _, names = lock_probes()
    settled, reference = settled_levels(measure.read_table(setup["folder"] / "settle.txt", names), settle_shift)
    for name in INPUTS:
        print(f"locked_threshold_{name}_start_mv = {(settled[name] - coupling['thresholds'][name]) * 1e3:.3f}")
    coupling = dict(coupling, thresholds=settled, reference=reference)
    codes = tuple(trims[key] for key in "zhl")
    print(f"step_error_pct = {step_error(model, parameters, band, vctrl, codes, ref_times, errors, indices):.2f}")

    # Transistors alone, started in lock. The start run's restart error is taken out, less the time
    # that the lock frequency gains on the start run's from t = 0 to the first edge after release.
    locked_vctrl = start_vctrl + (OUTPUT_HZ - start["frequency"]) / tuning.gain(start_vctrl)
    early = start["at"] * (1 - start["frequency"] / OUTPUT_HZ)
    print(f"locked_vctrl_start_v = {locked_vctrl:.4f}")
    minutes = lock_run(setup, band, trims, locked_vctrl, coupling, start["release"] + LOCKED_SPAN, "locked",
                       armed=True, shift=start["error"] - early)
    print(f"locked_run_minutes = {minutes:.2f}")
    more, _, _, _ = judge_lock(setup, "locked", settling=False)
    _, names = lock_probes()
    locked_release(measure.read_table(setup["folder"] / "locked.txt", names), setup["vdd"], start["release"])
    failures += more
    if failures:
        raise BenchError("; ".join(failures))


# ----------------------------------------------------------------------------
# Behavioural stand-ins for bring-up
# ----------------------------------------------------------------------------

STAND_INS = Path(__file__).resolve().parent.parent / "benches" / "behavioural"


def stand_ins(folder, names):
    """Write the chosen behavioural blocks ahead of the netlist, since ngspice keeps a subcircuit's first definition."""
    text = (STAND_INS / "blocks.sp").read_text()
    models = [line for line in text.splitlines() if line.startswith(".model to_")]
    found = {}
    for part in text.split(".subckt ")[1:]:
        found[part.split()[0]] = ".subckt " + part.split(".ends")[0] + ".ends"
    unknown = [name for name in names if name not in found]
    if unknown:
        raise BenchError(f"no behavioural stand-in for {', '.join(unknown)}")
    divider_library(folder)
    path = folder / "stand_ins.sp"
    path.write_text("\n".join(["* behavioural stand-ins", *models, *(found[name] for name in names), ""]))
    return [path]


def main(arguments):
    if not arguments or arguments[0] not in ("model", "loop"):
        raise BenchError("usage: python3 -m hebedge.loopbench model|loop [--behavioural BLOCK,...]")
    if MODE not in model.PATTERNS:
        raise BenchError(f"HEBEDGE_MODE must be 0 (720 MHz) or 1 (960 MHz), not {os.environ.get('HEBEDGE_MODE')!r}")
    setup = corner()
    setup["folder"].mkdir(parents=True, exist_ok=True)
    setup["kit_cells"] = kit_cells(setup)
    setup["levels_above"] = levels_above(setup)
    if len(arguments) > 2 and arguments[1] == "--behavioural":
        setup["stand_in_names"] = arguments[2].split(",")
        setup["stand_ins"] = stand_ins(setup["folder"], setup["stand_in_names"])
    if arguments[0] == "model":
        model_bench(setup)
    else:
        loop_bench(setup)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ValueError, ImportError) as error:
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'loop'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
