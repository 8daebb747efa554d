from pathlib import Path

import pytest

from chril import area
from chril.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "area"


def texts():
    return {"drawn": (CASES / "drawn.spice").read_text(), "other": (CASES / "other.spice").read_text()}


def test_footprints_known_answer():
    # 2.1 * 1.0 + 4.1 * 1.0 + 10 * 10, and the continuation line and the comment are read right
    footprint, devices = area.device_areas(texts()["drawn"])
    assert footprint == pytest.approx(106.2)
    assert devices == 3

    # 2 * 20 + 10 * 10, the commented transistor is not counted
    footprint, devices = area.device_areas(texts()["other"])
    assert footprint == pytest.approx(140.0)
    assert devices == 2


def test_allowance_from_the_drawn_block():
    allowance, result = area.estimates(texts(), drawn_block="drawn", drawn_area=406.2)
    assert allowance == pytest.approx(100.0)
    assert result["drawn"] == pytest.approx(406.2)
    assert result["other"] == pytest.approx(340.0)


def test_drawn_area_under_its_devices_fails():
    with pytest.raises(MeasurementError):
        area.estimates(texts(), drawn_block="drawn", drawn_area=100.0)


def test_missing_drawn_block_fails():
    with pytest.raises(MeasurementError):
        area.estimates({"other": texts()["other"]}, drawn_block="drawn")


@pytest.mark.parametrize("line", [
    "XMn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15",
    "XC y vss sky130_fd_pr__cap_mim_m3_1 w=8",
    "XD y vss sky130_fd_pr__diode_pw2nd_05v5 area=1",
])
def test_garbled_or_unknown_device_fails(line):
    with pytest.raises(MeasurementError):
        area.device_areas(f".subckt bad y vss\n{line}\n.ends bad\n")


def test_empty_netlist_fails():
    with pytest.raises(MeasurementError):
        area.device_areas(".subckt empty a\n.ends empty\n")
