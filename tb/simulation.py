# ============================================================================
# simulation.py    Icarus build and cocotb run of the control logic
# ============================================================================

import dataclasses
import json
import os
import pickle
import shutil
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = ("hebedge_pkg", "synchroniser", "fbclk_domain", "calibration", "sequencer", "spi_registers",
           "hebedge_logic")
TOP     = "hebedge_logic"


class SimulationError(RuntimeError):
    pass


def sources():
    return [ROOT / "rtl" / f"{name}.sv" for name in SOURCES]


def simulate(folder, test_module, parameters, cases=None, files=None, defines=None):
    """Build the RTL (or `files`, a netlist with its cell models) in Icarus, run the cocotb tests of
    `test_module` and return each case's record."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("iverilog or vvp is not on the path")
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = folder / "parameters.pickle"
    results = folder / "results.jsonl"
    # The noise figures play no part here and need not survive pickling
    with settings.open("wb") as handle:
        pickle.dump(dataclasses.replace(parameters, noise=None), handle)
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    build = folder / "sim_build"
    log = folder / "simulation.log"
    try:
        runner.build(sources=files or sources(), hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build,
                     defines=defines or {}, timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH", "")]))
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    testcase=cases, log_file=log,
                    extra_env={"HEBEDGE_PARAMETERS": str(settings), "HEBEDGE_RESULTS": str(results),
                               "PYTHONPATH": path})
    except SystemExit as error:
        raise SimulationError(f"cocotb runner stopped: {error}") from error
    except Exception as error:
        raise SimulationError(f"simulation failed: {error}") from error
    if not results.exists():
        raise SimulationError(f"no results in {results}; see {log}")
    records = {}
    for line in results.read_text().splitlines():
        record = json.loads(line)
        records[record["case"]] = record
    return records
