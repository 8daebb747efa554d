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


EDGE_DECK = """chril_ring_model edges through a threshold bridge
.option num_threads=1 method=trap
.model ring_oscillator chril_ring_model(tau=1n vdd=1.8 sharpness=0.5 edge_after={edge_after} edge_step=93.7p
+ b2_hot_c0={{log(1e9)}} b2_hot_c1=0.7 delay_hot={delay})
vctrl vctrl 0 0.875
vtemp temp 0 125
vband2 band2 0 0
vband1 band1 0 1.8
vband0 band0 0 1.8
venable enable 0 1.8
nring vctrl temp band2 band1 band0 enable out freq lag phase ring_oscillator
aout [out] [out_d] threshold
.model threshold adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aback [out_d] [back] edges
.model edges dac_bridge(out_low=0 out_high=1.8 t_rise=1p t_fall=1p)
.ic v(lag)=0.875 v(phase)=0
.control
pre_osdi chril_ring_model.osdi
tran 93.7p 30n 0 93.7p uic
meas tran edge20 when v(back)=0.9 rise=21
meas tran edge21 when v(back)=0.9 rise=22
meas tran edge22 when v(back)=0.9 rise=23
meas tran edge23 when v(back)=0.9 rise=24
meas tran edge24 when v(back)=0.9 rise=25
meas tran edge25 when v(back)=0.9 rise=26
meas tran edge26 when v(back)=0.9 rise=27
meas tran edge27 when v(back)=0.9 rise=28
meas tran edge28 when v(back)=0.9 rise=29
meas tran edge29 when v(back)=0.9 rise=30
.endc
.end
"""


def bridged_edges(folder, edge_after, delay=0):
    """Bridged rising edges at phases 20 to 29 (the 21st to 30th rises, counting the start)."""
    (folder / "edges.sp").write_text(EDGE_DECK.format(edge_after=edge_after, delay=delay))
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, capture_output=True, text=True)
    edges = {}
    for line in result.stdout.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().startswith("edge"):
            edges[int(fields[0].strip()[4:])] = float(fields[1].split()[0])
    if sorted(edges) != list(range(20, 30)):
        raise AssertionError(result.stdout + result.stderr)
    return np.array([edges[k] for k in range(20, 30)])


@pytest.mark.parametrize("delay", [0, 100e-12])
def test_time_point_follows_each_rising_edge(folder, delay):
    # out rises through 0.9 V each ns plus the hot latency change, and the bridges add 1.5 ps
    edges = np.arange(20, 30) * 1e-9 + delay + 1.5e-12
    late = bridged_edges(folder, 4e-12, delay) - edges
    assert np.all(np.abs(late - 4e-12) < 1e-12)
    # without the bound the bridge waits for the next time point of the 93.7 ps grid
    assert np.max(bridged_edges(folder, 0, delay) - edges) > 20e-12
