import math
from pathlib import Path

import numpy as np
import pytest

from chril import noise
from chril.common import ROOT, BenchError
from model.linear import open_loop, sampled_loop_figures, sampled_open_loop

CASES = Path(__file__).parent / "cases"
F0 = 1050e6
PERIOD = 952e-12
Q_MAX = 20e-15


def sigma(integral, f0=F0):
    return math.sqrt(2 * integral) / (2 * math.pi * f0)


# integration

def test_white_frequency_noise_integral():
    # L = A / f^2 integrates to A (1/f1 - 1/f2)
    grid = np.logspace(3, 8, 200)
    level = 1e3
    expected = sigma(level * (1 / 10e3 - 1 / 25e6))
    assert noise.integrated_jitter(grid, level / grid ** 2, F0) == pytest.approx(expected, rel=1e-3)
    assert noise.integrated_jitter(grid, 4 * level / grid ** 2, F0) == pytest.approx(2 * expected, rel=1e-3)


def test_flat_phase_noise_integral():
    grid = np.logspace(3, 8, 50)
    expected = sigma(1e-12 * (25e6 - 10e3))
    assert noise.integrated_jitter(grid, np.full(grid.size, 1e-12), F0) == pytest.approx(expected, rel=1e-3)


def test_flicker_corner_of_a_current_source():
    # S = Sw (1 + fc/f) at h gives L = h^2 S / (8 pi^2 f^2), whose integral is known
    grid = np.logspace(3, 8, 400)
    white, corner, h = 1e-24, 1e6, 2e13
    spectrum = noise.phase_noise_from_rate(h ** 2 * white * (1 + corner / grid), grid)
    f1, f2 = 10e3, 25e6
    integral = h ** 2 * white / (8 * math.pi ** 2) * ((1 / f1 - 1 / f2) + corner / 2 * (1 / f1 ** 2 - 1 / f2 ** 2))
    assert noise.integrated_jitter(grid, spectrum, F0) == pytest.approx(sigma(integral), rel=2e-3)


def test_flicker_takes_the_dc_part_and_white_the_rms():
    points = (np.arange(16) + 0.5) / 16
    h = 1e13 * (0.2 + np.cos(2 * math.pi * points))
    frequency = np.array([1e3, 1e6])
    white_density = np.tile([1e-24, 1e-24], (16, 1))
    flicker_density = np.tile([4e-22, 4e-25], (16, 1))
    whole = {"device": white_density + flicker_density}
    flicker = {"device": flicker_density}
    white, slow = noise.stage_spectrum(h, whole, flicker)
    assert white == pytest.approx(1e26 * (0.04 + 0.5) * white_density[0], rel=1e-9)
    assert slow == pytest.approx(1e26 * 0.04 * flicker_density[0], rel=1e-9)
    # an ISF of the other sign upconverts the same flicker
    _, slow_negative = noise.stage_spectrum(-h, whole, flicker)
    assert slow_negative == pytest.approx(slow, rel=1e-12)


def test_band_outside_the_spectrum_fails():
    grid = np.logspace(5, 8, 20)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(grid, 1 / grid ** 2, F0)


def test_budget_adds_in_squares():
    grid = np.logspace(3, 8, 200)
    shares, total = noise.budget(grid, {"a": 1e3 / grid ** 2, "b": 3e3 / grid ** 2}, F0)
    assert total == pytest.approx(math.hypot(shares["a"], shares["b"]), rel=1e-6)
    assert shares["b"] == pytest.approx(math.sqrt(3) * shares["a"], rel=1e-6)


def test_resistor_reaches_vctrl_through_the_capacitive_divider():
    low = noise.resistor_transfer([1.0], 9e3, 36e-12, 3.6e-12)[0]
    assert abs(low) == pytest.approx(36 / 39.6, rel=1e-6)
    high = noise.resistor_transfer([1e9], 9e3, 36e-12, 3.6e-12)[0]
    assert abs(high) < 0.01


# impulse sensitivity

def kick_case():
    data = np.loadtxt(CASES / "noise_kicks.txt", skiprows=1)
    stage = np.loadtxt(CASES / "noise_stage1.txt")
    times = noise.kick_times(30e-9, PERIOD, kicks=24, spacing=9)
    return data[:, 0], data[:, 1], stage, times


def test_isf_from_a_synthetic_kick_record():
    reference, kicked, stage, times = kick_case()
    width = 2 * 4.76e-12
    shifts = noise.edge_shifts(reference[reference > 15e-9], kicked[kicked > 15e-9], times, PERIOD, settle=3)
    assert shifts[0] == 0
    h = noise.isf(shifts, 1e-15, PERIOD)
    phases = noise.kick_phases(times, width, stage, PERIOD)
    expected = np.array([0.1 + 0.5 * math.sin(2 * math.pi * p) for p in phases]) / Q_MAX
    assert h == pytest.approx(expected, rel=1e-6, abs=1e-6 * 0.5 / Q_MAX)
    gamma = h * Q_MAX
    assert np.mean(gamma) == pytest.approx(0.1, abs=0.01)
    assert math.sqrt(np.mean((gamma - np.mean(gamma)) ** 2)) == pytest.approx(0.5 / math.sqrt(2), rel=0.03)


