import math
import re

import numpy as np
import pytest

from chril import calibration, tables
from chril.calibration import CalibrationError, trim_bin, trim_code
from chril.common import ROOT, BenchError
from chril.measure import MeasurementError

FLAT = (128,) * calibration.TRIM_BINS
POINTS = list(tables.VCTRL_POINTS)


def ring(shape, bands=4):
    return {band: [shape(v) * (1 + 0.3 * band) for v in POINTS] for band in range(bands)}


def test_trim_code_on_a_flat_scale():
    # (c1 - c0)/(c1 + c0) = 0.15 puts 0.7375 nearest code 4 (0.75)
    assert trim_code(850e6, 1150e6, 1000e6, FLAT) == 4
    # twice the gain, (1 + code) 2 at 0.6 against 3 at 0.9
    assert trim_code(700e6, 1300e6, 1000e6, FLAT) == 1
    assert trim_code(990e6, 1010e6, 1000e6, FLAT) == 7
    with pytest.raises(BenchError):
        trim_code(1150e6, 850e6, 1000e6, FLAT)
    with pytest.raises(MeasurementError):
        trim_code(1000e6, 1000e6, 1000e6, FLAT)


def test_trim_code_reads_the_bin_of_its_estimate():
    scale = list(FLAT)
    scale[14] = 256
    # estimates 0.900 V (bin 14) and 0.870 V (bin 13) between 700 and 1300 MHz
    assert trim_code(700e6, 1300e6, 1060e6, scale) == 4
    assert trim_code(700e6, 1300e6, 1024e6, scale) == 1
    with pytest.raises(CalibrationError):
        trim_code(700e6, 1300e6, 1060e6, scale[:-1])


def test_trim_bins_cover_the_window():
    assert trim_bin(0.45) == 0
    assert trim_bin(0.48) == 0
    assert trim_bin(0.482) == 1
    assert trim_bin(0.887) == 13
    assert trim_bin(0.889) == 14
    assert trim_bin(1.30) == 27
    assert trim_bin(0.40) == 0
    assert trim_bin(1.50) == 27


def test_log_linear_ring_has_a_flat_scale():
    # constant slope 1.0 /V, so 4 tanh(0.25) = 0.980 in every bin
    scale = calibration.shape_scale(POINTS, ring(lambda v: 600e6 * math.exp(v - 0.6)))
    assert len(scale) == calibration.TRIM_BINS
    assert set(scale) == {round(4 * math.tanh(0.25) * 128)}


def test_steeper_ring_lowers_the_scale():
    shallow = calibration.shape_scale(POINTS, ring(lambda v: 600e6 * math.exp(0.8 * (v - 0.6))))
    steep = calibration.shape_scale(POINTS, ring(lambda v: 600e6 * math.exp(1.6 * (v - 0.6))))
    assert shallow[10] == round(4 * math.tanh(0.2) / 0.8 * 128)
    assert steep[10] == round(4 * math.tanh(0.4) / 1.6 * 128)
    assert steep[10] < shallow[10]


def test_saturating_ring_raises_the_scale_toward_the_top():
    scale = calibration.shape_scale(POINTS, ring(lambda v: 1200e6 * math.tanh(1.2 * v)))
    assert scale[-1] > 2 * scale[0]
    assert all(later >= earlier for earlier, later in zip(scale, scale[1:]))
    assert max(scale) <= calibration.SCALE_LIMIT


def test_scale_without_lock_points_fails():
    with pytest.raises(CalibrationError):
        calibration.shape_scale(POINTS, {})


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(BenchError):
        calibration.typical_scale(tmp_path / "ring_nokit.csv")
    garbled = tmp_path / "ring_garbled.csv"
    garbled.write_text((ROOT / "tests" / "cases" / "tables_garbled.csv").read_text())
    with pytest.raises(BenchError):
        calibration.typical_scale(garbled)


def test_controller_holds_the_typical_scale():
    text = (ROOT / "rtl" / "chril_control.sv").read_text()
    parameter = re.search(r"parameter logic \[(\d+):0\] TRIM_SCALE = (\{[^}]*\})", text)
    assert parameter, "no TRIM_SCALE parameter in the controller"
    assert int(parameter.group(1)) == 9 * calibration.TRIM_BINS - 1
    assert parameter.group(2) == calibration.verilog_parameter(calibration.typical_scale())
    target = re.search(r"localparam int TRIM_TARGET = (\d+);", text)
    assert int(target.group(1)) == round(calibration.TRIM_TARGET * 1024)
    bins = re.search(r"localparam int TRIM_BINS = (\d+);", text)
    assert int(bins.group(1)) == calibration.TRIM_BINS


def test_verilog_parameter_lists_bin_zero_last():
    assert calibration.verilog_parameter((1, 2, 3)) == "{9'd3, 9'd2, 9'd1}"


def doubling_ring(scale=1.0):
    # each band doubles from 0.6 to 1.1 V, and the bands step by 1.3 from 400 MHz at 0.6 V
    return {band: [scale * 400e6 * 1.3 ** band * 2 ** ((v - 0.6) / 0.5) for v in POINTS] for band in range(4)}


def test_calibrate_known_band_estimate_and_lock():
    results = calibration.calibrate(POINTS, doubling_ring(), scale=FLAT)
    assert sorted(results) == [12, 15, 18, 21]
    first = results[12]
    assert first["band"] == 0
    assert first["estimate"] == pytest.approx(0.85)
    assert first["lock"] == pytest.approx(0.6 + 0.5 * math.log2(1.5))
    assert first["code"] == trim_code(400e6, 800e6, 600e6, FLAT)
    assert not first["failed"]
    # 1050 MHz: band 2 (676 MHz at 0.6 V) gives 0.8765 V, nearest the centre
    assert results[21]["band"] == 2
    assert results[21]["estimate"] == pytest.approx(0.6 + 0.5 * (1050 - 676) / 676)


def test_calibrate_on_a_slower_ring_locks_higher():
    fast = calibration.calibrate(POINTS, doubling_ring(), scale=FLAT)
    slow = calibration.calibrate(POINTS, doubling_ring(1 / 1.06), scale=FLAT)
    assert slow[12]["band"] == fast[12]["band"]
    assert slow[12]["lock"] == pytest.approx(fast[12]["lock"] + 0.5 * math.log2(1.06))
    assert slow[12]["estimate"] > fast[12]["estimate"]


def test_calibrate_marks_a_ratio_that_no_band_reaches():
    # band 3 starts at 395.5 MHz: 600 MHz estimates 0.859 V, 1050 MHz 1.427 V beyond the acceptance
    results = calibration.calibrate(POINTS, doubling_ring(0.45), scale=FLAT)
    assert results[21] == dict(band=None, code=None, estimate=None, lock=None, failed=True)
    assert results[12]["band"] == 3
    assert results[12]["estimate"] == pytest.approx(0.6 + 0.5 * (600 - 0.45 * 878.8) / (0.45 * 878.8))


def test_controller_comment_names_the_ring_of_its_table():
    text = (ROOT / "rtl" / "chril_control.sv").read_text()
    comment = re.findall(r"^\s*// ring netlist .*$", text, re.MULTILINE)
    try:
        source = tables.read_provenance(calibration.TYPICAL)
    except BenchError:
        # a table from before the tables bench names no ring, and then neither does the controller
        assert comment == []
        return
    assert [line.strip() for line in comment] == ["//" + tables.provenance_line(source).removeprefix("#")]
