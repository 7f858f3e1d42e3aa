# ============================================================================
# restart.py    divider restart swept over the REF0 phase
# ============================================================================

import math
import sys

import numpy as np

from hebedge.blocks import (MAX_STEP, PERIOD, REFERENCE_HZ, TARGET_HZ, control, falls, read_values, read_waves,
                            rises)
from hebedge.decks import BenchError, bits, corner, cpu_seconds, kit_cells, simulate
from hebedge.model import PATTERNS
from hebedge.refpath import INPUTS, TRIMS, reference_path

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

SLOTS        = 24
MODES        = (1, 0)
SPREAD       = {1: 19, 0: 14}   # counts of clocks between restarts, above the shortest
STRIDE       = {1: 17, 0: 13}   # step through them, prime to SPREAD
RESET        = 3e-9             # rstb released
FIRST_RUN    = 10e-9            # reset to the first restart, past the first DIV rise
CLOCK_START  = 0.2e-9
SYNC_LEAD    = 1.5e-9           # sync and pfd_arm rise before the restart's REF0 rise
SYNC_HOLD    = 5e-9             # and fall after it, once the hold window and the release are past
IDLE_AFTER   = 5.5e-9           # restart's REF0 rise to the next one, which finds sync low
SETTLE       = 3e-9             # that rise to the next restart, two clocks for the capture chain to clear
REF0_HIGH    = 1e-9
SOURCE_EDGE  = 50e-12
MATCH_WINDOW = 1e-9             # source step to the REF0 rise at the divider pin
REFM_EDGE1   = PERIOD / 12
ERROR_LIMIT  = 200e-12

# Earliest REFM edge 1 of a first lock: trims at reset, the largest reference and the +A/2
# comparator's threshold error at the 3-sigma bound that its comparator rows hold, towards vcm.
RESET_CODE   = 64
LARGE_VPP    = 0.96
OFFSET_BOUND = 10e-3

# Capture at its metastable phase
METASTABLE_CORNERS = ("ss_hot",)
BISECT_STEP        = 0.01e-12
BISECT_AFTER       = 2.5e-9      # REF0 source step to the end of a bisection run, past hold's rise

# Loads are plain capacitors, because the bench's netlist holds the divider
# alone. Each is the top level's wire plus the charge over vdd that the load's
# pin drew in a 0 to 1.8 V step at tt (outdrv 1.9 fF, PFD div 4.1 fF, sampler
# div 2.3 fF and index 0.8 fF). pfd_en and fbclk get about one small gate each.
LOADS = {
    "clk":    14e-15,
    "div":    16e-15,
    "i0":     7e-15,
    "i1":     7e-15,
    "i2":     7e-15,
    "i3":     7e-15,
    "i4":     7e-15,
    "i5":     7e-15,
    "pfd_en": 2e-15,
    "fbclk":  2e-15,
}

WAVES = ("clk", "ref0", "div", "i1", "fbclk", "pfd_en", "hold", "seen1")
NODES = {"hold": "xdut.hold", "seen1": "xdut.seen1"}


# ----------------------------------------------------------------------------
# Stimulus and deck
# ----------------------------------------------------------------------------

def schedule(mode, slots=SLOTS):
    """Source times of one mode's sweep: reset, restart REF0 rises and the REF0 rises with sync low.

    Restart n lands n/slots of a clock after a clock rise. The clocks between restarts step by
    STRIDE through SPREAD counts from the shortest, so the REF0 rise meets the old count at a new
    place each time. The pattern repeats after half of it, and that range covers both short gaps
    of the half and most of its long gap.
    """
    if mode not in PATTERNS or slots < 1:
        raise BenchError(f"no sweep of {slots} slots in mode {mode}")
    period = 1 / TARGET_HZ[mode]
    shortest = math.ceil((IDLE_AFTER + SETTLE) / period)

    # The clock pin rises on the source's fall, through buf_1 and inv_12
    clock = math.ceil((RESET + FIRST_RUN) / period)
    restarts = []
    for slot in range(slots):
        restarts.append(CLOCK_START + (clock + 0.5 + slot / slots) * period)
        clock += shortest + (slot * STRIDE[mode]) % SPREAD[mode]
    idle = [time + IDLE_AFTER for time in restarts]
    return {
        "mode": mode,
        "pattern": PATTERNS[mode],
        "period": period,
        "reset": RESET,
        "restarts": restarts,
        "idle": idle,
        "stop": restarts[-1] + IDLE_AFTER + SETTLE,
    }


