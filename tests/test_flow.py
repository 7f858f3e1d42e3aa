# ============================================================================
# test_flow.py    tests of the flow bench's report readers
# ============================================================================

import json

import pytest

from flow import run
from flow.run import FlowError, corner_slacks, drc_count, metric

REPORT = """slow   setup 1.2345
slow   hold  0.0871
fast   setup 4.5000
fast   hold  0.1520
"""


# ----------------------------------------------------------------------------
# Corner report
# ----------------------------------------------------------------------------

def test_corner_slacks_known_answer():
    slacks = corner_slacks(REPORT)
    assert slacks[("slow", "setup")] == pytest.approx(1.2345)
    assert slacks[("slow", "hold")] == pytest.approx(0.0871)
    assert slacks[("fast", "setup")] == pytest.approx(4.5)
    assert slacks[("fast", "hold")] == pytest.approx(0.152)


def test_corner_slacks_keep_sign():
    text = REPORT.replace("0.0871", "-0.0871")
    assert corner_slacks(text)[("slow", "hold")] == pytest.approx(-0.0871)


def test_corner_slacks_order_does_not_matter():
    lines = REPORT.splitlines()
    assert corner_slacks("\n".join(reversed(lines))) == corner_slacks(REPORT)


@pytest.mark.parametrize("dropped", range(4))
def test_corner_report_missing_a_figure_fails(dropped):
    lines = REPORT.splitlines()
    del lines[dropped]
    with pytest.raises(FlowError, match="lacks"):
        corner_slacks("\n".join(lines))


@pytest.mark.parametrize("line", ["slow setup", "slow setup abc", "slow   setup 1.0 ns", "worst slack 0.1"])
def test_corner_report_garbled_line_fails(line):
    with pytest.raises(FlowError, match="does not parse"):
        corner_slacks(REPORT + line + "\n")


def test_empty_corner_report_fails():
    with pytest.raises(FlowError):
        corner_slacks("")


# ----------------------------------------------------------------------------
# Metrics and DRC count
# ----------------------------------------------------------------------------

def test_metric_known_answer(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "other": 1.5}))
    assert metric(path, "detailedroute__route__drc_errors") == 3
    assert metric(path, "other") == 1.5


def test_metric_missing_key_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"other": 1}))
    with pytest.raises(FlowError, match="has no"):
        metric(path, "detailedroute__route__drc_errors")


@pytest.mark.parametrize("value", ["N/A", None, True, [1]])
def test_metric_not_a_number_fails(tmp_path, value):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"key": value}))
    with pytest.raises(FlowError, match="not a number"):
        metric(path, "key")


def test_metric_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FlowError):
        metric(tmp_path / "absent.json", "key")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{key: 1")
    with pytest.raises(FlowError):
        metric(garbled, "key")


def test_drc_count(tmp_path):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text("12\n")
    assert drc_count(path) == 12
    path.write_text("0")
    assert drc_count(path) == 0


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform", "-1", "3 markers"])
def test_drc_count_garbled_fails(tmp_path, text):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text(text)
    with pytest.raises(FlowError):
        drc_count(path)


def test_drc_count_missing_fails(tmp_path):
    with pytest.raises(FlowError):
        drc_count(tmp_path / "6_drc_count.rpt")


# ----------------------------------------------------------------------------
# Figures of one run folder
# ----------------------------------------------------------------------------

def flow_folder(tmp_path, routing=0, antenna=0, drc="0", corners=REPORT):
    place = run.folders(tmp_path)
    for folder in place.values():
        folder.mkdir(parents=True)
    (place["logs"] / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": routing, "detailedroute__antenna__violating__nets": antenna}))
    (place["logs"] / "6_report.json").write_text(json.dumps({
        "finish__design__instance__area__stdcell": 36651.4, "finish__design__core__area": 77722.0,
        "finish__design__instance__utilization": 0.4716, "finish__design__instance__count__stdcell": 3984,
        "finish__design__instance__count__class:sequential_cell": 694}))
    (place["reports"] / "6_drc_count.rpt").write_text(drc)
    if corners is not None:
        (place["reports"] / "6_corner_slack.rpt").write_text(corners)
    return tmp_path


def test_figures_of_a_clean_run(tmp_path):
    found = run.figures(flow_folder(tmp_path))
    assert (found["routing"], found["drc"], found["antenna"]) == (0, 0, 0)
    assert found["slacks"][("slow", "hold")] == pytest.approx(0.0871)
    assert found["cells"] == 3984 and found["flops"] == 694


def test_figures_keep_each_kind_of_violation_apart(tmp_path):
    found = run.figures(flow_folder(tmp_path, routing=2, antenna=3, drc="5"))
    assert (found["routing"], found["drc"], found["antenna"]) == (2, 5, 3)


def test_figures_without_corner_report_fail(tmp_path):
    with pytest.raises(FlowError, match="no corner report"):
        run.figures(flow_folder(tmp_path, corners=None))
