from pathlib import Path

import pytest

from chril import reset
from chril.common import BenchError

CASES = Path(__file__).parent / "cases"


def test_known_count():
    assert reset.parse_log((CASES / "reset_known.log").read_text()) == 3


def test_clean_count_is_zero():
    log = (CASES / "reset_known.log").read_text().replace("unknown_outputs 3", "unknown_outputs 0")
    assert reset.parse_log(log) == 0


@pytest.mark.parametrize("name", ["reset_garbled.log", "reset_truncated.log", "reset_hop_missing.log"])
def test_bad_log_fails(name):
    with pytest.raises(BenchError):
        reset.parse_log((CASES / name).read_text())


def test_stage_not_reached_fails():
    log = "reset power_up at 0.001 us\nstage calibration not reached\nunknown_outputs unmeasured\n"
    with pytest.raises(BenchError):
        reset.parse_log(log)


def test_repeated_count_fails():
    log = (CASES / "reset_known.log").read_text()
    with pytest.raises(BenchError):
        reset.parse_log(log + "unknown_outputs 0\n")


def test_empty_log_fails():
    with pytest.raises(BenchError):
        reset.parse_log("")


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError):
        reset.simulate(tmp_path, [CASES / "reset_broken.sv"])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError):
        reset.simulate(tmp_path, [CASES / "no_such_file.sv"])