def pwl(points):
    return "PWL(" + " ".join(f"{time:.12g} {{vdd*{level}}}" for time, level in points) + ")"


def pulses(starts, width):
    points = [(0.0, 0)]
    for start in starts:
        points += [(start, 0), (start + SOURCE_EDGE, 1), (start + width, 1), (start + width + SOURCE_EDGE, 0)]
    return points


def sweep_deck(plan):
    period = plan["period"]
    ref0 = sorted(plan["restarts"] + plan["idle"])
    sync = pulses([time - SYNC_LEAD for time in plan["restarts"]], SYNC_LEAD + SYNC_HOLD)
    reset = [(0.0, 0), (plan["reset"], 0), (plan["reset"] + SOURCE_EDGE, 1)]
    saved = " ".join(f"v({NODES.get(name, name)})" for name in WAVES)
    return [
        "Vdd vdd 0 {vdd}",
        f"Vmode mode 0 {{vdd*{plan['mode']}}}",
        f"Vclk clksrc 0 PULSE(0 {{vdd}} {CLOCK_START:.6g} 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
        "xck1 clksrc 0 0 vdd vdd ckmid sky130_fd_sc_hd__buf_1",
        "xck2 ckmid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_12",
        f"Vrst rstsrc 0 {pwl(reset)}",
        f"Vref refsrc 0 {pwl(pulses(ref0, REF0_HIGH))}",
        f"Vsync syncsrc 0 {pwl(sync)}",
        "xrs rstsrc 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1",
        "xrf refsrc 0 0 vdd vdd ref0 sky130_fd_sc_hd__buf_1",
        "xsy syncsrc 0 0 vdd vdd sync sky130_fd_sc_hd__buf_1",
        "xar syncsrc 0 0 vdd vdd pfd_arm sky130_fd_sc_hd__buf_1",
        "xdut clk mode sync ref0 rstb pfd_arm div i0 i1 i2 i3 i4 i5 fbclk pfd_en vdd 0 divider",
        *[f"Cl_{node} {node} 0 {farads * 1e15:.3g}f" for node, farads in LOADS.items()],
        f".save {saved}",
        f".tran 10p {plan['stop']:.6g} 0 {MAX_STEP:.3g}",
    ], saved


def sweep(setup, mode, slots=SLOTS):
    """One mode's transient: the table of WAVES, its plan and CPU-minutes."""
    plan = schedule(mode, slots)
    name = f"restart_m{mode}"
    lines, saved = sweep_deck(plan)
    minutes = simulate(setup, name, "\n".join(
        [*lines, *control("set wr_singlescale", "run", f"wrdata {name}.txt {saved}")]))
    return read_waves(setup["folder"] / f"{name}.txt", list(WAVES)), plan, minutes


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def checked(table):
    missing = [name for name in ("time", *WAVES) if name not in table]
    if missing:
        raise BenchError(f"the sweep table lacks {', '.join(missing)}")
    sizes = {np.asarray(table[name]).size for name in ("time", *WAVES)}
    if len(sizes) != 1 or sizes.pop() < 2:
        raise BenchError("the sweep table's columns are empty or of unequal length")
    return table


def clock_period(clock, after):
    clock = clock[clock > after]
    if clock.size < 3:
        raise BenchError(f"{clock.size} clock rises after {after * 1e9:.3f} ns, at least 3 needed")
    return float(np.median(np.diff(clock)))


def last_before(times, when):
    earlier = times[times < when]
    return float(earlier[-1]) if earlier.size else None


def first_after(times, when, stop=math.inf):
    later = times[(times > when) & (times < stop)]
    return float(later[0]) if later.size else None


