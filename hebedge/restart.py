# ============================================================================
# restart.py    divider restart swept over the REF0 phase
# ============================================================================

import math
import sys

import numpy as np

from hebedge.blocks import MAX_STEP, PERIOD, TARGET_HZ, control, falls, read_waves, rises
from hebedge.decks import BenchError, corner, cpu_seconds, kit_cells, simulate
from hebedge.model import PATTERNS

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

WAVES = ("clk", "ref0", "div", "i1", "fbclk", "pfd_en", "hold")
NODES = {"hold": "xdut.hold"}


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
    return "PWL(" + " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points) + ")"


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


def slot_figures(table, plan, vdd):
    """Figures of each restart in one mode's table, as a list of dicts in slot order.

    A slot runs from its restart's REF0 rise to the next restart's, and its release is looked for
    from the REF0 rise before it, which found sync low. Edge 1 is the first DIV rise after hold
    falls, because the old count can still give a DIV rise between REF0 and the capture. A restart
    fails when hold does not assert, edge 1 is missing, IDX 1 is low just after it, edge 1 lies
    more than ERROR_LIMIT from its place, or a DIV rise comes between the release and edge 1.
    """
    checked(table)
    half = vdd / 2
    pattern = plan["pattern"]
    clock = rises(table, "clk", half)
    ref0 = rises(table, "ref0", half)
    div = rises(table, "div", half)
    hold_up = rises(table, "hold", half)
    hold_down = falls(table, "hold", half)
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
            result["capture"] = last_before(clock, raised)
            if result["capture"] is None:
                raise BenchError(f"no clock rise before hold rose at {raised * 1e9:.3f} ns")
            lowered = first_after(hold_down, raised, stop)
            result["edge1"] = None if lowered is None else first_after(div, lowered, stop)
            if result["edge1"] is None:
                reasons.append("edge 1")
        if result["edge1"] is not None:
            edge1 = result["edge1"]
            place = result["capture"] + (pattern[0] - 1) * period + delay
            result["error_s"] = edge1 - place
            result["edge0_s"] = edge1 - pattern[0] * period - first
            if np.interp(edge1 + period / 4, table["time"], table["i1"]) <= half:
                reasons.append("idx")
            if abs(result["error_s"]) > ERROR_LIMIT:
                reasons.append("error")

        # Release
        release = first_after(enable, start, stop)
        if release is not None:
            result["release"] = release
            result["after_edge0_s"] = release - ref
            result["release_s"] = release - first
            if result["edge1"] is not None:
                result["margin_s"] = min(result["edge1"], ref + REFM_EDGE1) - release
                if first_after(div, release, result["edge1"]) is not None:
                    reasons.append("stray")
        result["failed"] = bool(reasons)
        results.append(result)
    return results


def fbclk_pulses(table, plan, vdd):
    """Shortest whole high and low pulse of FBCLK after the reset, in clock periods."""
    checked(table)
    half = vdd / 2
    period = clock_period(rises(table, "clk", half), plan["reset"])
    up = rises(table, "fbclk", half)
    down = falls(table, "fbclk", half)
    widths = []
    for starts, ends in ((up, down), (down, up)):
        starts = starts[starts > plan["reset"]]
        spans = [float(ends[ends > when][0] - when) for when in starts if np.any(ends > when)]
        if not spans:
            raise BenchError("no whole FBCLK pulse after the reset")
        widths.append(min(spans) / period)
    return tuple(widths)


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

    results = []
    pulses = []
    for mode in MODES:
        table, plan, _ = sweep(setup, mode)
        results += slot_figures(table, plan, setup["vdd"])
        pulses.append(fbclk_pulses(table, plan, setup["vdd"]))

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