def test_kicks_walk_once_round_the_cycle():
    _, _, stage, times = kick_case()
    phases = noise.kick_phases(times, 2 * 4.76e-12, stage, PERIOD)
    assert np.ptp(np.diff(phases)[np.diff(phases) > 0]) < 1e-6
    assert np.diff(phases)[0] == pytest.approx(1 / 24, rel=1e-6)


def test_swapped_records_give_the_opposite_sign():
    reference, kicked, _, times = kick_case()
    forward = noise.isf(noise.edge_shifts(reference[reference > 15e-9], kicked[kicked > 15e-9], times, PERIOD, 3),
                        1e-15, PERIOD)
    backward = noise.isf(noise.edge_shifts(kicked[kicked > 15e-9], reference[reference > 15e-9], times, PERIOD, 3),
                         1e-15, PERIOD)
    assert backward == pytest.approx(-forward, rel=1e-3, abs=1e-3 * np.max(np.abs(forward)))


def test_lost_edge_fails():
    reference, kicked, _, times = kick_case()
    with pytest.raises(noise.NoiseError):
        noise.edge_shifts(reference[reference > 15e-9], np.delete(kicked[kicked > 15e-9], 100), times, PERIOD, 3)


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.9, 0.5])
    values = np.array([1.0, 3.0, 0.0])
    assert noise.periodic_interpolate(phases, values, [0.0])[0] == pytest.approx(2.0)
    assert noise.periodic_interpolate(phases, values, [1.3])[0] == pytest.approx(0.5)


# noise output files

def test_known_noise_output():
    frequency, total, whole, flicker = noise.noise_spectra(noise.read_raw(CASES / "noise_known_raw.txt"))
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6]
    assert set(whole) == {"xring.xmi1p", "xring.xrvi"}
    assert flicker["xring.xmi1p"][0] == pytest.approx(1e-20)
    assert whole["xring.xmi1p"][3] == pytest.approx(1e-22 + 1e-24)
    assert flicker["xring.xrvi"][0] == 0
    assert total[3] == pytest.approx(1e-22 + 1e-24 + 4e-24)


@pytest.mark.parametrize("name", ["noise_truncated_raw.txt", "noise_garbled_raw.txt", "noise_nan_raw.txt", "no_such_raw.txt"])
def test_broken_noise_output_fails(name):
    with pytest.raises(BenchError):
        noise.noise_spectra(noise.read_raw(CASES / name))


def test_generator_names():
    assert noise.generator("onoise.m.xring.xmvi.msky130_fd_pr__nfet_01v8_lvt.1overf") == ("xring.xmvi", True)
    assert noise.generator("onoise.m.xring.xmvi.msky130_fd_pr__nfet_01v8_lvt.id") == ("xring.xmvi", False)
    assert noise.generator("onoise_r.xring.xrctat.rbody_thermal") == ("xring.xrctat", False)
    assert noise.generator("onoise.m.xring.xmvi.msky130_fd_pr__nfet_01v8_lvt") is None


def test_ring_groups_by_nets_on_the_schematic():
    groups = noise.ring_groups([ROOT / "ip" / "chril_ring.spice"])
    named = {"vtoi": {"xmvi", "xrvi", "xmvid", "xmvic", "xmvien"},
             "ctat": {"xmctatfeed", "xmctathigh", "xmctatlow", "xmctat", "xrctat"},
             "copies": {"xms1p", "xms1n", "xms2p", "xms2n", "xms3p", "xms3n"}}
    for group, names in named.items():
        assert {name[len("xring."):] for name, found in groups.items() if found == group} == names
    reference = {name for name, found in groups.items() if found == "reference"}
    assert len(reference) == 48 and all(name.startswith("xring.xmref") for name in reference)
    assert groups["xring.xmoff"] == "bias" and groups["xring.xmi1n"] == "bias" and groups["xring.xmstopn"] == "bias"
    assert noise.group_of("xring.xmvi", groups) == "vtoi"
    assert noise.group_of("xring.xrvi", groups) == "vtoi"
    assert noise.group_of("xbias.xmn1a", groups) == "bias"
    assert noise.group_of("xdivide3.x1", groups) == "other"


EXTRACTED = CASES / "ring_chains_extracted.spice"


def test_ring_groups_of_an_extraction_by_channel_chains():
    groups = noise.ring_groups([EXTRACTED])
    found = {}
    for name, group in groups.items():
        found.setdefault(group, set()).add(name[len("xring."):])
    # chains with inner nets named by the extractor and ends listed either way round
    assert found["reference"] == {"x0", "x1", "x2", "x3", "x4", "x5", "x6"}
    # split fingers of one stage's copy, and the next stage's copies
    assert found["copies"] == {"x7", "x8", "x9", "x12", "x13"}
    assert found["vtoi"] == {"x16", "x17"}
    assert found["ctat"] == {"x24"}
    # inverters, the filter's resistors, a dummy on bias_n and the wiring
    assert {"x10", "x11", "x18", "x19", "x21", "x22", "x23", "cw0", "cw1"} <= found["bias"]