def restart_rises(ref0, plan):
    found = []
    for source in plan["restarts"]:
        near = ref0[(ref0 >= source) & (ref0 <= source + MATCH_WINDOW)]
        if near.size != 1:
            raise BenchError(f"{near.size} REF0 rises within {MATCH_WINDOW * 1e9:.1f} ns "
                             f"of the restart source step at {source * 1e9:.3f} ns")
        found.append(float(near[0]))
    return found


def slot_figures(table, plan, vdd, edge1_s=None):
    """Figures of each restart in one mode's table, as a list of dicts in slot order.

    A slot runs from its restart's REF0 rise to the next restart's, and its release is looked for
    from the REF0 rise before it, which found sync low. Edge 1 is the first DIV rise after hold
    falls, because the old count can still give a DIV rise between REF0 and the capture. The capture is
    the clock rise before the one at which seen1 rises, so a capture that resolves late counts from the
    clock that took it. A restart fails when hold does not assert, seen1 does not follow, edge 1 is missing, IDX 1 is low just after it, edge 1 lies
    more than ERROR_LIMIT from its place, FBCLK stays low from one to three clocks after the
    capture (no window pulse), or a DIV rise comes between the release and edge 1. The margin is
    taken to the earlier of DIV edge 1 and REFM edge 1, edge1_s after REF0 (T/12 if not given).
    """
    checked(table)
    edge1_s = REFM_EDGE1 if edge1_s is None else edge1_s
    half = vdd / 2
    pattern = plan["pattern"]
    clock = rises(table, "clk", half)
    ref0 = rises(table, "ref0", half)
    div = rises(table, "div", half)
    hold_up = rises(table, "hold", half)
    hold_down = falls(table, "hold", half)
    seen_up = rises(table, "seen1", half)
    enable = rises(table, "pfd_en", half)
    period = clock_period(clock, plan["reset"])

    starts = restart_rises(ref0, plan)
    stops = starts[1:] + [float(table["time"][-1])]
    results = []
    for slot, (ref, stop) in enumerate(zip(starts, stops)):
        start = last_before(ref0, ref)
        start = plan["reset"] if start is None else start
        first = first_after(clock, ref)
        if first is None:
            raise BenchError(f"no clock rise after the REF0 rise at {ref * 1e9:.3f} ns")

        # Divider delay from the last edge of the old count
        previous = last_before(div, ref)
        tick = None if previous is None else last_before(clock, previous)
        if tick is None:
            raise BenchError(f"no DIV rise after a clock rise before the REF0 rise at {ref * 1e9:.3f} ns")
        delay = previous - tick

        result = {"mode": plan["mode"], "slot": slot, "ref0": ref, "fraction": (first - ref) / period,
                  "period": period, "delay_s": delay, "capture": None, "edge1": None, "error_s": None,
                  "release": None, "margin_s": None, "after_edge0_s": None, "edge0_s": None,
                  "release_s": None, "reasons": []}
        reasons = result["reasons"]

        # Capture and edge 1
        raised = first_after(hold_up, ref, stop)
        if raised is None:
            reasons.append("hold")
        else:
            # A capture that resolves late is taken by seen1 a clock later, and the restart moves with it
            seen = first_after(seen_up, raised, stop)
            taken = None if seen is None else clock[clock < seen]
            if taken is None or taken.size < 2:
                reasons.append("seen1")
            else:
                result["capture"] = float(taken[-2])
            lowered = first_after(hold_down, raised, stop)
            result["edge1"] = None if lowered is None else first_after(div, lowered, stop)
            if result["edge1"] is None:
                reasons.append("edge 1")
        if result["edge1"] is not None and result["capture"] is not None:
            edge1 = result["edge1"]
            place = result["capture"] + (pattern[0] - 1) * period + delay
            result["error_s"] = edge1 - place
            result["edge0_s"] = edge1 - pattern[0] * period - first
            if np.interp(edge1 + period / 4, table["time"], table["i1"]) <= half:
                reasons.append("idx")
            if abs(result["error_s"]) > ERROR_LIMIT:
                reasons.append("error")
        if result["capture"] is not None:
            window = (table["time"] > result["capture"] + period) & (table["time"] < result["capture"] + 3 * period)
            if not np.any(window) or np.max(table["fbclk"][window]) <= half:
                reasons.append("fbclk")

        # Release
        release = first_after(enable, start, stop)
        if release is not None:
            result["release"] = release
            result["after_edge0_s"] = release - ref
            result["release_s"] = release - first
            if result["edge1"] is not None:
                result["margin_s"] = min(result["edge1"], ref + edge1_s) - release
                if first_after(div, release, result["edge1"]) is not None:
                    reasons.append("stray")
        result["failed"] = bool(reasons)
        results.append(result)
    return results


