# ============================================================================
# loopbench.py    transistor lock run of the whole loop
# ============================================================================

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hebedge import measure
from hebedge.refpath import reference_path

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

REFERENCE_HZ   = 20e6
OUTPUT_HZ      = 960e6
PERIOD         = 1 / REFERENCE_HZ
AMPLITUDE_VPP  = 0.8
SINE_START     = 25e-9          # first zero-crossing rise on the comparators
PHASE_STEP     = 1e-9
RELEASE        = SINE_START + PERIOD / 4     # middle of the long gap after edge 1
STEP_AT        = RELEASE                     # also a sine peak, where the shift moves the input least
LOCK_STOP      = 2.0e-6
WINDOW         = 10 * PERIOD    # last ten reference cycles
MAX_STEP       = 20e-12
TRIM_CODES     = (48, 80)
SETTLE_CYCLES  = 26        # 1.3 us, several time constants of the trim DAC outputs
VCTRL_WINDOW   = (0.5, 1.2)
VCTRL_MID      = 0.85
SEARCH_VCTRL   = (0.6, 0.8, 1.0, 1.2)
ICP_CODE       = 1
LOCK_CORNERS   = ("tt",)   # the whole-chip run takes most of an hour a corner
IDEAL_WIDTH    = {"zero": PERIOD / 2, "high": PERIOD / 3, "low": PERIOD / 3}


class BenchError(RuntimeError):
    pass


def corner():
    names = ("HEADER", "NETLIST", "DIR", "VDD", "CORNER")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"missing environment: {', '.join('SIGNOFF_' + name for name in missing)}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
    }


