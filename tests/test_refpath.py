# ============================================================================
# test_refpath.py    reference path against the top-level netlist
# ============================================================================

from pathlib import Path

import pytest

from hebedge.refpath import INPUTS, TAPS, reference_path

ROOT = Path(__file__).resolve().parent.parent

# Node names that differ on purpose: the partial deck has no vss port, and
# its REF0 buffer output stands for the top level's ref0 pin.
RENAMED = {"vss": "0", "ref0_int": "ref0", "ref0": "ref0_out"}
WIRED_ALIKE = ("xrefbias", "xbias", "xcmp_zero", "xcmp_high", "xcmp_low", "xcombiner",
               "xbuf_ref0", "xbuf_high", "xbuf_low")
LOADS_ONLY = ("xpfd", "xbb")


def instances(lines):
    """Instance name to its node list and cell, with '+' continuations joined and '$' comments cut."""
    joined = []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip():
            joined.append(line.strip())
    found = {}
    for line in joined:
        words = line.split()
        if words[0].lower().startswith("x"):
            found[words[0].lower()] = (words[1:-1], words[-1])
    return found


def subckt_ports(path, name):
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def mismatches(top, partial):
    problems = []
    for name in WIRED_ALIKE:
        if name not in top or name not in partial:
            problems.append(f"{name} missing")
            continue
        nodes = [RENAMED.get(node, node) for node in top[name][0]]
        if top[name][1] != partial[name][1] or nodes != partial[name][0]:
            problems.append(f"{name} differs")
    for name in LOADS_ONLY:
        if name not in top or name not in partial:
            problems.append(f"{name} missing")
        elif top[name][1] != partial[name][1] or len(top[name][0]) != len(partial[name][0]):
            problems.append(f"{name} differs")
    return problems


@pytest.fixture
def top():
    return instances((ROOT / "spice/hebedge.sp").read_text().splitlines())


def test_reference_path_is_wired_as_the_top_level(top):
    assert mismatches(top, instances(reference_path())) == []


def test_inputs_and_taps_name_the_refbias_ports(top):
    ports = subckt_ports(ROOT / "spice/refbias.sp", "refbias")
    nodes = dict(zip(ports, top["xrefbias"][0]))
    assert [nodes["in_zero"], nodes["in_high"], nodes["in_low"]] == [INPUTS["zero"], INPUTS["high"], INPUTS["low"]]
    assert [nodes["vcm"], nodes["bias_high"], nodes["bias_low"]] == [TAPS["zero"], TAPS["high"], TAPS["low"]]
    for name, cell in (("zero", "xcmp_zero"), ("high", "xcmp_high"), ("low", "xcmp_low")):
        assert top[cell][0][0] == INPUTS[name]


def test_swapped_inputs_are_caught(top):
    partial = instances(reference_path())
    high, low = partial["xcmp_high"], partial["xcmp_low"]
    partial["xcmp_high"] = ([low[0][0], *high[0][1:]], high[1])
    partial["xcmp_low"] = ([high[0][0], *low[0][1:]], low[1])
    assert mismatches(top, partial) == ["xcmp_high differs", "xcmp_low differs"]


def test_missing_instance_is_caught(top):
    partial = instances(reference_path())
    del partial["xcombiner"]
    assert mismatches(top, partial) == ["xcombiner missing"]


def test_unknown_subcircuit_fails():
    with pytest.raises(AssertionError):
        subckt_ports(ROOT / "spice/refbias.sp", "nosuchcell")
