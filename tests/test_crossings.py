# ============================================================================
# test_crossings.py    results table reader of the crossings report
# ============================================================================

import datetime
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

HEADER = [
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
    "|---|---|---|---|---|---|---|---|",
]
NAMES = {"lowest window": "cp_window_low", "offset of each flop": "sampler_offset"}


def write(tmp_path, lines):
    path = tmp_path / "table.md"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known tables
# ----------------------------------------------------------------------------

def test_rows_keep_order_names_and_status(tmp_path):
    path = write(tmp_path, HEADER + [
        "| lowest window | at most 0.5 | 0.3 | V | ss_cold | 0.3 | 0.3 | met on the schematic |",
        "| offset of each flop | at least -10, at most 10 | -12.5 | ps | ss_cold | -12.5 | 3 | missed on the schematic |",
    ])
    rows = crossings.parse_table(path, NAMES)
    assert rows == [
        ("cp_window_low", "at most 0.5", "0.3", "V", "met on the schematic"),
        ("sampler_offset", "at least -10, at most 10", "-12.5", "ps", "missed on the schematic"),
    ]


def test_unknown_about_text_is_kept_as_written(tmp_path):
    path = write(tmp_path, HEADER + ["| new row | at most 1 | 2 |  | ff_hot | 2 | 2 | missed on the schematic |"])
    assert crossings.parse_table(path, NAMES)[0][0] == "new row"


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_missing_header_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_table(write(tmp_path, ["no table here"]), NAMES)


def test_short_line_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_table(write(tmp_path, HEADER + ["| lowest window | at most 0.5 | 0.3 |"]), NAMES)


def test_failed_row_is_reported(tmp_path):
    folder = tmp_path / "cp_ff_hot"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text("\n".join(HEADER + [
        "| lowest window | at most 0.5 | 0.62 | V | ff_hot | 0.62 | 0.62 | missed on the schematic |"]) + "\n")
    result = {"bench": "cp", "corner": "ff_hot", "folder": folder, "code": 0, "log": "", "minutes": 1.0}
    missing = {"bench": "osc", "corner": "ff_hot", "folder": tmp_path / "none", "code": 1,
               "log": "ngspice crashed", "minutes": 0.1}
    failures = crossings.write_report(tmp_path / "report.rst", [result, missing], NAMES,
                                      datetime.datetime(2026, 1, 1))
    assert any("cp_window_low" in failure and "0.62" in failure for failure in failures)
    assert any(failure.startswith("osc at ff_hot gave no rows") for failure in failures)