def fbclk_widths(table, plan, vdd):
    """Whole high and whole low pulses of FBCLK after the reset, in clock periods."""
    checked(table)
    half = vdd / 2
    period = clock_period(rises(table, "clk", half), plan["reset"])
    up = rises(table, "fbclk", half)
    down = falls(table, "fbclk", half)
    widths = []
    for starts, ends in ((up, down), (down, up)):
        starts = starts[starts > plan["reset"]]
        widths.append([float(ends[ends > when][0] - when) / period for when in starts if np.any(ends > when)])
    return tuple(widths)


def fbclk_pulses(table, plan, vdd):
    """Shortest whole high and low pulse of FBCLK after the reset, in clock periods."""
    highs, lows = fbclk_widths(table, plan, vdd)
    if not highs or not lows:
        raise BenchError("no whole FBCLK pulse after the reset")
    return min(highs), min(lows)


def worst(results, key):
    values = [result[key] for result in results if result[key] is not None]
    if not values:
        raise BenchError(f"no slot gave {key}")
    return min(values)


def figures(results, pulses):
    """Sign-off figures of every slot and each mode's shortest FBCLK pulses (high, low)."""
    if not results or not pulses:
        raise BenchError("no restart slots or FBCLK pulses to report")
    return {
        "failures":               sum(result["failed"] for result in results),
        "fbclk_high_cycles":      min(high for high, _ in pulses),
        "fbclk_low_cycles":       min(low for _, low in pulses),
        "releases_missing":       sum(result["release"] is None for result in results),
        "release_margin_ns":      worst(results, "margin_s") * 1e9,
        "release_after_edge0_ns": worst(results, "after_edge0_s") * 1e9,
    }


def model_points(slots):
    """(fraction, edge0_s, release_s) of every slot, sorted by fraction; a failed slot raises."""
    if not slots:
        raise BenchError("no restart slots")
    bad = [slot["slot"] for slot in slots if slot["failed"] or slot["release_s"] is None]
    if bad:
        raise BenchError(f"slots {bad} failed or gave no release, so the model has no timing for them")
    return tuple(sorted((slot["fraction"], slot["edge0_s"], slot["release_s"]) for slot in slots))


def run_sweep(setup, mode, slots=SLOTS):
    """Restart figures of one mode (slot_figures) and CPU-minutes of its run."""
    table, plan, minutes = sweep(setup, mode, slots)
    return slot_figures(table, plan, setup["vdd"]), minutes


# ----------------------------------------------------------------------------
# Earliest REFM edge 1
# ----------------------------------------------------------------------------

EDGE_INPUTS = ("zero", "high")


def path_deck(vdd):
    """Reference path at the reset codes: operating point of each comparator input and threshold, and the
    coupling from the pad's source at the reference frequency."""
    lines = [f"Vdd vdd 0 {vdd:.6g}", "Vtap1 tap1 0 0", f"Vtap0 tap0 0 {vdd:.6g}", "Vstep step 0 0",
             "Vsine emf 0 dc 0 ac 1", "Rsource emf refin 50", "Cpad refin 0 1p $ pad and ESD, estimate"]
    for short in TRIMS.values():
        for bit, value in zip(range(6, -1, -1), bits(RESET_CODE)):
            lines.append(f"Vt{short}{bit} t{short}{bit} 0 {vdd * value:.6g}")
    lines += reference_path()
    script = ["dc vstep 0 1 1"]
    for name in EDGE_INPUTS:
        script += [f"let value = v({INPUTS[name]})[0]", f"echo mean_{name}_v = $&value",
                   f"let value = v(xcmp_{name}.thr)[0]", f"echo thr_{name}_v = $&value"]
    script += [f"ac lin 1 {REFERENCE_HZ:.6g} {REFERENCE_HZ:.6g}"]
    for name in EDGE_INPUTS:
        script += [f"let value = mag(v({INPUTS[name]}))", f"echo gain_{name} = $&value",
                   f"let value = ph(v({INPUTS[name]}))", f"echo lead_{name} = $&value"]
    return [*lines, *control(*script)]


