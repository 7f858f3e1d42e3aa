# ============================================================================
# test_comparator_bench.py    trim spare figures of the comparator testbench
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK  = Path(__file__).parent.parent / "benches" / "comparator.sp"
TITLE = "* Trim spare of the +-A/2 slicers"
RULE  = "* " + "-" * 76

# thresholds at codes 0 and 127 sit in elements 7 and 9, as in the deck
THRESHOLDS = {"thh": (0.830, 0.967), "thl": (0.831, 0.966)}

# +A/2 and -A/2 needs at 0.64 Vpp, then at 0.96 Vpp
NEEDS = (0.860, 0.940, 0.930, 0.850)


# ----------------------------------------------------------------------------
# Section of the deck under test
# ----------------------------------------------------------------------------

def spare_section():
    """Lines of the trim spare section, up to the end that closes the block around it."""
    lines = DECK.read_text().splitlines()
    start = lines.index(TITLE)
    if lines[start - 1] != RULE:
        raise AssertionError(f"the section title of {DECK.name} has lost its rule")
    depth = 0
    body = []
    for line in lines[start - 1:]:
        word = line.split()[0] if line.split() else ""
        if word in ("if", "while"):
            depth += 1
        elif word == "end":
            if depth == 0:
                return body
            depth -= 1
        elif word == ".endc":
            raise AssertionError("the trim spare section runs into .endc")
        body.append(line)
    raise AssertionError("the trim spare section never ends")


def initial_needs():
    """The deck's own start of the need vector, before any run sets a level."""
    lines = [line for line in DECK.read_text().splitlines() if re.match(r"let need(\[\d+\])?\s+=", line)]
    if not lines:
        raise AssertionError(f"{DECK.name} no longer starts the need vector")
    return lines


def run_section(tmp_path, thresholds=THRESHOLDS, needs=NEEDS):
    """Run the section on fixed vectors in ngspice and return its printed figures by name.

    needs may be a tuple of levels, None for no need vector, or "initial" for the deck's start.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    setup = ["setplot const", "let vsup  = 1.8", "let vmid  = 0.9", "let tap_h = 0.7", "let tap_l = 1.1"]
    for name, (bottom, top) in thresholds.items():
        setup += [f"let {name} = vector(10)", f"let {name}[7] = {bottom}", f"let {name}[9] = {top}"]
    if needs == "initial":
        setup += initial_needs()
    elif needs is not None:
        setup.append(f"let need = vector({len(needs)})")
        setup += [f"let need[{index}] = {value}" for index, value in enumerate(needs)]
    deck = ["* trim spare section alone", "Vsup a 0 1", "Rload a 0 1k", ".control", "set num_threads=1",
            "op", *setup, *spare_section(), ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    for line in (done.stdout + done.stderr).splitlines():
        match = re.fullmatch(rf"\s*(\w+) = ({number})\s*", line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_spare_known(tmp_path):
    """Each end less the 10 mV margin, +A/2 then -A/2, and the least of the four."""
    figures = run_section(tmp_path)
    assert figures["trim_spare_low_mv"] == pytest.approx([20.0, 9.0], abs=1e-6)
    assert figures["trim_spare_high_mv"] == pytest.approx([27.0, 16.0], abs=1e-6)
    assert figures["trim_spare_mv"] == pytest.approx([9.0], abs=1e-6)
    assert figures["shift_mv"] == pytest.approx([200.0, 200.0], abs=1e-6)


@pytest.mark.parametrize("needs, least", [
    ((0.842, 0.940, 0.930, 0.850), 2.0),    # +A/2 bottom
    ((0.860, 0.940, 0.954, 0.850), 3.0),    # +A/2 top
    ((0.860, 0.940, 0.930, 0.845), 4.0),    # -A/2 bottom
    ((0.860, 0.951, 0.930, 0.850), 5.0),    # -A/2 top
])
def test_spare_least_of_any_end(tmp_path, needs, least):
    assert run_section(tmp_path, needs=needs)["trim_spare_mv"] == pytest.approx([least], abs=1e-6)


def test_spare_below_the_range_is_negative(tmp_path):
    """A need past the code 127 threshold reads as negative spare, not as its magnitude."""
    figures = run_section(tmp_path, needs=(0.860, 0.962, 0.930, 0.850))
    assert figures["trim_spare_high_mv"][1] == pytest.approx(-6.0, abs=1e-6)
    assert figures["trim_spare_mv"] == pytest.approx([-6.0], abs=1e-6)


def test_spare_swapped_thresholds(tmp_path):
    """Codes 0 and 127 exchanged give negative spare at every end, never the right figures."""
    swapped = {name: (top, bottom) for name, (bottom, top) in THRESHOLDS.items()}
    figures = run_section(tmp_path, thresholds=swapped)
    assert all(value < 0 for value in figures["trim_spare_low_mv"] + figures["trim_spare_high_mv"])
    assert figures["trim_spare_mv"][0] < 0


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_spare_without_needs(tmp_path):
    figures = run_section(tmp_path, needs=None)
    assert not any(name.startswith("trim_spare") for name in figures)


def test_spare_with_needs_cut_short(tmp_path):
    """ngspice reads past the end of a vector as its last element, so a short one must print nothing."""
    figures = run_section(tmp_path, needs=NEEDS[:2])
    assert not any(name.startswith("trim_spare") for name in figures)


def test_spare_of_levels_never_set(tmp_path):
    """Levels left at the deck's start leave every end without spare."""
    figures = run_section(tmp_path, needs="initial")
    assert all(value < 0 for value in figures["trim_spare_low_mv"] + figures["trim_spare_high_mv"])
    assert len(figures["trim_spare_low_mv"]) == len(figures["trim_spare_high_mv"]) == 2
    assert figures["trim_spare_mv"][0] < 0


def test_spare_without_thresholds(tmp_path):
    figures = run_section(tmp_path, thresholds={"thh": THRESHOLDS["thh"]})
    assert "trim_spare_mv" not in figures
    assert len(figures.get("trim_spare_low_mv", [])) < 2
