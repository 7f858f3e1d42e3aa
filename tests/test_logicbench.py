# ============================================================================
# test_logicbench.py    tests of the logic testbench's own code
# ============================================================================

import json

import numpy as np
import pytest

from tb import logicbench, selftest, simulation
from tb.logicbench import BenchError, cell_counts, load_parameters, tally

STAT = """
=== hebedge_logic ===

        2470 cells
         207   $_DFFE_PN0P_
           3   $_DLATCH_P_
           1   $_DLATCH_N_
           2   $_SR_PP_
          12   $_XOR_
"""


# ----------------------------------------------------------------------------
# Synthesis statistics
# ----------------------------------------------------------------------------

def test_cells_and_latches_counted():
    assert cell_counts(STAT) == (2470, 6)


def test_flops_are_not_latches():
    text = "\n".join(line for line in STAT.splitlines() if "LATCH" not in line and "_SR_" not in line)
    assert cell_counts(text) == (2470, 0)


def test_statistics_without_cell_count_fail():
    with pytest.raises(BenchError):
        cell_counts("=== hebedge_logic ===\n 3 $_DLATCH_P_\n")


# ----------------------------------------------------------------------------
# Tally of failed checks
# ----------------------------------------------------------------------------

def test_failed_checks_add_up():
    records = {"a": {"failed": ["x", "y"]}, "b": {"failed": []}, "c": {"failed": ["z"]}}
    assert tally(records, cases=("a", "b", "c")) == 3


def test_case_without_record_counts_as_failed():
    assert tally({"a": {"failed": []}}, cases=("a", "b")) == 1


def test_selftest_counts_wrong_and_missing_verdicts(monkeypatch, tmp_path):
    records = {"trimmed": {"failed": []}, "fast": {"failed": ["wrong"]}, "slow": {"failed": []}}
    monkeypatch.setattr(selftest, "simulate", lambda *args, **kwargs: records)
    parameters = load_parameters()
    assert selftest.errors(parameters, tmp_path) == 2


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_parameters_of_the_bench_load():
    parameters = load_parameters()
    assert parameters.corner == "tt"
    assert parameters.reference_hz == 20e6
    volts, hertz = parameters.bands[(1, 5)]
    assert isinstance(volts, np.ndarray) and len(volts) == len(hertz)
    assert isinstance(parameters.taps_v, tuple) and len(parameters.taps_v) == 4


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"parameters": {"corner": "tt",')
    with pytest.raises(ValueError):
        load_parameters(path)


def test_parameters_missing_a_field_fail(tmp_path):
    data = json.loads(logicbench.PARAMETERS.read_text())
    del data["parameters"]["r1_ohm"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        load_parameters(path)


# ----------------------------------------------------------------------------
# Runs that cannot happen
# ----------------------------------------------------------------------------

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(simulation.shutil, "which", lambda name: None)
    with pytest.raises(simulation.SimulationError):
        simulation.simulate(tmp_path, "tb.cases", load_parameters())


def test_bench_exits_non_zero_without_synthesis(monkeypatch, tmp_path):
    def broken(folder):
        raise BenchError("yosys did not run")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "synthesise", broken)
    assert logicbench.main() == 1


# ----------------------------------------------------------------------------
# Reset test on the RTL
# ----------------------------------------------------------------------------

def test_reset_leaves_no_unknown_output(tmp_path):
    records = simulation.simulate(tmp_path, "tb.cases", load_parameters(), cases=["reset_test"])
    assert records["reset"]["reset_unknowns"] == 0