def bits(code, width=7):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {code} is outside {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

FATAL = ("error", "timestep too small", "aborted", "singular matrix", "no such vector", "fatal")


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_12")


def kit_cells(setup):
    """The kit cells that the bench itself uses and the chip's netlist lacks."""
    have = setup["netlist"].read_text().lower()
    if not KIT_CELLS.exists():
        raise BenchError(f"the kit's cell netlist is missing: {KIT_CELLS}")
    text = KIT_CELLS.read_text()
    parts = []
    for name in BENCH_CELLS:
        if f".subckt {name} " in have:
            continue
        start = text.find(f".subckt {name} ")
        if start < 0:
            raise BenchError(f"{name} is not in {KIT_CELLS}")
        parts.append(text[start:text.index(".ends", start)] + ".ends")
    path = setup["folder"] / "kit_cells.spice"
    path.write_text("\n".join(["* kit cells of the bench's own drivers and loads", *parts, ""]))
    return path


def simulate(setup, name, body):
    folder = setup["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([
        f"* {name} at corner {setup['name']}",
        f'.include "{setup["header"]}"',
        *[f'.include "{path}"' for path in setup.get("stand_ins", [])],
        f'.include "{setup["netlist"]}"',
        f'.include "{setup["kit_cells"]}"',
        ".option klu",
        body,
        ".end",
        "",
    ]))
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    minutes = (time.monotonic() - started) / 60
    bad = [line for line in log.read_text().lower().splitlines()
           if any(word in line for word in FATAL) and "warning" not in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return minutes


def top_instance():
    trims = " ".join(f"t{name}{bit}" for name in "zhl" for bit in range(6, -1, -1))
    return (f"xdut refin clkout mode sync rstb pfd_en band2 band1 band0 {trims} icp1 icp0 preset tap1 tap0 "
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


def logic_drivers(rstb, sync, pfd_en):
    """Control edges through kit buffers, as the control logic would drive them."""
    lines = []
    for name, points in (("rstb", rstb), ("sync", sync), ("pfd_en", pfd_en)):
        wave = " ".join(f"{t:.4g} {{vdd*{v}}}" for t, v in points)
        lines += [f"Vsrc_{name} src_{name} 0 PWL({wave})",
                  f"xdrv_{name} src_{name} 0 0 vdrv vdrv {name} sky130_fd_sc_hd__buf_1"]
    return lines


def reference_source(coupling, step=0.0):
    """Sine generator behind 50 ohm, started with the coupling network already in its steady state.

    The generator lags by the network's lead at 20 MHz, so the sine on the comparators starts at its
    mean, and the pad starts at its steady-state value. Otherwise an offset of a few millivolts
    decays through the bias resistor for microseconds and moves the edges between runs. A phase
    step of `step` seconds is ramped in over 0.5 ns at a peak.
    """
    lead = coupling["lead"]
    pad = AMPLITUDE_VPP / 2 * coupling["pad_gain"] * np.sin(-np.pi - lead + coupling["pad_lead"])
    shift = f"{step:.4g}*min(max((time-{STEP_AT:.6g})/0.5e-9,0),1)" if step else "0"
    return [f"Bsine emf 0 V = {AMPLITUDE_VPP / 2:.4g}*sin(2*pi*{REFERENCE_HZ:.6g}*(time-{SINE_START:.6g}-{shift})-{lead:.6g})",
            f".ic v(refin)={pad:.6g}",
            "Rsource emf refin 50",
            "Cpad refin 0 1p $ pad and ESD, estimate"]


def loads():
    lines = ["Cload clkout 0 300f"]
    lines += [f"Cl_{name} {name} 0 5f" for name in ("ref0", "fbclk", "high_o", "low_o", "bb0", "bb1", "bb2", "bb3", "bb4", "bb5")]
    return lines


# ----------------------------------------------------------------------------
# Trim search from the widths of the comparator outputs
# ----------------------------------------------------------------------------

def coupling_lead(setup, band):
    """Phase lead of the on-chip sine against the generator at 20 MHz, from an AC run of the reference path."""
    body = "\n".join([
        *controls(band, dict.fromkeys("zhl", 64), preset=True, tap=1),
        "Vsine emf 0 dc 0 ac 1",
        "Rsource emf refin 50",
        "Cpad refin 0 1p $ pad and ESD, estimate",
        *reference_path(),
        f".ac lin 1 {REFERENCE_HZ:.6g} {REFERENCE_HZ:.6g}",
        ".control",
        "run",
        "let lead = ph(v(sig))",
        "let gain = mag(v(sig))",
        "let pad_lead = ph(v(refin))",
        "let pad_gain = mag(v(refin))",
        "print lead gain pad_lead pad_gain",
        ".endc",
    ])
    simulate(setup, "coupling", body)
    text = (setup["folder"] / "coupling.log").read_text()
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("lead", "gain", "pad_lead", "pad_gain"):
            values[words[0]] = float(words[1])
    if len(values) != 4 or not 0 < values["gain"] <= 1.01 or not 0 < values["pad_gain"] <= 1.01:
        raise BenchError(f"the coupling run gave no usable lead and gain: {values}")
    print(f"coupling_gain = {values['gain']:.4f}")
    print(f"coupling_lead_mrad = {values['lead'] * 1e3:.3f}")
    return values


def reference_widths(setup, codes, band, coupling, cycles=4):
    """Pulse widths of the three comparators, less their ideal widths, on REFM over the last two cycles."""
    name = f"trim_{codes['z']}_{codes['h']}_{codes['l']}_{cycles}"
    stop = SINE_START + cycles * PERIOD
    body = "\n".join([
        *controls(band, codes, preset=True, tap=1),
        *reference_source(coupling),
        *reference_path(),
        ".save v(refm) v(ref0)",
        f".tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {name}.txt v(refm) v(ref0)",
        ".endc",
    ])
    minutes = simulate(setup, name, body)
    table = measure.read_table(setup["folder"] / f"{name}.txt", ["refm", "ref0"])
    half = setup["vdd"] / 2
    refm = measure.edge_times(table["time"], table["refm"], half, "rise")
    ref0 = measure.edge_times(table["time"], table["ref0"], half, "rise")
    index = measure.edge_index(refm, ref0, tolerance=2e-9)
    first = ref0[ref0 > stop - 2.6 * PERIOD][0]
    times = {k: refm[(index == k) & (refm >= first)][:2] for k in range(6)}
    if any(len(values) < 2 for values in times.values()):
        raise BenchError(f"{name}: fewer than two cycles of REFM edges after settling")
    widths = {
        "zero": np.mean(times[3] - times[0]) - IDEAL_WIDTH["zero"],
        "high": np.mean(times[2] - times[1]) - IDEAL_WIDTH["high"],
        "low": np.mean(times[5] - times[4]) - IDEAL_WIDTH["low"],
    }
    return widths, minutes


def trim_code(width_low, width_high, low, high, name="comparator"):
    """The code at which the width error, straight between two measured codes, crosses zero."""
    slope = (width_high - width_low) / (high - low)
    return mend_code(low, width_low, slope, name), slope


def mend_code(code, width, slope, name="comparator"):
    """The code that removes a width error measured at `code`, for a width slope per code."""
    if not np.isfinite(width) or not np.isfinite(slope) or abs(slope) < 1e-12:
        raise BenchError(f"the {name} comparator has no usable width or slope")
    mended = int(round(code - width / slope))
    if not 0 <= mended <= 127:
        raise BenchError(f"the {name} comparator needs trim code {mended}, outside 0 to 127")
    return mended


def choose_trims(setup, band, coupling):
    """Trims from two short runs, then mended by one run long enough for the threshold nodes to settle.

    The comparator inputs kick charge into the trim DAC outputs, which settle through the DAC
    resistance over about a microsecond, so the short runs give the slope and a first code only.
    """
    low, high = TRIM_CODES
    names = (("z", "zero"), ("h", "high"), ("l", "low"))
    first, minutes_low = reference_widths(setup, dict.fromkeys("zhl", low), band, coupling)
    second, minutes_high = reference_widths(setup, dict.fromkeys("zhl", high), band, coupling)
    guess, slopes = {}, {}
    for key, name in names:
        guess[key], slopes[key] = trim_code(first[name], second[name], low, high, name)
    settled, minutes_long = reference_widths(setup, guess, band, coupling, cycles=SETTLE_CYCLES)
    chosen = {}
    for key, name in names:
        chosen[key] = mend_code(guess[key], settled[name], slopes[key], name)
        print(f"trim_{name}_code = {chosen[key]}")
        print(f"trim_{name}_ps_per_code = {abs(slopes[key]) * 1e12:.3f}")
        print(f"trim_{name}_settled_width_ps = {settled[name] * 1e12:.2f}")
    return chosen, minutes_low + minutes_high + minutes_long


# ----------------------------------------------------------------------------
# Band and control voltage near lock
# ----------------------------------------------------------------------------

def oscillator_frequencies(setup, name, points):
    """Frequencies of VCO copies loaded as in the chip, one per (band, vctrl) point."""
    lines = ["Vdd vdd 0 {vdd}", "Vhigh high 0 {vdd}", "Vlow low 0 0"]
    saves = []
    # The divider's clock input is a kit inv_12 of nearly equal gate (as in the osc bench),
    # since eight divider copies would make this search several times slower.
    for n, (band, vctrl) in enumerate(points):
        levels = ["high" if bit else "low" for bit in bits(band, 3)]
        lines += [f"Vctrl{n} vctrl{n} 0 {vctrl:.4f}",
                  f"xvco{n} vctrl{n} {' '.join(levels)} ck{n} vdd 0 vco",
                  f"xdivload{n} ck{n} 0 0 vdd vdd stub{n} sky130_fd_sc_hd__inv_12",
                  f"xout{n} ck{n} out{n} vdd 0 outdrv",
                  f"Cw_ck{n} ck{n} 0 12f $ as in the top level",
                  f"Cload{n} out{n} 0 300f"]
        if "vco" not in setup.get("stand_in_names", []):
            lines.append(f".ic v(xvco{n}.ring1)=0")
        saves.append(f"v(out{n})")
    stop = 50e-9
    body = "\n".join([*lines, f".save {' '.join(saves)}", f".tran 10p {stop:.3g} 0 10p",
                      ".control", "set wr_singlescale", "run", f"wrdata {name}.txt {' '.join(saves)}", ".endc"])
    minutes = simulate(setup, name, body)
    table = measure.read_table(setup["folder"] / f"{name}.txt", [f"out{n}" for n in range(len(points))])
    found = []
    for n in range(len(points)):
        edges = measure.edge_times(table["time"], table[f"out{n}"], setup["vdd"] / 2, "rise")
        found.append(measure.mean_frequency(edges, 20e-9, stop))
    return found, minutes


def choose_band(setup):
    at_mid, first = oscillator_frequencies(setup, "bands", [(band, VCTRL_MID) for band in range(8)])
    for band, frequency in enumerate(at_mid):
        print(f"band{band}_mid_mhz = {frequency / 1e6:.2f}")
    band = int(np.argmin([abs(np.log(frequency / OUTPUT_HZ)) for frequency in at_mid]))
    curve, second = oscillator_frequencies(setup, "tuning", [(band, vctrl) for vctrl in SEARCH_VCTRL])
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {band} does not tune upward: {[f / 1e6 for f in curve]}")
    if not curve[0] <= OUTPUT_HZ <= curve[-1]:
        raise BenchError(f"band {band} does not reach {OUTPUT_HZ / 1e6:g} MHz within {SEARCH_VCTRL}")
    vctrl = float(np.interp(OUTPUT_HZ, curve, SEARCH_VCTRL))
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    return band, vctrl, first + second


# ----------------------------------------------------------------------------
# Whole transistor lock run
# ----------------------------------------------------------------------------

def lock_run(setup, band, trims, vctrl, coupling):
    restart = SINE_START - 10e-9
    release = RELEASE
    body = "\n".join([
        *controls(band, trims, preset=False, tap=1),
        *logic_drivers(rstb=[(0, 0), (5e-9, 0), (5.1e-9, 1)],
                       sync=[(0, 0), (restart, 0), (restart + 0.1e-9, 1), (release, 1), (release + 0.1e-9, 0)],
                       pfd_en=[(0, 0), (release, 0), (release + 0.1e-9, 1)]),
        *reference_source(coupling, PHASE_STEP),
        top_instance(),
        *loads(),
        f".ic v(xdut.vctrl)={vctrl:.4f}",
        *[".ic v(xdut.xvco.ring1)=0"] * ("vco" not in setup.get("stand_in_names", [])),
        ".save v(xdut.refm) v(xdut.div) v(xdut.ref0_int) v(clkout) v(xdut.vctrl) i(vdd)",
        f".tran {MAX_STEP:.3g} {LOCK_STOP:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata lock.txt v(xdut.refm) v(xdut.div) v(xdut.ref0_int) v(clkout) v(xdut.vctrl) i(vdd)",
        ".endc",
    ])
    return simulate(setup, "lock", body)


def judge_lock(setup):
    table = measure.read_table(setup["folder"] / "lock.txt", ["refm", "div", "ref0", "clkout", "vctrl", "idd"])
    half = setup["vdd"] / 2
    stop = table["time"][-1]
    start = stop - WINDOW
    refm = measure.edge_times(table["time"], table["refm"], half, "rise")
    div = measure.edge_times(table["time"], table["div"], half, "rise")
    ref0 = measure.edge_times(table["time"], table["ref0"], half, "rise")
    clock = measure.edge_times(table["time"], table["clkout"], half, "rise")

    late = refm[(refm >= start) & (refm <= stop - 1e-9)]
    ref_times, errors = measure.pfd_errors(late, div, window=2e-9)
    index = measure.edge_index(ref_times, ref0, tolerance=2e-9)
    by_index = measure.errors_by_index(ref_times, errors, index)

    print(f"freq_error_ppm = {abs(measure.frequency_error_ppm(clock, OUTPUT_HZ, start, stop)):.3f}")
    print(f"phase_error_ps = {abs(measure.worst(errors)) * 1e12:.2f}")
    print(f"power_mw = {measure.mean_power(table['time'], table['idd'], setup['vdd'], start, stop) * 1e3:.3f}")
    for k in range(6):
        if len(by_index[k]):
            print(f"edge{k}_error_ps = {np.mean(by_index[k]) * 1e12:.2f}")
    print(f"vctrl_end_v = {np.mean(table['vctrl'][table['time'] >= start]):.4f}")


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
    source = (STAND_INS / "digital.v").read_text()
    header = "`timescale 1ps/1ps\n"
    for module in ("divider_model",):
        start = source.index(f"module {module} ")
        (folder / f"{module}.v").write_text(header + source[start:source.index("endmodule", start)] + "endmodule\n")
        done = subprocess.run(["ngspice", "vlnggen", f"{module}.v"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or not (folder / f"{module}.so").exists():
            raise BenchError(f"Verilator failed on {module}: {(done.stdout + done.stderr)[-400:]}")
    path = folder / "stand_ins.sp"
    path.write_text("\n".join(["* behavioural stand-ins", *models, *(found[name] for name in names), ""]))
    return [path]


def main():
    setup = corner()
    setup["folder"].mkdir(parents=True, exist_ok=True)
    setup["kit_cells"] = kit_cells(setup)
    if len(sys.argv) > 2 and sys.argv[1] == "--behavioural":
        setup["stand_in_names"] = sys.argv[2].split(",")
        setup["stand_ins"] = stand_ins(setup["folder"], setup["stand_in_names"])
    band, vctrl, search_minutes = choose_band(setup)
    coupling = coupling_lead(setup, band)
    trims, trim_minutes = choose_trims(setup, band, coupling)
    print(f"search_minutes = {search_minutes + trim_minutes:.2f}")
    if setup["name"] not in LOCK_CORNERS:
        print(f"no whole-chip lock run at {setup['name']}: it is made at {', '.join(LOCK_CORNERS)} only", file=sys.stderr)
        return
    minutes = lock_run(setup, band, trims, vctrl, coupling)
    print(f"lock_run_minutes = {minutes:.2f}")
    judge_lock(setup)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
