import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# band 2 runs at exp(c0) at 0.875 V, 10% faster cold and 10% slower hot
DECK = """chril_ring_model at fixed inputs
.option num_threads=1 method=trap
.model ring_oscillator chril_ring_model(tau=1n vdd=1.8
+ b2_cold_c0={{log(1e9) + 0.1}} b2_cold_c1=0.7
+ b2_room_c0={{log(1e9)}} b2_room_c1=0.7
+ b2_hot_c0={{log(1e9) - 0.1}} b2_hot_c1=0.7 delay_hot={delay}
+ warm_start=10n warm_offset={warm_offset} warm_fast={warm_fast} warm_fast_tau=5n warm_slow={warm_slow} warm_slow_tau=20n)
vctrl vctrl 0 {vctrl}
vtemp temp 0 {temperature}
vband2 band2 0 0
vband1 band1 0 1.8
vband0 band0 0 1.8
venable enable 0 {enable}
nring vctrl temp band2 band1 band0 enable out freq lag phase ring_oscillator
.ic v(lag)={vctrl} v(phase)=0
.control
pre_osdi chril_ring_model.osdi
tran 2p 50n 0 2p uic
meas tran cycles find v(phase) at=50n
meas tran after when v(out)=0.9 rise=1 td=10.3n
.endc
.end
"""


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("ring_model")
    shutil.copy(ROOT / "model" / "chril_ring_model.va", path)
    result = subprocess.run(["openvaf", "chril_ring_model.va"], cwd=path, capture_output=True, text=True)
    assert (path / "chril_ring_model.osdi").is_file(), result.stdout + result.stderr
    return path


def simulate(folder, vctrl=0.875, temperature=27, enable=1.8, delay=0, warming=(0, 0, 0)):
    offset, fast, slow = warming
    (folder / "ring.sp").write_text(DECK.format(vctrl=vctrl, temperature=temperature, enable=enable, delay=delay,
                                                warm_offset=offset, warm_fast=fast, warm_slow=slow))
    result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in ("cycles", "after"):
            values[fields[0].strip()] = float(fields[1].split()[0])
    if "cycles" not in values:
        raise AssertionError(result.stdout + result.stderr)
    return values


def frequency(folder, **inputs):
    return simulate(folder, **inputs)["cycles"] / 50e-9


@pytest.mark.parametrize("temperature, expected", [(27, 1e9), (-40, 1e9 * math.exp(0.1)),
                                                   (125, 1e9 * math.exp(-0.1)), (76, 1e9 * math.exp(-0.05))])
def test_temperature_interpolates_band_fit(folder, temperature, expected):
    assert frequency(folder, temperature=temperature) == pytest.approx(expected, rel=1e-4)


def test_tuning_and_enable(folder):
    # 0.1 V above the centre with c1 = 0.7 per volt
    assert frequency(folder, vctrl=0.975) == pytest.approx(1e9 * math.exp(0.07), rel=1e-4)
    assert frequency(folder, enable=0) == pytest.approx(0, abs=1e3)


@pytest.mark.parametrize("temperature, share", [(125, 1.0), (76, 0.5), (27, 0.0)])
def test_latency_change_delays_out(folder, temperature, share):
    # out lags the phase by the hot latency change, weighted like the tuning
    plain = simulate(folder, temperature=temperature)["after"]
    delayed = simulate(folder, temperature=temperature, delay=100e-12)["after"]
    assert delayed - plain == pytest.approx(share * 100e-12, abs=1e-12)


@pytest.mark.parametrize("warming", [(0.01, 0.02, 0.03), (-0.02, 0.03, -0.01)])
def test_warming_after_start(folder, warming):
    # the offset holds from the start, and each rise follows its lag from warm_start at 10 ns
    offset, fast, slow = warming
    time = np.linspace(0, 50e-9, 50001)
    since = np.maximum(time - 10e-9, 0)
    rate = 1e9 * np.exp(offset + fast * (1 - np.exp(-since / 5e-9)) + slow * (1 - np.exp(-since / 20e-9)))
    cycles = float(np.sum((rate[1:] + rate[:-1]) / 2 * np.diff(time)))
    assert simulate(folder, warming=warming)["cycles"] == pytest.approx(cycles, rel=2e-4)
