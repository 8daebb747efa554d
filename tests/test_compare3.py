from pathlib import Path

import pytest

from chril import compare3, measure
from chril.common import BenchError

CASES = Path(__file__).parent / "cases"
STOP = compare3.RELEASE + 3 * (compare3.PULL_IN + compare3.COUNT) * 1e-9
HALF = 0.9


def case(name):
    return compare3.read_probe(CASES / f"compare3_{name}.txt")


def test_probe_of_one_nanosecond_ends_where_the_cases_do():
    assert compare3.probe(1e9)["stop"] == pytest.approx(51e-9)


def test_divide_by_three_is_accepted():
    assert compare3.divides_by_three(case("divide3"), STOP, HALF)


def test_load_wobble_of_the_output_edges_is_accepted():
    assert compare3.divides_by_three(case("wobble"), STOP, HALF)


@pytest.mark.parametrize("name", ["divide2", "divide4", "stretched"])
def test_other_ratios_are_refused(name):
    assert not compare3.divides_by_three(case(name), STOP, HALF)


def test_truncated_file_fails():
    with pytest.raises(measure.MeasurementError):
        case("truncated")


def test_record_ending_before_the_stop_fails():
    with pytest.raises(measure.MeasurementError):
        compare3.divides_by_three(case("short"), STOP, HALF)


def test_missing_drive_current_fails():
    with pytest.raises(measure.MeasurementError):
        case("no_drive")


def test_power_over_the_last_output_periods():
    # 1 mA before 15 ns is left out, 0.2 mA and 0.1 mA at 1.8 V after it
    table = case("divide3")
    assert compare3.supply_power(table, compare3.COUNT, 1.8) == pytest.approx(0.36e-3, rel=1e-3)
    assert compare3.supply_power(table, compare3.COUNT, 1.8, "i(vdrive)") == pytest.approx(0.18e-3, rel=1e-3)


def test_power_needs_enough_output_edges():
    with pytest.raises(measure.MeasurementError):
        compare3.supply_power(case("divide3"), 40, 1.8)


@pytest.mark.parametrize("results", [
    {1.0e9: True, 1.5e9: True, 2.0e9: False, 2.5e9: False},
    {2.5e9: False, 2.0e9: False, 1.5e9: True, 1.0e9: True},
])
def test_bracket_in_either_order(results):
    assert compare3.bracket(results) == (1.5e9, 2.0e9)


def test_bracket_ignores_a_pass_above_the_first_failure():
    assert compare3.bracket({1.0e9: True, 2.0e9: False, 3.0e9: True, 1.5e9: True}) == (1.5e9, 2.0e9)
    assert compare3.bracket({3.0e9: True, 2.0e9: False, 1.5e9: True, 1.0e9: True}) == (1.5e9, 2.0e9)


def test_bracket_with_no_failure_is_open():
    assert compare3.bracket({1.0e9: True, 2.0e9: True}) == (2.0e9, None)


@pytest.mark.parametrize("results", [{}, {1.0e9: False, 2.0e9: True}])
def test_bracket_without_a_lowest_pass_fails(results):
    with pytest.raises(measure.MeasurementError):
        compare3.bracket(results)


def test_relaxation_takes_only_the_ring_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(compare3, "EXTRACTED", tmp_path / "extracted")
    with pytest.raises(BenchError, match="signoff extract"):
        compare3.ring_netlist()
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "chril_ring.spice").write_text("* chril_ring\n")
    assert compare3.ring_netlist() == tmp_path / "extracted" / "chril_ring.spice"
