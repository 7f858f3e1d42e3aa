# ============================================================================
# test_logic_faults.py    reader of the logic testbench's result
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import logic_faults  # noqa: E402

OUTPUT = """case                 checks failed
reset                     0      0
startup_960              16      3
bad_window               17      0
count_error_search       16      6
unsafe crossings          2
    ref_lost (fbclk): asynchronous reset released by rst_n through logic, not synchronised
    high_count (high): asynchronous reset released by rst_n, not synchronised (3 bits)
cells = 2605
latches = 0
unsafe_crossings = 2
reset_unknowns = 0
arm_timing_errors = 2
failures = 11
cpu_minutes = 1.08
"""


def test_failures_and_failing_cases_are_read():
    assert logic_faults.bench_result(OUTPUT) == (11, {"startup_960": 3, "count_error_search": 6,
                                                      "unsafe crossings": 2})


def test_a_clean_run_reads_zero():
    text = (OUTPUT.replace("16      3", "16      0").replace("16      6", "16      0")
            .replace("unsafe_crossings = 2", "unsafe_crossings = 0").replace("failures = 11", "failures = 0"))
    assert logic_faults.bench_result(text) == (0, {})


@pytest.mark.parametrize("text", [
    OUTPUT.replace("failures = 11\n", ""),
    OUTPUT + "failures = 11\n",
    OUTPUT.replace("failures = 11", "failures = eleven"),
    OUTPUT.replace("failures = 11", "failures = 9"),
    OUTPUT.replace("unsafe_crossings = 2\n", ""),
    OUTPUT.replace("unsafe_crossings = 2", "unsafe_crossings = 0"),
    "failures = 0\n",
    "",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(logic_faults.FaultError):
        logic_faults.bench_result(text)


def test_every_listed_patch_applies_to_the_rtl():
    for patch in logic_faults.PATCHES:
        done = subprocess.run(["patch", "-p1", "-s", "--dry-run", "-i", str(logic_faults.ROOT / patch)],
                              cwd=logic_faults.ROOT, capture_output=True, text=True)
        assert done.returncode == 0, f"{patch}: {done.stdout}{done.stderr}"


def test_every_listed_patch_says_it_is_a_deliberate_bug():
    for patch in logic_faults.PATCHES:
        first = (logic_faults.ROOT / patch).read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug")
