# ============================================================================
# decks.py    ngspice runs at a sign-off corner
# ============================================================================

import os
import resource
import subprocess
from pathlib import Path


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
