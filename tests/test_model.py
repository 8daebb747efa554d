import math

import numpy as np
import pytest

from chril import fitting, model
from chril.common import BenchError, FREF
from chril.measure import MeasurementError
from model.linear import loop_figures, sampled_loop_figures

VOLTS = np.array(fitting.TUNING_POINTS)


def cubic_band(c0=math.log(900e6), c1=0.6, c2=-0.1, c3=-0.2):
    return [c0, c1, c2, c3]


def test_tuning_fit_recovers_cubic():
    coefficients = cubic_band()
    frequencies = fitting.tuning_frequency(coefficients, VOLTS)
    fitted, error = fitting.fit_tuning(VOLTS, frequencies)
    assert fitted == pytest.approx(coefficients, abs=1e-9)
    assert error < 1e-9


def test_tuning_fit_rejects_bad_tables():
    frequencies = fitting.tuning_frequency(cubic_band(), VOLTS)
    with pytest.raises(MeasurementError):
        fitting.fit_tuning(VOLTS, frequencies[::-1])
    with pytest.raises(MeasurementError):
        fitting.fit_tuning(VOLTS[:3], frequencies[:3])
    with pytest.raises(MeasurementError):
        fitting.fit_tuning(VOLTS, np.where(VOLTS > 1, 0, frequencies))


def test_local_slope_and_lock_voltage():
    coefficients = cubic_band()
    # d ln f / dv at 0.875 V is c1, and 0.2 V above it c1 + 2 c2 x + 3 c3 x^2
    assert fitting.tuning_slope(coefficients, 0.875) == pytest.approx(0.6)
    assert fitting.tuning_slope(coefficients, 1.075) == pytest.approx(0.6 - 0.04 - 0.024)
    target = float(fitting.tuning_frequency(coefficients, 1.0))
    assert fitting.lock_voltage(coefficients, target) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        fitting.lock_voltage(coefficients, 5e9)


def pole_edges(f1, f2, tau, step, stop=50e-9):
    time = np.linspace(0, stop, 500001)
    frequency = np.where(time < step, f1, f2 - (f2 - f1) * np.exp(-(time - step) / tau))
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))]) + 0.3
    cycles = np.arange(1, math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, time)


@pytest.mark.parametrize("f1, f2", [(1.0e9, 1.2e9), (1.2e9, 1.0e9)])
def test_pole_fit_known_answer(f1, f2):
    tau, first, last = fitting.fit_pole(pole_edges(f1, f2, 1.5e-9, 20e-9), 20e-9)
    assert tau == pytest.approx(1.5e-9, rel=0.05)
    assert first == pytest.approx(f1, rel=1e-4)
    assert last == pytest.approx(f2, rel=1e-3)


