# ============================================================================
# loopbench.py    model and loop benches of the PLL
# ============================================================================

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from hebedge import measure
from hebedge.refpath import INPUTS, TAPS

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

REFERENCE_HZ   = 20e6
OUTPUT_HZ      = 960e6
PERIOD         = 1 / REFERENCE_HZ
AMPLITUDE_VPP  = 0.8
SINE_START     = 25e-9          # first zero-crossing rise on the comparators
PHASE_STEP     = 0.2e-9
RELEASE        = SINE_START + PERIOD / 4     # middle of the long gap after edge 1
STEP_AT        = RELEASE                     # also a sine peak, where the shift moves the input least
LOCK_STOP      = 1.2e-6
WINDOW         = 10 * PERIOD    # last ten reference cycles
SAMPLER_READ   = 3e-9           # after a REFM edge, inside the shortest gap of 4.17 ns
MAX_STEP       = 20e-12
ICP_CODE       = 1
MODE           = 1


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
BENCH_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_12")


def kit_cells(setup):
    """Kit cells of the bench drivers and the top level that the leaf netlist lacks."""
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


def cpu_seconds():
    """CPU time of this process and its finished simulations."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def levels_above(setup):
    """The top level, where the netlist carries only the leaf blocks."""
    if ".subckt hebedge " in setup["netlist"].read_text().lower():
        return []
    return [Path(__file__).resolve().parent.parent / "spice" / "hebedge.sp"]


def simulate(setup, name, body):
    folder = setup["folder"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([
        f"* {name} at corner {setup['name']}",
        f'.include "{setup["header"]}"',
        *[f'.include "{path}"' for path in setup.get("stand_ins", [])],
        f'.include "{setup["netlist"]}"',
        *[f'.include "{path}"' for path in setup.get("levels_above", [])],
        f'.include "{setup["kit_cells"]}"',
        ".option klu",
        body.replace(".control", ".control\nset num_threads=1"),
        ".end",
        "",
    ]))
    started = cpu_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    minutes = (cpu_seconds() - started) / 60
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


def comparator_inputs():
    """Each distinct comparator input node with its bias tap node."""
    found = {}
    for name, node in INPUTS.items():
        if node not in [input_node for input_node, _ in found.values()]:
            found[name] = (node, TAPS[name])
    return found


def reference_source(coupling, step=0.0, prefix=""):
    """Sine generator behind 50 ohm, started with every coupling network in its steady state.

    The generator lags by the zero comparator's lead at 20 MHz, so that input starts at its mean.
    Each input and the pad are set to their steady-state values at t = 0, because a wrong charge
    on a coupling capacitor decays over microseconds and moves the edges. A phase step of `step`
    seconds is ramped in over 0.5 ns at a sine peak.
    """
    lead = coupling["lead_zero"]
    start = -np.pi - lead
    pad = AMPLITUDE_VPP / 2 * coupling["pad_gain"] * np.sin(start + coupling["pad_lead"])
    shift = f"{step:.4g}*min(max((time-{STEP_AT:.6g})/0.5e-9,0),1)" if step else "0"
    lines = [f"Bsine emf 0 V = {AMPLITUDE_VPP / 2:.4g}*sin(2*pi*{REFERENCE_HZ:.6g}*(time-{SINE_START:.6g}-{shift})-{lead:.6g})",
             f".ic v({prefix}refin)={pad:.6g}"]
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

    The whole chip is used, so every coupling network sees its own loads.
    """
    inputs = comparator_inputs()
    names = [f"{kind}_{name}" for name in inputs for kind in ("mean", "lead", "gain")] + ["pad_lead", "pad_gain"]
    body = "\n".join([
        *controls(band, trims, preset=False, tap=1, mode=MODE),
        *logic_drivers(rstb=[(0, 1)], sync=[(0, 0)], pfd_en=[(0, 0)]),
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

LOCK_VECTORS = ["refm", "div", "ref0", "clkout", "vctrl", "idd",
                *[f"i{k}" for k in range(6)], *[f"bb{k}" for k in range(6)]]


def lock_probes():
    probes = ["v(xdut.refm)", "v(xdut.div)", "v(xdut.ref0_int)", "v(clkout)", "v(xdut.vctrl)", "i(vdd)",
              *[f"v(xdut.i{k})" for k in range(6)], *[f"v(bb{k})" for k in range(6)]]
    names = list(LOCK_VECTORS)
    for name, (node, tap) in comparator_inputs().items():
        probes.append(f"v(xdut.{node})")
        names.append(f"input_{name}")
        probes.append(f"v(xdut.{tap})")
        names.append(f"tap_{name}")
    for name in INPUTS:
        probes.append(f"v(xdut.xcmp_{name}.thr)")
        names.append(f"threshold_{name}")
    return probes, names


def lock_run(setup, band, trims, vctrl, coupling, stop=LOCK_STOP, name="lock", pfd_on=True):
    restart = SINE_START - 10e-9
    release = RELEASE
    probes, _ = lock_probes()
    body = "\n".join([
        *controls(band, trims, preset=False, tap=1, mode=MODE),
        *logic_drivers(rstb=[(0, 0), (5e-9, 0), (5.1e-9, 1)],
                       sync=[(0, 0), (restart, 0), (restart + 0.1e-9, 1), (release, 1), (release + 0.1e-9, 0)],
                       pfd_en=[(0, 0), (release, 0), (release + 0.1e-9, int(pfd_on))]),
        *reference_source(coupling, PHASE_STEP, prefix="xdut."),
        top_instance(),
        *loads(),
        f".ic v(xdut.vctrl)={vctrl:.4f}",
        *[f".ic v(xdut.xcmp_{key}.thr)={value:.6g}" for key, value in coupling.get("thresholds", {}).items()],
        *[".ic v(xdut.xvco.ring1)=0"] * ("vco" not in setup.get("stand_in_names", [])),
        f".save {' '.join(probes)}",
        f".tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        ".control",
        "set wr_singlescale",
        "run",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
    ])
    return simulate(setup, name, body)


def input_charge(setup, band, trims, vctrl, coupling):
    """Move each input's starting value by its cycle-mean offset in the first cycles of the same run.

    The comparator pairs hold a different gate charge at the operating point than on average over a
    cycle, and the difference stays on the coupling capacitors for microseconds. A partial deck of the
    reference path shows only part of it, so the whole chip is run for three cycles with the PFD off.
    The same run gives the settled level of each trim DAC output.
    """
    first = SINE_START + PERIOD
    stop = first + 2 * PERIOD
    minutes = lock_run(setup, band, trims, vctrl, coupling, stop=stop, name="start", pfd_on=False)
    _, names = lock_probes()
    table = measure.read_table(setup["folder"] / "start.txt", names)
    clock = measure.edge_times(table["time"], table["clkout"], setup["vdd"] / 2, "rise")
    print(f"start_frequency_mhz = {measure.mean_frequency(clock, first, stop) / 1e6:.3f}")
    mended = dict(coupling)
    for key in comparator_inputs():
        reference = table[f"tap_{key}"]
        offset = measure.mean_value(table["time"], table[f"input_{key}"] - reference, first, first + PERIOD)
        mended[f"mean_{key}"] = coupling[f"mean_{key}"] - offset
        print(f"input_{key}_charge_mv = {offset * 1e3:.3f}")

    # Trim DAC outputs
    mended["thresholds"] = {}
    for key in INPUTS:
        means = [measure.mean_value(table["time"], table[f"threshold_{key}"], start, start + PERIOD)
                 for start in (SINE_START, SINE_START + PERIOD, SINE_START + 2 * PERIOD)]
        mended["thresholds"][key] = settled_level(means)
        print(f"threshold_{key}_kick_mv = {(mended['thresholds'][key] - table[f'threshold_{key}'][0]) * 1e3:.3f}")
    print(f"charge_minutes = {minutes:.2f}")
    return mended


def settled_level(means):
    """Final value of a first-order node from the means of three successive cycles.

    The input pairs kick a charge into each trim DAC output every cycle, and the output settles
    through the DAC resistance over about 1 us, longer than the run's first half. Cycle means
    v_n = U - K g^n give g = (v3 - v2) / (v2 - v1) and U = v3 + (v3 - v2) g / (1 - g).
    """
    first, second, third = (float(value) for value in means)
    if not all(np.isfinite((first, second, third))):
        raise BenchError(f"threshold cycle means are not finite: {means}")
    if abs(second - first) < 20e-6:
        return third
    ratio = (third - second) / (second - first)
    if not 0 < ratio < 0.95:
        raise BenchError(f"threshold cycle means {means} do not settle as a first-order node")
    return third + (third - second) * ratio / (1 - ratio)


def lock_edges(folder, vdd):
    """PFD errors, divider index and sampler decisions of every reference edge after release."""
    _, names = lock_probes()
    table = measure.read_table(folder / "lock.txt", names)
    half = vdd / 2
    stop = table["time"][-1]
    refm = measure.edge_times(table["time"], table["refm"], half, "rise")
    div = measure.edge_times(table["time"], table["div"], half, "rise")
    ref0 = measure.edge_times(table["time"], table["ref0"], half, "rise")

    # Edges after release
    released = refm[(refm > RELEASE + PERIOD / 4) & (refm < stop - SAMPLER_READ)]
    ref_times, errors = measure.pfd_errors(released, div, window=2e-9)
    lines = [table[f"i{k}"] for k in range(6)]
    indices = measure.index_readings(table["time"], lines, ref_times, half)
    rises = ref0[(ref0 > RELEASE) & (ref0 < stop)]
    at_ref0 = measure.index_readings(table["time"], lines, rises, half)

    # Sampler decision of each edge's own index
    decisions = np.zeros(ref_times.size, dtype=bool)
    for k in range(6):
        chosen = indices == k
        decisions[chosen] = measure.levels_at(table["time"], table[f"bb{k}"], ref_times[chosen] + SAMPLER_READ, half)
    return table, ref_times, errors, indices, at_ref0, decisions


def judge_lock(setup):
    """Print the lock figures and return the reasons the judgement fails.

    Each comparator input is compared with its bias tap node.
    """
    table, ref_times, errors, indices, at_ref0, decisions = lock_edges(setup["folder"], setup["vdd"])
    stop = table["time"][-1]
    start = stop - WINDOW
    clock = measure.edge_times(table["time"], table["clkout"], setup["vdd"] / 2, "rise")
    last = ref_times > start
    window_clock = clock[(clock > start) & (clock <= stop)]

    # Lock rows
    print(f"freq_error_ppm = {abs(measure.frequency_error_ppm(clock, OUTPUT_HZ, start, stop)):.3f}")
    print(f"phase_error_ps = {abs(measure.worst(errors[last])) * 1e12:.2f}")
    print(f"dj_pp_ps = {measure.tie_peak_to_peak(window_clock) * 1e12:.2f}")
    print(f"power_mw = {measure.mean_power(table['time'], table['idd'], setup['vdd'], start, stop) * 1e3:.3f}")

    # Per-index errors and inputs
    for k in range(6):
        chosen = last & (indices == k)
        if chosen.any():
            print(f"edge{k}_error_ps = {np.mean(errors[chosen]) * 1e12:.2f}")
    print(f"vctrl_end_v = {measure.mean_value(table['time'], table['vctrl'], start, stop):.4f}")
    for name in comparator_inputs():
        reference = table[f"tap_{name}"]
        offset = measure.mean_value(table["time"], table[f"input_{name}"] - reference, start, stop)
        print(f"input_{name}_offset_mv = {offset * 1e3:.3f}")

    # Judgement
    sign_faults = measure.sampler_sign_faults(errors, indices, decisions)
    drift = measure.settling_drift(ref_times, errors, indices, stop, PERIOD)
    print(f"idx_faults = {int(np.sum(at_ref0 != 0))}")
    print(f"idx_unknown = {int(np.sum(indices < 0))}")
    print(f"sign_faults = {sign_faults}")
    print(f"signs_judged = {int(np.sum(np.abs(errors) > measure.SIGN_THRESHOLD))}")
    print(f"settle_drift_ps = {drift * 1e12:.2f}")
    failures = measure.lock_failures(at_ref0, sign_faults, drift)
    if np.any(indices < 0):
        failures.append(f"IDX is not one-hot at {int(np.sum(indices < 0))} reference edges")
    return failures, ref_times, errors


def step_error(model, parameters, band, vctrl, trims, ref_times, errors):
    """Largest difference of the PFD time error after the step, model against transistors, in percent."""
    after = ref_times > STEP_AT
    duration = ref_times[after][-1] - STEP_AT + PERIOD
    times, model_errors = model.step_response(parameters, MODE, band, vctrl, trims, PHASE_STEP, duration)
    # The model counts a late reference as positive, the PFD error here is t_div - t_ref.
    expected = np.interp(ref_times[after] - STEP_AT, np.asarray(times), -np.asarray(model_errors))
    return np.max(np.abs(expected - errors[after])) / PHASE_STEP * 100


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
    from hebedge import blocks, cases
    started = cpu_seconds()
    parameters = blocks.measure(setup)
    cases.run(setup, parameters)
    print(f"model_minutes = {(cpu_seconds() - started) / 60:.2f}")


def loop_bench(setup):
    from hebedge import blocks, model
    started = cpu_seconds()
    parameters, band, vctrl, trims = model_codes(setup, blocks, model)
    coupling = input_charge(setup, band, trims, vctrl, coupling_lead(setup, band, trims))
    print(f"codes_minutes = {(cpu_seconds() - started) / 60:.2f}")

    minutes = lock_run(setup, band, trims, vctrl, coupling)
    print(f"lock_run_minutes = {minutes:.2f}")
    started = cpu_seconds()
    failures, ref_times, errors = judge_lock(setup)
    print(f"judgement_minutes = {(cpu_seconds() - started) / 60:.2f}")
    codes = tuple(trims[key] for key in "zhl")
    print(f"step_error_pct = {step_error(model, parameters, band, vctrl, codes, ref_times, errors):.2f}")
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


def main(arguments):
    if not arguments or arguments[0] not in ("model", "loop"):
        raise BenchError("usage: python3 -m hebedge.loopbench model|loop [--behavioural BLOCK,...]")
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