def path_names():
    return [f"{kind}_{name}" + ("_v" if kind in ("mean", "thr") else "")
            for name in EDGE_INPUTS for kind in ("mean", "thr", "gain", "lead")]


def edge1_after_ref0(values, amplitude_vpp=LARGE_VPP, offset_v=OFFSET_BOUND, reference_hz=REFERENCE_HZ):
    """REFM edge 1 less REF0, t = (asin(x_h / (A/2)) - phi_h - asin(x_z / (A/2)) + phi_z) / (2 pi f).

    x_c = (thr_c - mean_c - o_c) / g_c is the source level at which comparator c's input reaches its
    threshold, with o the +A/2 comparator's offset towards vcm, and phi_c is its input's phase lead.
    The two comparators' delays are taken as equal.
    """
    missing = [name for name in path_names() if name not in values]
    if missing:
        raise BenchError(f"the reference path gave no {', '.join(missing)}")
    half = amplitude_vpp / 2
    angles = {}
    for name, offset in zip(EDGE_INPUTS, (0.0, offset_v)):
        gain = values[f"gain_{name}"]
        if not 0.5 < gain <= 1.01:
            raise BenchError(f"the {name} comparator input has a coupling gain of {gain:.4g}")
        level = (values[f"thr_{name}_v"] - values[f"mean_{name}_v"] - offset) / gain
        if not (abs(level) < half and math.isfinite(values[f"lead_{name}"])):
            raise BenchError(f"the {name} comparator's level {level * 1e3:.1f} mV is outside the {amplitude_vpp} Vpp sine")
        angles[name] = math.asin(level / half) - values[f"lead_{name}"]
    delay = (angles["high"] - angles["zero"]) / (2 * math.pi * reference_hz)
    if not 0 < delay < 1 / (4 * reference_hz):
        raise BenchError(f"REFM edge 1 comes {delay * 1e9:.3f} ns after REF0, outside the first quarter cycle")
    return delay


def earliest_edge1(setup):
    """edge1_after_ref0 of the corner's reference path, and CPU-minutes of its deck."""
    minutes = simulate(setup, "restart_path", "\n".join(path_deck(setup["vdd"])))
    values = read_values((setup["folder"] / "restart_path.log").read_text(), path_names())
    return edge1_after_ref0(values), minutes


# ----------------------------------------------------------------------------
# Capture at its metastable phase
# ----------------------------------------------------------------------------

def single_plan(mode, ref0, after=IDLE_AFTER + SETTLE):
    """A plan of one restart whose REF0 source steps at ref0, and of the run to `after` past it."""
    if mode not in PATTERNS:
        raise BenchError(f"no restart in mode {mode}")
    return {"mode": mode, "pattern": PATTERNS[mode], "period": 1 / TARGET_HZ[mode], "reset": RESET,
            "restarts": [ref0], "idle": [ref0 + IDLE_AFTER], "stop": ref0 + after}


def captured_rise(table, plan, vdd):
    """Count of clock rises from the reset's release to the one that captured the restart."""
    checked(table)
    half = vdd / 2
    clock = rises(table, "clk", half)
    ref = restart_rises(rises(table, "ref0", half), plan)[0]
    raised = first_after(rises(table, "hold", half), ref)
    if raised is None:
        raise BenchError(f"hold never rose after the REF0 rise at {ref * 1e9:.3f} ns")
    return int(np.count_nonzero((clock > plan["reset"]) & (clock < raised)))


def bisect(outcome, early, late, step=BISECT_STEP):
    """The last early and first late time of a single change of outcome(time) between early and late."""
    first = outcome(early)
    if outcome(late) == first:
        raise BenchError(f"the capture does not change between {early * 1e9:.6f} and {late * 1e9:.6f} ns")
    while late - early > step:
        middle = (early + late) / 2
        if outcome(middle) == first:
            early = middle
        else:
            late = middle
    return early, late


