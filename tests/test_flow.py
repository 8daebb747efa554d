import shutil
from pathlib import Path

import pytest

from chril import flow
from chril.common import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_corner_slacks():
    slacks = flow.parse_corners(text("flow_corners.rpt"))
    assert slacks == {"slow": {"setup": 1.3938, "hold": 0.334},
                      "fast": {"setup": 3.8897, "hold": 0.1441}}


@pytest.mark.parametrize("name", ["flow_corners.rpt", "flow_corners_swapped.rpt"])
def test_worst_corner_in_either_order(name):
    # setup binds at slow and hold at fast, so a swapped pick gives other numbers
    assert flow.worst(flow.parse_corners(text(name))) == {"setup_slack_ns": 1.3938,
                                                         "hold_slack_ns": 0.1441}


def test_worst_negative_slack_kept():
    slacks = {"slow": {"setup": -0.25, "hold": 0.3}, "fast": {"setup": 2.0, "hold": -0.05}}
    assert flow.worst(slacks) == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.05}
    slacks = {"fast": slacks["fast"], "slow": slacks["slow"]}
    assert flow.worst(slacks) == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.05}


@pytest.mark.parametrize("name", ["flow_corners_no_hold.rpt", "flow_corners_garbled.rpt"])
def test_damaged_corner_report_fails(name):
    with pytest.raises(BenchError):
        flow.parse_corners(text(name))


def test_missing_corner_fails():
    with pytest.raises(BenchError):
        flow.parse_corners("corner slow\nsetup 1.0\nhold 0.2\n")


def test_repeated_corner_fails():
    with pytest.raises(BenchError):
        flow.parse_corners(text("flow_corners.rpt") + "corner slow\nsetup 0.5\nhold 0.1\n")


def test_known_power_and_finish_slack():
    finish = text("flow_finish.rpt")
    assert flow.parse_power(finish) == pytest.approx({"slow": 2.66, "fast": 3.87})
    assert flow.parse_finish_slack(finish) == 1.39


@pytest.mark.parametrize("name", ["flow_finish_garbled.rpt", "flow_finish_no_power.rpt"])
def test_damaged_power_fails(name):
    with pytest.raises(BenchError):
        flow.parse_power(text(name))


def test_finish_without_slack_fails():
    with pytest.raises(BenchError):
        flow.parse_finish_slack(text("flow_finish_garbled.rpt"))


def test_clean_route():
    assert flow.parse_route(text("flow_route.log"), "") == 0


def test_two_route_violations():
    log = text("flow_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.parse_route(log, text("flow_route_drc_two.rpt")) == 2


def test_route_report_that_disagrees_fails():
    with pytest.raises(BenchError):
        flow.parse_route(text("flow_route.log"), text("flow_route_drc_two.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(BenchError):
        flow.parse_route(text("flow_route_unfinished.log"), "")


def test_known_cells():
    cells = flow.parse_cells(text("flow_metrics.json"))
    assert cells["cells"] == 3839 - 855
    assert cells["cell_area_um2"] == pytest.approx(28782.6 - 1069.78)


def test_cells_missing_or_garbled_fail():
    with pytest.raises(BenchError):
        flow.parse_cells(text("flow_metrics.json").replace("class:tap_cell", "class:tap"))
    with pytest.raises(BenchError):
        flow.parse_cells(text("flow_metrics.json")[:200])


def lay_out(folder, drop=None):
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {reports / "6_corners.rpt": "flow_corners.rpt", reports / "6_finish.rpt": "flow_finish.rpt",
             logs / "5_2_route.log": "flow_route.log", logs / "6_report.json": "flow_metrics.json"}
    for target, case in files.items():
        if target.name != drop:
            shutil.copy(CASES / case, target)
    if drop != "5_route_drc.rpt":
        (reports / "5_route_drc.rpt").write_text("")


def test_known_run_folder(tmp_path):
    lay_out(tmp_path)
    figures = flow.figures(tmp_path)
    assert figures["setup_slack_ns"] == 1.3938
    assert figures["hold_slack_ns"] == 0.1441
    assert figures["route_violations"] == 0
    assert figures["cells"] == 2984
    assert figures["power_fast_mw"] == pytest.approx(3.87)


@pytest.mark.parametrize("name", ["6_corners.rpt", "6_finish.rpt", "5_2_route.log",
                                  "5_route_drc.rpt", "6_report.json"])
def test_missing_report_fails(tmp_path, name):
    lay_out(tmp_path, drop=name)
    with pytest.raises(BenchError):
        flow.figures(tmp_path)


def test_corner_report_against_finish_fails(tmp_path):
    lay_out(tmp_path)
    corners = tmp_path / "reports" / flow.DESIGN / "6_corners.rpt"
    corners.write_text(corners.read_text().replace("setup 1.3938", "setup 1.2938"))
    with pytest.raises(BenchError):
        flow.figures(tmp_path)


def test_missing_script_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.run_flow(tmp_path, CASES / "no_such_script.sh")


def test_failing_script_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.run_flow(tmp_path, Path("/bin/false"))