def step_record_file(path, start_up_fast, settle=3e-9, d3=0.3e-9, dc=0.15e-9):
    """A fit_ring.sp record: ring 700 MHz stepping to 770 MHz with a 1.5 ns pole at STEP_AT, the ring
    start_up_fast times faster at enable and settling with settle, and the dividers' edges after release."""
    enable, release, step = 1.1e-9, fitting.HOLD_RELEASE, fitting.STEP_AT
    time = np.arange(0, fitting.STEP_RECORD, 5e-12)
    frequency = np.where(time < step, 700e6, 770e6 - 70e6 * np.exp(-(time - step) / 1.5e-9))
    frequency = frequency * (1 + (start_up_fast - 1) * np.exp(-np.maximum(time - enable, 0) / settle))
    frequency[time < enable] = 0
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    ring = np.where(time > enable, 0.9 + 0.9 * np.sin(2 * np.pi * (phase - 0.25)), 0.0)
    at_release = np.interp(release, time, phase)

    def counted(delay):
        # ring cycles completed since release, as seen delay later; -1 before release
        seen = np.interp(time - delay, time, phase)
        return np.where(time - delay > release, np.floor(seen - 0.25) - np.floor(at_release - 0.25), -1)
    cycles = counted(d3)
    out3 = np.where((cycles > 0) & (cycles % 3 == 0), 1.8, 0.0)
    thirds = np.where(counted(d3 + dc) > 0, np.floor(counted(d3 + dc) / 3), -1)
    fb = np.where((thirds >= 7) & (thirds % 7 == 0), 1.8, 0.0)
    rows = [" time v(ring_out) v(out3) v(fb)"] + [f" {a:.15e} {b:.15e} {c:.15e} {d:.15e}"
                                                   for a, b, c, d in zip(time, ring, out3, fb)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("start_up_fast", [1.0, 1.3])
def test_pole_fit_reads_the_step_after_the_start_up(tmp_path, monkeypatch, start_up_fast):
    class Context:
        folder = tmp_path
        vdd = 1.8
    decks = []

    def deck(context, template, name, parameters, runs=None):
        decks.append((parameters, runs))
        return tmp_path / name

    def simulate(path):
        step_record_file(tmp_path / "step.txt", start_up_fast)
        return {}, 1.0
    monkeypatch.setattr(fitting, "model_deck", deck)
    monkeypatch.setattr(fitting, "run_ngspice", simulate)
    fitted = fitting.pole_fit(Context)
    parameters, runs = decks[0]
    assert float(parameters["hold_release"]) == pytest.approx(fitting.HOLD_RELEASE)
    assert fitting.HOLD_RELEASE >= 22e-9 and fitting.STEP_AT > fitting.HOLD_RELEASE
    assert any(f"{fitting.STEP_AT}" in line for line in runs if line.startswith("alter @vctrl"))
    tau, f1, f2 = fitted["pole"]
    assert tau == pytest.approx(1.5e-9, rel=0.05)
    assert f1 == pytest.approx(700e6, rel=1e-3)
    assert f2 == pytest.approx(770e6, rel=2e-3)
    divide3, counter = fitted["latency"]
    assert divide3 == pytest.approx(0.3e-9, abs=10e-12)
    assert counter == pytest.approx(0.15e-9, abs=10e-12)


def test_pole_fit_needs_edges_after_the_step():
    edges = pole_edges(1.0e9, 1.2e9, 1e-9, 20e-9)
    with pytest.raises(MeasurementError):
        fitting.fit_pole(edges[edges < 22e-9], 20e-9)


def test_divider_latency_known_answer():
    ring = np.arange(0, 100) * 1e-9 + 0.2e-9
    out3 = ring[6::3] + 0.3e-9
    fb = out3[6::7] + 0.15e-9
    divide3, counter = fitting.divider_latency(ring, out3, fb, release=5e-9)
    assert divide3 == pytest.approx(0.3e-9)
    assert counter == pytest.approx(0.15e-9)
    with pytest.raises(MeasurementError):
        fitting.divider_latency(ring, out3[:4], fb, release=5e-9)


def test_pulse_width():
    time = np.linspace(0, 40e-9, 40001)
    pulse = np.where(((time > 2e-9) & (time < 2.2e-9)) | ((time > 22e-9) & (time < 22.25e-9)), 1.8, 0)
    assert fitting.pulse_width(time, pulse, 0.9) == pytest.approx(0.25e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        fitting.pulse_width(time, np.zeros_like(time), 0.9)


def test_cycle_frequencies_from_phase():
    time = np.linspace(0, 2e-6, 20001)
    phase = 1.05e9 * time
    starts, frequencies = model.cycle_frequencies(time, phase, ref_first=10e-9, start=0.5e-6, stop=1.5e-6)
    assert frequencies == pytest.approx(np.full(frequencies.size, 1.05e9), rel=1e-9)
    assert np.all(np.diff(starts) == pytest.approx(1 / FREF))
    with pytest.raises(MeasurementError):
        model.cycle_frequencies(time, phase, ref_first=10e-9, start=1.9e-6, stop=2.5e-6)


def test_settling_known_answer():
    starts = np.arange(200) / FREF
    target = 900e6
    # 3000 ppm decaying with 0.5 us reaches 100 ppm after 0.5 ln 30 = 1.70 us
    frequencies = target * (1 + 3000e-6 * np.exp(-starts / 0.5e-6))
    settled = model.settling_time(starts, frequencies, target)
    assert settled == pytest.approx(0.5e-6 * math.log(30), abs=1 / FREF)
    below = target * (1 - 3000e-6 * np.exp(-starts / 0.5e-6))
    assert model.settling_time(starts, below, target) == pytest.approx(settled)
    with pytest.raises(MeasurementError):
        model.settling_time(starts, frequencies, 2 * target)
    with pytest.raises(MeasurementError):
        model.settling_time(starts[:-1], frequencies, target)


CONTROLLER_CHANGES = """\
$date December 22, 2026 04:00:00 $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! ref_d $end
$var wire 1 " reg_rdata1 $end
$var wire 1 # band0 $end
$enddefinitions $end
$dumpvars
0!
0"
x#
$end
#10000
1!
1#
#20000
0!
#30000
1!
1"
#40000
0!
"""


def test_vcd_reader(tmp_path):
    path = tmp_path / "controller.vcd"
    path.write_text(CONTROLLER_CHANGES)
    changes = model.read_vcd(path)
    assert model.rising(changes["ref_d"]) == pytest.approx([10e-9, 30e-9])
    assert model.value_at(changes["reg_rdata1"], 25e-9) == 0
    assert model.value_at(changes["reg_rdata1"], 35e-9) == 1
    assert model.value_at(changes["band0"], 5e-9) == -1
    assert model.value_at(changes["band0"], 15e-9) == 1


def test_vcd_reader_rejects_a_garbled_time(tmp_path):
    path = tmp_path / "garbled.vcd"
    path.write_text(CONTROLLER_CHANGES.replace("#20000", "#2x000"))
    with pytest.raises(MeasurementError):
        model.read_vcd(path)


def test_vcd_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_vcd(tmp_path / "no_such_file.vcd")


def test_register_sources():
    text = model.register_sources([(5e-6, 0, 0b0100)], reset_release=200e-9, ref_first=10e-9, stop=10e-6)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert set(lines) >= {"vreg_write", "vreg_select0", "vreg_wdata2", "vreg_wdata3"}
    # the write word is held over the reference edge at 5.01 us
    assert "5.000010e-06 {vdd*1} 5.020000e-06 {vdd*1}" in lines["vreg_write"]
    assert "{vdd*1}" in lines["vreg_wdata2"] and "{vdd*1}" not in lines["vreg_wdata3"]
    with pytest.raises(BenchError):
        model.register_sources([(5e-6, 0, 4), (5e-6, 0, 8)], 200e-9, 10e-9, 10e-6)
    with pytest.raises(BenchError):
        model.register_sources([(20e-6, 0, 4)], 200e-9, 10e-9, 10e-6)
    with pytest.raises(BenchError):
        model.register_sources([(100e-9, 0, 4)], 200e-9, 10e-9, 10e-6)


def plan_fits(slope=0.59, unit=8e-6):
    fits = fitting.Fits()
    volts = np.array(fitting.PUMP_POINTS)
    fits.put("pump", {code: (volts, np.full(volts.size, unit * (1 + code)), np.full(volts.size, unit * (1 + code)))
                      for code in range(8)}, "test")
    fits.put("tuning_corner_2", [math.log(900e6), slope, 0, 0], "test")
    fits.put("r", 9.1e3, "test")
    fits.put("c1", 36e-12, "test")
    fits.put("c2", 3.6e-12, "test")
    fits.put("ring_tau", 1.25e-9, "test")
    fits.put("divide3_latency", 0.85e-9, "test")
    fits.put("counter_latency", 0.2e-9, "test")
    fits.put("vctrl_load", 0.3e-12, "test")
    return fits


def test_loop_point_matches_plan():
    point = fitting.loop_point(plan_fits(), band=2, code=4, vctrl=0.9)
    passives = dict(ip=40e-6, kvco_per_n=0.59 * FREF, r=9.1e3, c1=36e-12, c2=3.6e-12)
    plan = loop_figures(**passives)
    loaded = loop_figures(**dict(passives, c2=3.9e-12))
    sampled = sampled_loop_figures(**dict(passives, c2=3.9e-12), fref=FREF, ring_tau=1.25e-9, delay=1.05e-9)
    assert point["ip"] == pytest.approx(40e-6)
    assert point["continuous_bandwidth_hz"] == pytest.approx(loaded["bandwidth_hz"], rel=1e-6)
    assert point["continuous_phase_margin_deg"] == pytest.approx(loaded["phase_margin_deg"], abs=1e-9)
    assert plan["phase_margin_deg"] == pytest.approx(56.4, abs=0.3)
    assert point["bandwidth_hz"] == pytest.approx(sampled["bandwidth_hz"], rel=1e-9)
    assert point["phase_margin_deg"] == pytest.approx(sampled["phase_margin_deg"], abs=1e-9)
    # the sampling, the ring's pole, 1.05 ns of latency and 0.3 pF more on vctrl take 2 to 3.5 degrees at 1.56 MHz
    assert 2 < plan["phase_margin_deg"] - point["phase_margin_deg"] < 3.5
    # one code lower is 32 uA, a weaker loop
    lower = fitting.loop_point(plan_fits(), band=2, code=3, vctrl=0.9)
    assert lower["bandwidth_hz"] < point["bandwidth_hz"]


def test_vctrl_load_known_answer():
    r, c1, c2 = 9.1e3, 36e-12, 3.6e-12
    omega = 2 * math.pi * 20e6
    branch = c1 / (1 + (omega * r * c1)**2)
    assert fitting.vctrl_load(c2 + 0.3e-12 + branch, 20e6, r, c1, c2) == pytest.approx(0.3e-12, rel=1e-9)
    # the branch is 21 fF here, so leaving it out would read 0.321 pF
    assert branch == pytest.approx(21e-15, rel=0.05)


@pytest.mark.parametrize("capacitance, r", [(3.5e-12, 9.1e3), (8e-12, 9.1e3), (float("nan"), 9.1e3),
                                            (3.9e-12, -9.1e3), (3.9e-12, 0)])
def test_vctrl_load_garbled_or_implausible_fails(capacitance, r):
    with pytest.raises(BenchError):
        fitting.vctrl_load(capacitance, 20e6, r, 36e-12, 3.6e-12)


def test_loop_point_needs_the_band_fit():
    with pytest.raises(BenchError):
        fitting.loop_point(plan_fits(), band=3, code=4, vctrl=1.0)


@pytest.mark.parametrize("name", ["ring_tau", "divide3_latency", "counter_latency", "vctrl_load"])
def test_loop_point_needs_the_lags(name):
    fits = plan_fits()
    del fits[name]
    with pytest.raises(BenchError):
        fitting.loop_point(fits, band=2, code=4, vctrl=0.9)


@pytest.mark.parametrize("name, value", [("ring_tau", -1e-9), ("divide3_latency", float("nan")),
                                         ("counter_latency", "0.2n")])
def test_loop_point_garbled_lags_fail(name, value):
    fits = plan_fits()
    fits.put(name, value, "test")
    with pytest.raises((TypeError, ValueError)):
        fitting.loop_point(fits, band=2, code=4, vctrl=0.9)


def synthetic_run(codes, settle=0.4e-6):
    hops = ((15, 10e-6), (18, 20e-6))
    stop = 30e-6
    time = np.arange(0, stop + 1e-9, 1e-9)
    starts = [0.0, 10e-6, 20e-6]
    ratios = [12, 15, 18]
    vctrl = np.select([time < 10e-6, time < 20e-6], [0.7, 0.9], 1.0)
    frequency = np.zeros_like(time)
    for start, ratio in zip(starts, ratios):
        inside = time >= start
        frequency[inside] = ratio * FREF * (1 + 3000e-6 * np.exp(-(time[inside] - start) / settle))
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    changes = {
        "reg_rdata1": [(0.0, 0), (5e-6, 1), (10.01e-6, 0), (13e-6, 1), (20.01e-6, 0), (23e-6, 1)],
        "reg_rdata3": [(0.0, 0)],
        "m_sel0": [(0.0, 0), (10.05e-6, 1), (20.05e-6, 0)],
        "m_sel1": [(0.0, 0), (20.05e-6, 1)],
        "band0": [(0.0, 1)],
        "band1": [(0.0, 0), (10.05e-6, 1)],
        "band2": [(0.0, 0)],
    }
    for bit in range(3):
        changes[f"code{bit}"] = [(start + (0.05e-6 if start else 0), (code >> bit) & 1)
                                 for start, code in zip(starts, codes)]
    result = {"changes": changes, "time": time, "vctrl": vctrl, "phase": phase, "ref_first": 10e-9}
    return result, hops, stop


def synthetic_fits():
    fits = plan_fits()
    fits.put("tuning_corner_1", [math.log(700e6), 0.8, 0, 0], "test")
    fits.put("tuning_corner_2", [math.log(900e6), 0.5, 0, 0], "test")
    return fits


class Corner:
    corner = "tt"


@pytest.mark.parametrize("codes", [(2, 4, 6), (6, 4, 2)])
def test_summary_picks_least_and_greatest(codes):
    fits = synthetic_fits()
    result, hops, stop = synthetic_run(codes)
    lines = model.summarise(Corner(), fits, result, hops, stop)
    expected = [fitting.loop_point(fits, band, code, v) for band, code, v in zip((1, 2, 2), codes, (0.7, 0.9, 1.0))]
    bandwidths = [point["bandwidth_hz"] / 1e6 for point in expected]
    margins = [point["phase_margin_deg"] for point in expected]
    assert len(set(np.round(bandwidths, 6))) == 3
    assert lines["bandwidth_least_mhz"] == pytest.approx(min(bandwidths))
    assert lines["bandwidth_greatest_mhz"] == pytest.approx(max(bandwidths))
    assert lines["phase_margin_least_deg"] == pytest.approx(min(margins))
    assert [lines["n12_code"], lines["n15_code"], lines["n18_code"]] == list(codes)
    assert [lines["n12_band"], lines["n15_band"], lines["n18_band"]] == [1, 2, 2]
    assert lines["n15_lock_declared_us"] == pytest.approx(13)
    # 3000 ppm falling with 0.4 us reaches 100 ppm after 0.4 ln 30 = 1.36 us
    assert lines["hop_settle_us"] == pytest.approx(0.4 * math.log(30), abs=0.03)


def test_summary_fails_without_lock():
    result, hops, stop = synthetic_run((2, 4, 6))
    result["changes"]["reg_rdata1"] = [(0.0, 0), (5e-6, 1), (20.01e-6, 0)]
    with pytest.raises(BenchError):
        model.summarise(Corner(), synthetic_fits(), result, hops, stop)


def test_summary_fails_on_calibration_failed():
    result, hops, stop = synthetic_run((2, 4, 6))
    result["changes"]["reg_rdata3"] = [(0.0, 0), (15e-6, 1)]
    with pytest.raises(BenchError):
        model.summarise(Corner(), synthetic_fits(), result, hops, stop)


def test_lag_of_a_step_and_a_ramp():
    time = np.linspace(0, 20e-9, 2001)
    step = [(0.0, 0.5), (5e-9, 0.5), (5.001e-9, 1.0), (20e-9, 1.0)]
    lagged = fitting.lagged(time, step, 2e-9)
    assert np.interp(5e-9 + 2e-9, time, lagged) == pytest.approx(1.0 - 0.5 * math.exp(-1), abs=2e-4)
    assert np.interp(4e-9, time, lagged) == pytest.approx(0.5)
    # a ramp of 0.1 V/ns lags by 0.1 V/ns times tau once settled
    ramp = [(0.0, 0.5), (2e-9, 0.5), (20e-9, 2.3)]
    assert np.interp(18e-9, time, fitting.lagged(time, ramp, 1e-9)) == pytest.approx(2.1 - 0.1, abs=1e-6)


def sweep_edges(coefficients, tau, points, stop, step=0.1e-12, start_up_fast=1.0):
    """Rising edges of the model's oscillator under a vctrl PWL, integrated independently by small Euler steps,
    start_up_fast times faster at the start and settling with 3 ns."""
    time = np.arange(0, stop, step)
    vctrl = np.interp(time, *zip(*points))
    lag = np.empty_like(time)
    lag[0] = vctrl[0]
    decay = math.exp(-step / tau)
    for index in range(1, time.size):
        lag[index] = vctrl[index - 1] + (lag[index - 1] - vctrl[index - 1]) * decay
    settling = 1 + (start_up_fast - 1) * np.exp(-time / 3e-9)
    phase = np.cumsum(fitting.tuning_frequency(coefficients, lag) * settling) * step + 0.37
    cycles = np.arange(1, math.floor(phase[-1]) + 1)
    return np.interp(cycles, phase, time)


@pytest.fixture(scope="module")
def swept():
    coefficients = [math.log(1.0e9), 0.9, -1.1, 0.6]
    points, _ = fitting.sweep_schedule()
    return coefficients, points, sweep_edges(coefficients, 1.3e-9, points, points[-1][0])


def test_sweep_fit_recovers_tuning_and_lag(swept):
    coefficients, points, edges = swept
    fitted, tau, error, span = fitting.fit_sweep(edges, points)
    assert tau == pytest.approx(1.3e-9, rel=0.05)
    volts = np.linspace(0.6, 1.2, 7)
    assert fitting.tuning_frequency(fitted, volts) == pytest.approx(fitting.tuning_frequency(coefficients, volts), rel=2e-3)
    assert error < 2e-3
    assert span[0] < 0.6 and span[1] > 1.25


def test_sweep_fit_leaves_out_the_start_up(swept):
    coefficients, points, _ = swept
    edges = sweep_edges(coefficients, 1.3e-9, points, points[-1][0], start_up_fast=1.3)
    fitted, tau, error, _ = fitting.fit_sweep(edges, points)
    assert tau == pytest.approx(1.3e-9, rel=0.05)
    assert error < 2e-3
    assert fitting.tuning_frequency(fitted, 0.875) == pytest.approx(fitting.tuning_frequency(coefficients, 0.875), rel=2e-3)


def test_sweep_fit_sees_a_doubled_lag(swept):
    coefficients, points, _ = swept
    edges = sweep_edges(coefficients, 2.6e-9, points, points[-1][0])
    _, tau, _, _ = fitting.fit_sweep(edges, points)
    assert tau == pytest.approx(2.6e-9, rel=0.05)


@pytest.mark.parametrize("tau", [6e-9, 30e-9])
def test_sweep_fit_finds_long_lags_inside_the_grid(swept, tau):
    coefficients, points, _ = swept
    edges = sweep_edges(coefficients, tau, points, points[-1][0])
    _, fitted, _, _ = fitting.fit_sweep(edges, points)
    assert fitted == pytest.approx(tau, rel=0.02)


def test_sweep_fit_fails_with_the_lag_at_the_end_of_the_grid(swept):
    coefficients, points, edges = swept
    with pytest.raises(MeasurementError, match="search limit"):
        fitting.fit_sweep(edges, points, taus=np.logspace(-10, -9, 11))
    with pytest.raises(MeasurementError, match="search limit"):
        fitting.fit_sweep(edges, points, taus=np.logspace(-8.5, -7.5, 11))
    beyond = sweep_edges(coefficients, 80e-9, points, points[-1][0])
    with pytest.raises(MeasurementError, match="search limit"):
        fitting.fit_sweep(beyond, points)


def test_sweep_fit_needs_edges(swept):
    _, points, edges = swept
    with pytest.raises(MeasurementError):
        fitting.fit_sweep(edges[:12], points)


def test_sweep_schedules():
    points, top = fitting.sweep_schedule()
    times = [t for t, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert dict(points)[top] == fitting.SWEEP_HIGH
    assert points[-1][1] == fitting.SWEEP_LOW
    stretched, stretched_top = fitting.sweep_schedule(stretch=2.0)
    assert stretched_top - fitting.SWEEP_RISE == pytest.approx(2 * (top - fitting.SWEEP_RISE))
    assert stretched[-2][0] - fitting.SWEEP_RISE == pytest.approx(2 * (points[-2][0] - fitting.SWEEP_RISE))
    assert fitting.SWEEP_RISE > fitting.SWEEP_SETTLED >= 22e-9
    held, read_from = fitting.sweep_schedule(hold=0.9)
    assert held == [(0.0, 0.9), (fitting.SWEEP_HOLD, 0.9)]
    assert read_from == fitting.SWEEP_SETTLED and fitting.SWEEP_HOLD >= read_from + 20e-9


def test_tuning_sets_fall_back_to_the_nearest_fit():
    fits = fitting.Fits()
    for band in range(4):
        fits.put(f"tuning_-40_{band}", [20.0 + band, 1, 0, 0], "test")
    fits.put("tuning_125_2", [21.0, 1, 0, 0], "test")
    fits.put("tuning_27_2", [20.5, 1, 0, 0], "test")
    sets = model._tuning_sets(fits)
    assert sets[("hot", 0)] == [20.0, 1, 0, 0]
    assert sets[("room", 3)] == [23.0, 1, 0, 0]
    assert sets[("cold", 2)] == [22.0, 1, 0, 0]
    assert sets[("room", 2)] == [20.5, 1, 0, 0]
    assert sets[("hot", 2)] == [21.0, 1, 0, 0]
    with pytest.raises(BenchError):
        model._tuning_sets(fitting.Fits())


def test_controller_rejects_unordered_temperature_points():
    with pytest.raises(BenchError):
        model.controller(None, fitting.Fits(), temperature=[(0.0, -40), (0.0, 125)])
    with pytest.raises(BenchError):
        model.controller(None, fitting.Fits(), temperature=[(0.0, -40)])


def test_hold_latencies_known_answer():
    ring = np.arange(0, 40) * 1e-9 + 4.8e-9
    out3 = ring[1::3] + 0.47e-9
    fb = out3[7::7] + 0.2e-9
    assert fitting.ring_to_out3(ring, out3, release=3e-9) == pytest.approx(0.47e-9)
    assert fitting.counter_delay(out3, fb, release=3e-9) == pytest.approx(0.2e-9)
    with pytest.raises(MeasurementError):
        fitting.ring_to_out3(ring, out3[:4], release=3e-9)
    with pytest.raises(MeasurementError):
        fitting.counter_delay(out3, fb[:0], release=3e-9)


def test_fit_of_one_band_is_refused_elsewhere():
    fits = fitting.Fits()
    fits.put("tuning_corner_2", [20.8, 0.8, 0, 0], "test")
    fits.put("tuning_bands", (2,), "test")
    sets = model._tuning_sets(fits)
    assert sets[("room", 2)] == [20.8, 0.8, 0, 0]
    assert ("room", 1) not in sets
    with pytest.raises(BenchError):
        model.preset(None, fits, 1, 4, 21, 0.9, temperature=27)
    with pytest.raises(BenchError):
        model.controller(None, fits, temperature=27)


def test_step_record_ends_past_the_first_fb_edge():
    # band 2 at 700 MHz at 0.8 V and 770 MHz at 0.95 V: 7 cycles from the release to the step, 14 after it
    coefficients = [math.log(700e6) + 0.075 * math.log(1.1) / 0.15, math.log(1.1) / 0.15, 0, 0]
    table = fitting.tuning_frequency(coefficients, VOLTS)
    assert fitting.STEP_AT - fitting.HOLD_RELEASE == pytest.approx(10e-9)
    expected = fitting.STEP_AT + (21 - 10e-9 * 700e6) / 770e6 + fitting.STEP_FB_MARGIN
    assert fitting.step_record(table) == pytest.approx(expected, rel=1e-6)
    assert fitting.step_record(table * 2) < fitting.step_record(table)
    # a slow ring, or no band 2 table, keeps the full record
    assert fitting.step_record(table / 2) == fitting.STEP_RECORD
    assert fitting.step_record(None) == fitting.STEP_RECORD


def test_step_record_refuses_a_bad_table():
    coefficients = [math.log(700e6), 0.6, 0, 0]
    table = fitting.tuning_frequency(coefficients, VOLTS)
    with pytest.raises(MeasurementError):
        fitting.step_record(table[::-1])
    with pytest.raises(MeasurementError):
        fitting.step_record(table[:3])


def test_controller_build_fails_on_a_broken_wrapper(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "model").mkdir(parents=True)
    (root / "rtl").mkdir()
    (root / "model" / "chril_cosim.v").write_text("module chril_cosim(d_in, d_out);\n  input wire [15:0 d_in;\n")
    (root / "rtl" / "chril_control.sv").write_text((model.ROOT / "rtl" / "chril_control.sv").read_text())
    monkeypatch.setattr(model, "ROOT", root)

    class Folder:
        folder = tmp_path

    model.start_controller_build(Folder())
    with pytest.raises(BenchError):
        model.build_controller(Folder())
    (root / "rtl" / "chril_control.sv").unlink()
    with pytest.raises(BenchError):
        model.build_controller(Folder())


def model_line_fits():
    fits = fitting.Fits()
    volts = np.array(fitting.PUMP_POINTS)
    fits.put("pump", {code: (volts, (code + 1) * 6.5e-6 * np.ones(5), (code + 1) * 6.5e-6 * np.ones(5))
                      for code in range(8)}, "test")
    for name, value in (("ring_tau", 1.5e-9), ("divide3_latency", 1e-9), ("counter_latency", 0.27e-9),
                        ("pulse", 0.28e-9), ("window_low", 0.45), ("window_high", 1.3), ("vctrl_load", 0.3e-12)):
        fits.put(name, value, "test")
    for band in range(4):
        fits.put(f"tuning_corner_{band}", cubic_band(c0=math.log(400e6 * 1.3**band)), "test")
    return fits


def test_edge_steps_only_for_the_controller(tmp_path):
    class Folder:
        folder = tmp_path
        vdd = 1.8

    model.write_model_files(Folder(), model_line_fits(), 27)
    plain = (tmp_path / "ring_model.spice").read_text()
    assert "edge_after" not in plain and "sharpness" not in plain
    model.write_model_files(Folder(), model_line_fits(), 27, edge_step=80e-12)
    lines = (tmp_path / "ring_model.spice").read_text().splitlines()
    assert "+ edge_step=8.0000e-11" in lines
    assert f"+ edge_after={model.EDGE_AFTER:.4g}" in lines
    assert f"+ sharpness={model.EDGE_SHARPNESS}" in lines
