from pathlib import Path

import pytest

from chril import netlist
from chril.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def flat():
    return (CASES / "netlist_flat.spice").read_text()


def named(devices):
    return {device.name: device for device in devices}


def test_ports_and_devices_of_the_named_cell(flat):
    ports, devices = netlist.read_subckt(flat, "flat_cell")
    assert ports == ("vdd", "vss", "in", "out", "bias")
    assert [device.name for device in devices] == ["x0", "x1", "x2", "x3", "x4", "c0", "r0"]
    _, other = netlist.read_subckt(flat, "OTHER_CELL")
    assert [device.name for device in other] == ["x0"]


def test_continuations_comments_and_spaced_parameters(flat):
    devices = named(netlist.read_subckt(flat, "flat_cell")[1])
    assert devices["x0"].nets == ("out", "in", "vss", "vss")
    assert devices["x0"].model == "sky130_fd_pr__nfet_01v8"
    assert devices["x0"].parameters["l"] == "0.15"
    assert devices["x0"].parameters["ps"] == "4.58"
    assert devices["x1"].parameters == {"w": "4", "l": "0.15"}
    assert devices["x4"].nets == ("out", "vss")
    assert devices["c0"] == netlist.Device("c0", "1.5f", ("out", "vss"), {})


def test_polarity_of_kit_transistors_only(flat):
    devices = named(netlist.read_subckt(flat, "flat_cell")[1])
    assert netlist.polarity(devices["x0"]) == "nfet"
    assert netlist.polarity(devices["x1"]) == "pfet"
    assert netlist.polarity(devices["x2"]) == "nfet"
    assert netlist.polarity(devices["x4"]) is None
    assert netlist.polarity(devices["c0"]) is None


def test_selection_by_nets_with_orientation(flat):
    _, devices = netlist.read_subckt(flat, "flat_cell")
    pulled_up = netlist.select_mos(devices, "pfet", "in", "out", "vdd")
    assert [(device.name, sign) for device, sign in pulled_up] == [("x1", -1)]
    pulled_down = netlist.select_mos(devices, "nfet", "in", "out", "vss")
    assert [(device.name, sign) for device, sign in pulled_down] == [("x0", 1)]
    assert netlist.select_mos(devices, "nfet", "in", "vss", "out")[0][1] == -1
    assert netlist.select_mos(devices, "pfet", "in", "out", "vss") == []
    assert netlist.select_mos(devices, "nfet", "bias", "out", "vss") == []


def test_any_source_and_shorted_dummy_left_out(flat):
    _, devices = netlist.read_subckt(flat, "flat_cell")
    assert [d.name for d, _ in netlist.select_mos(devices, "nfet", "bias", "mid")] == ["x2"]
    assert netlist.select_mos(devices, "nfet", "mid", "mid") == []


@pytest.mark.parametrize("text", [
    "",
    ".subckt other a\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1\n.ends\n",
    ".subckt flat_cell a\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1\n",
    ".subckt flat_cell a\n.ends\n",
    ".subckt flat_cell a\n.subckt inner b\n.ends\n.ends\n",
    ".subckt flat_cell a\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n",
    ".subckt flat_cell a\nQ0 a b c npn\n.ends\n",
    ".subckt flat_cell a\nC0 a b\n.ends\n",
    ".subckt flat_cell a\nX0 a b vss vss n w=1\nX0 a b vss vss n w=1\n.ends\n",
    "+ w=1\n.subckt flat_cell a\n.ends\n",
    ".subckt flat_cell a\nC0 a b 1f\n.ends\n.subckt flat_cell a\nC0 a b 2f\n.ends\n",
    ".subckt flat_cell a\nX0\n.ends\n",
])
def test_missing_or_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        netlist.read_subckt(text, "flat_cell")
