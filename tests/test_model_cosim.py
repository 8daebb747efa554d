import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

DECK = """d_cosim bit order
.option num_threads=1
vclock clock 0 pulse(0 1 5n 1p 1p 5n 10n)
vidle idle 0 0
ain [clock idle] [clock_d idle_d] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
* listed most significant bit first
acount [idle_d clock_d] [q3 q2 q1 q0] counter
.model counter d_cosim(simulation="./order_check.so" delay=1p)
aout [q3 q2 q1 q0] [a3 a2 a1 a0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.control
tran 1n 60n
let count = 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)
meas tran after_three find count at=28n
meas tran after_four find count at=38n
.endc
.end
"""


def test_cosim_vectors_are_listed_msb_first(tmp_path):
    shutil.copy(ROOT / "model" / "order_check.v", tmp_path)
    build = subprocess.run(["ngspice", "vlnggen", "order_check.v"], cwd=tmp_path, capture_output=True, text=True)
    assert (tmp_path / "order_check.so").is_file(), build.stdout + build.stderr
    (tmp_path / "order.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "order.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in ("after_three", "after_four"):
            values[fields[0].strip()] = float(fields[1])
    assert values["after_three"] == pytest.approx(3)
    assert values["after_four"] == pytest.approx(4)
