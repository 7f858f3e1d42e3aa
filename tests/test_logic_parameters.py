# ============================================================================
# test_logic_parameters.py    logic testbench parameters from a model run
# ============================================================================

import dataclasses
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hebedge import cases, model
from tb.logicbench import load_parameters

TOOL = Path(__file__).resolve().parent.parent / "tools" / "logic_parameters.py"
SPEC = importlib.util.spec_from_file_location("logic_parameters", TOOL)
logic_parameters = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_parameters)

RUN = "model bench at tt, signoff sim of commit abc1234"


def measured():
    """A typical set carrying every optional field, with unequal values in each."""
    skews = (-300e-12, -50e-12, -25e-12, 0.0, 25e-12, 50e-12, 300e-12)
    sweep = (tuple((0.1 + 0.25 * k, -1.1e-9 + 1e-11 * k, 2.2e-9 + 2e-12 * k) for k in range(4)),
             tuple((0.05 + 0.3 * k, -0.8e-9 - 1e-11 * k, 2.3e-9 - 3e-12 * k) for k in range(3)))
    return dataclasses.replace(cases.first_cut("tt"), r1_ohm=5154.67, pfd_skew_s=skews,
                               pfd_charge_c=tuple(50e-6 * skew + 1e-17 for skew in skews),
                               restart_delay_s=(-1.15e-9, -0.8e-9), restart_sweep=sweep)


@pytest.fixture
def run(tmp_path, capsys):
    folder = tmp_path / "out" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    cases.parameter_rows(measured(), folder)
    capsys.readouterr()
    return tmp_path / "out"


def rewritten(run, change):
    path = run / "spec" / "model" / "tt" / "parameters.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

def test_generated_file_loads_as_the_measured_set(run, tmp_path):
    out = tmp_path / "logic_parameters.json"
    logic_parameters.generate(run, RUN, out)
    loaded = load_parameters(out)
    original = measured()
    for field in dataclasses.fields(model.Parameters):
        if field.name in ("bands", "noise", "restart_sweep"):
            continue
        assert getattr(loaded, field.name) == getattr(original, field.name), field.name
    assert loaded.r1_ohm == 5154.67
    for mode in (0, 1):
        assert np.array_equal(loaded.restart_sweep[mode], original.restart_sweep[mode])
        assert model.restart_timing(loaded, mode, 0.3) == model.restart_timing(original, mode, 0.3)
        for band in range(model.BANDS):
            for got, wanted in zip(loaded.bands[(mode, band)], original.bands[(mode, band)]):
                assert np.array_equal(got, wanted)
    assert model.band_search(loaded, 1) == model.band_search(original, 1)
    assert not (tmp_path / "logic_parameters.json.new").exists()


def test_source_line_names_the_run_and_the_generator(run, tmp_path):
    out = tmp_path / "logic_parameters.json"
    logic_parameters.generate(run, RUN, out)
    source = json.loads(out.read_text())["source"]
    assert RUN in source and "tools/logic_parameters.py" in source


def test_run_folder_file_and_out_folder_are_all_found(run):
    path = run / "spec" / "model" / "tt" / "parameters.json"
    for given in (run, path.parent, path):
        assert logic_parameters.find_parameters(given) == path


def test_bands_are_written_one_curve_a_line(run, tmp_path):
    out = tmp_path / "logic_parameters.json"
    logic_parameters.generate(run, RUN, out)
    lines = [line for line in out.read_text().splitlines() if line.startswith("   [")]
    assert len(lines) == 2 * model.BANDS
    assert json.loads(lines[0].rstrip(","))[:2] == [0, 0]
    assert json.loads(lines[-1])[:2] == [1, 7]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(logic_parameters.GeneratorError):
        logic_parameters.generate(tmp_path / "nothing", RUN, tmp_path / "out.json")
    assert not (tmp_path / "out.json").exists()


def test_garbled_json_fails(run, tmp_path):
    (run / "spec" / "model" / "tt" / "parameters.json").write_text('{"corner": "tt",')
    with pytest.raises(logic_parameters.GeneratorError):
        logic_parameters.generate(run, RUN, tmp_path / "out.json")


@pytest.mark.parametrize("change", [
    lambda record: record.pop("r1_ohm"),
    lambda record: record.pop("restart_sweep"),
    lambda record: record["bands"].pop("m1_b3"),
    lambda record: record["bands"]["m0_b2"].pop("hertz"),
    lambda record: record["restart_sweep"].pop("m0"),
    lambda record: record.update(corner="ss_hot"),
    lambda record: record.update(r1_ohm="5.2k"),
    lambda record: record["bands"]["m1_b6"].update(hertz=[9e8, 8e8, 1e9, 1.1e9, 1.2e9]),
    lambda record: record.update(taps_v=[0.6, 0.7]),
])
def test_missing_or_bad_field_fails(run, tmp_path, change):
    rewritten(run, change)
    out = tmp_path / "out.json"
    with pytest.raises(logic_parameters.GeneratorError):
        logic_parameters.generate(run, RUN, out)
    assert not out.exists() and not (tmp_path / "out.json.new").exists()


def test_unnamed_run_fails(run, tmp_path):
    with pytest.raises(logic_parameters.GeneratorError):
        logic_parameters.generate(run, "  ", tmp_path / "out.json")


def test_command_line_fails_without_a_run(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path), "--run", RUN, "--out", str(tmp_path / "out.json")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no parameters.json" in done.stderr