def metastable_case(setup, mode):
    """Slot figures of the restarts at either side of the capture's metastable phase, their FBCLK pulses,
    the phase (REF0 source step after a clock's mid-period) and the latest hold rise after its capturing
    clock. The bisection runs stop once hold has risen, and the two whole runs repeat them to the end."""
    period = 1 / TARGET_HZ[mode]
    start = CLOCK_START + (math.ceil((RESET + FIRST_RUN) / period) + 0.5) * period

    def run(time, after, name):
        plan = single_plan(mode, time, after)
        lines, saved = sweep_deck(plan)
        simulate(setup, name, "\n".join(
            [*lines, *control("set wr_singlescale", "run", f"wrdata {name}.txt {saved}")]))
        return read_waves(setup["folder"] / f"{name}.txt", list(WAVES)), plan

    def outcome(time):
        return captured_rise(*run(time, BISECT_AFTER, f"restart_bisect_m{mode}"), setup["vdd"])

    early, late = bisect(outcome, start, start + period)

    results, pulses, holds = [], [], []
    for side, time in (("early", early), ("late", late)):
        table, plan = run(time, IDLE_AFTER + SETTLE, f"restart_metastable_m{mode}_{side}")
        found = slot_figures(table, plan, setup["vdd"], setup.get("edge1_s"))
        results += found

        # A run of one restart holds its window pulse whole, but no whole low pulse
        highs, _ = fbclk_widths(table, plan, setup["vdd"])
        pulses.append((min(highs) if highs else math.inf, math.inf))
        hold = first_after(rises(table, "hold", setup["vdd"] / 2), found[0]["ref0"])
        clock = last_before(rises(table, "clk", setup["vdd"] / 2), hold) if hold is not None else None
        if clock is not None:
            holds.append(hold - clock)
    if not holds:
        raise BenchError(f"no hold rise at the metastable phase in mode {mode}")
    return results, pulses, early - start, max(holds)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def number(value, scale, digits):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def show(results):
    print(f"{'mode':>4} {'slot':>4} {'fraction':>8} {'capture':>8} {'error_ps':>9} {'margin_ns':>9}  failed")
    for result in results:
        capture = None if result["capture"] is None else (result["capture"] - result["ref0"]) / result["period"]
        print(f"{result['mode']:>4} {result['slot']:>4} {result['fraction']:>8.3f} {number(capture, 1, 2):>8} "
              f"{number(result['error_s'], 1e12, 1):>9} {number(result['margin_s'], 1e9, 3):>9}  "
              f"{', '.join(result['reasons'])}")


def main():
    setup = corner()
    setup["folder"] = setup["folder"] / "sweep"
    setup["folder"].mkdir(parents=True, exist_ok=True)

    # ngspice expands the kit's device subcircuits far faster under HSPICE-compatible parsing
    (setup["folder"] / ".spiceinit").write_text("set ngbehavior=hsa\n")
    setup["kit_cells"] = kit_cells(setup)
    started = cpu_seconds()
    setup["edge1_s"], _ = earliest_edge1(setup)
    print(f"edge1_earliest_ns = {setup['edge1_s'] * 1e9:.3f}")

    results = []
    pulses = []
    for mode in MODES:
        table, plan, _ = sweep(setup, mode)
        results += slot_figures(table, plan, setup["vdd"], setup["edge1_s"])
        pulses.append(fbclk_pulses(table, plan, setup["vdd"]))

    if setup["name"] in METASTABLE_CORNERS:
        for mode in MODES:
            found, shortest, phase, hold = metastable_case(setup, mode)
            print(f"metastable_m{mode}_phase_ps = {phase * 1e12:.2f}")
            print(f"metastable_m{mode}_hold_ps = {hold * 1e12:.1f}")
            print(f"metastable_m{mode}_failures = {sum(result['failed'] for result in found)}")
            results += found
            pulses += shortest

    show(results)
    for name, value in figures(results, pulses).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"minutes = {(cpu_seconds() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"restart bench failed: {error}", file=sys.stderr)
        sys.exit(1)