def test_generators_inside_a_kit_subcircuit_take_their_ring_device():
    groups = noise.ring_groups([EXTRACTED])
    assert noise.generator("onoise_r.xring.x16.x0.rbody_thermal") == ("xring.x16.x0", False)
    assert noise.group_of("xring.x16.x0", groups) == "vtoi"
    assert noise.group_of("xring.x18.x0", groups) == "bias"
    assert noise.group_of("xring.x0", groups) == "reference"
    for stranger in ("xring.xmrefn_a1", "xring.x99.x0", "xring.x1x"):
        with pytest.raises(BenchError):
            noise.group_of(stranger, groups)


def test_bias_groups_of_an_extraction():
    groups = noise.ring_groups([EXTRACTED])
    frequency, whole, flicker = noise.bias_groups(noise.read_raw(CASES / "noise_extracted_raw.txt"), groups)
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6]
    # densities in 1e-18 V^2/Hz, referred by (1/3)^2
    expected = {"reference": (14, 13), "copies": (4, 4), "vtoi": (5, 0), "ctat": (0, 0), "bias": (18, 16),
                "other": (0.25, 0)}
    for name, (total, slow) in expected.items():
        assert whole[name] == pytest.approx(np.full(4, total * 1e-18 / 9), rel=1e-9, abs=1e-30)
        assert flicker[name] == pytest.approx(np.full(4, slow * 1e-18 / 9), rel=1e-9, abs=1e-30)


def test_stage_groups_split_the_copies_out():
    groups = noise.ring_groups([EXTRACTED])
    _, _, whole, flicker = noise.noise_spectra(noise.read_raw(CASES / "noise_extracted_raw.txt"))
    split = noise.stage_groups(whole, flicker, groups)
    assert set(split["copies"][0]) == {"xring.x7"}
    assert split["copies"][1]["xring.x7"] == pytest.approx(np.full(4, 4e-18))
    assert "xring.x16.x0" in split["stages"][0] and "xring.x0" in split["stages"][0]
    without = {name: value for name, value in whole.items() if name != "xring.x7"}
    with pytest.raises(BenchError):
        noise.stage_groups(without, flicker, groups)


@pytest.mark.parametrize("name", ["ring_chains_unlabelled.spice", "ring_chains_garbled.spice",
                                  "ring_chains_truncated.spice", "no_such_ring.spice"])
def test_broken_ring_netlist_fails(name):
    with pytest.raises(BenchError):
        noise.ring_groups([CASES / name])


def test_ring_groups_need_the_ring(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt chril_bias vdd vss\nR1 vdd vss 1k\n.ends chril_bias\n")
    with pytest.raises(BenchError):
        noise.ring_groups([tmp_path / "other.spice"])


def test_job_count(monkeypatch):
    monkeypatch.delenv("CHRIL_NOISE_JOBS", raising=False)
    assert noise.jobs() == 2
    monkeypatch.setenv("CHRIL_NOISE_JOBS", "1")
    assert noise.jobs() == 1
    monkeypatch.setenv("CHRIL_NOISE_JOBS", "one")
    with pytest.raises(BenchError):
        noise.jobs()


def test_loop_gain_is_the_sampled_loop_below_half_the_reference():
    loop = dict(ip=40e-6, kvco=21 * 0.59 * 50e6, r=9.1e3, c1=36e-12, c2=3.6e-12, ring_tau=1.25e-9, delay=1.05e-9)
    grid = np.array([1e5, 1.5e6, 10e6, 24e6, 30e6, 80e6])
    gain = noise.loop_gain(grid, **loop)
    below = grid < 25e6
    sampled = sampled_open_loop(grid[below], 40e-6, 0.59 * 50e6, 9.1e3, 36e-12, 3.6e-12, 50e6, 1.25e-9, 1.05e-9)
    assert np.allclose(gain[below], sampled, rtol=1e-12)
    s = 2j * np.pi * grid[~below]
    continuous = open_loop(grid[~below], 40e-6, 0.59 * 50e6, 9.1e3, 36e-12, 3.6e-12) / (1 + s * 1.25e-9) * np.exp(-s * 1.05e-9)
    assert np.allclose(gain[~below], continuous, rtol=1e-12)
    # the margin read from this gain is the model bench's
    figures = sampled_loop_figures(ip=40e-6, kvco_per_n=0.59 * 50e6, r=9.1e3, c1=36e-12, c2=3.6e-12, fref=50e6,
                                   ring_tau=1.25e-9, delay=1.05e-9)
    at_crossover = noise.loop_gain(np.array([figures["crossover_hz"]]), **loop)[0]
    assert abs(at_crossover) == pytest.approx(1, rel=1e-6)
    assert 180 + np.degrees(np.angle(at_crossover)) == pytest.approx(figures["phase_margin_deg"], abs=1e-6)
    # a ratio twice as large halves the gain
    assert np.allclose(noise.loop_gain(grid, **loop, ratio=42), gain / 2, rtol=1e-12)
