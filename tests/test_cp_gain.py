# ============================================================================
# test_cp_gain.py    detector gain section of the cp testbench
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "cp.sp"
WINDOW = 4.3e-9


def gain_section():
    lines = DECK.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("* Detector gain at 0.85 V"))
    stop = next(k for k in range(start, len(lines)) if lines[k].startswith("foreach vb "))
    return lines[start - 1:stop]


def run(tmp_path, current, center="0", static="50", ammeter="Vmeas"):
    """The section on a stub whose charge over the bench's window is current * WINDOW."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    setup = ["set num_threads=1"]
    if center is not None:
        setup.append(f'set center = "{center}"')
    if static is not None:
        setup.append(f'set icp_mid_ua = "{static}"')
    (tmp_path / "run.sp").write_text("\n".join([
        "* detector gain section on a stub", ".param skew = 0", "Vhold vctrl 0 0.85",
        f"{ammeter} vcp vctrl 0", f"Bstub 0 vcp I = {{{current}}}", ".tran 5p 35n 0 20p",
        ".control", *setup, *gain_section(), ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M):
        values.setdefault(name, []).append(float(value))
    return values


def test_linear_stub_gives_its_slope(tmp_path):
    values = run(tmp_path, f"55u*skew/{WINDOW}")
    assert values["gain_ua"][0] == pytest.approx(55, rel=1e-3)
    assert values["gain_error_pct"][0] == pytest.approx(10, abs=0.1)
    assert values["gain_static_ua"][0] == pytest.approx(50)


def test_falling_charge_gives_a_negative_error(tmp_path):
    values = run(tmp_path, f"-50u*skew/{WINDOW}", static="50")
    assert values["gain_error_pct"][0] == pytest.approx(-200, abs=0.2)


@pytest.mark.parametrize("center", ["20e-12", "-20e-12"])
def test_slope_is_taken_around_the_balance(tmp_path, center):
    values = run(tmp_path, f"(50u*skew + 2e15*skew*skew*skew)/{WINDOW}", center=center)
    offset = float(center)
    expected = 50 + 2e21 * ((offset + 50e-12) ** 3 - (offset - 50e-12) ** 3) / 100e-12
    assert values["gain_ua"][0] == pytest.approx(expected, rel=1e-3)
    assert values["gain_ua"][0] == pytest.approx(57.4, abs=0.1)


def test_sweep_prints_each_point_in_order(tmp_path):
    values = run(tmp_path, f"40u*skew/{WINDOW}")
    assert values["gain_sweep_ps"] == [-300, -200, -100, -50, -25, 0, 25, 50, 100, 200, 300]
    expected = [0.04 * ps for ps in values["gain_sweep_ps"]]
    assert values["gain_sweep_fc"] == pytest.approx(expected, abs=1e-3)


def test_missing_static_current_fails(tmp_path):
    assert "gain_error_pct" not in run(tmp_path, f"55u*skew/{WINDOW}", static=None)


def test_missing_balance_fails(tmp_path):
    assert "gain_ua" not in run(tmp_path, f"55u*skew/{WINDOW}", center=None)


def test_missing_ammeter_fails(tmp_path):
    values = run(tmp_path, f"55u*skew/{WINDOW}", ammeter="Vother")
    assert "gain_ua" not in values
    assert "gain_error_pct" not in values
    assert "gain_sweep_fc" not in values
