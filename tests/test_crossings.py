import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings_run", ROOT / "crossings" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

BIAS_MET = """crossings command: signoff sim crossings/chril_crossings.toml bias --corner ss_cold
bias ss_cold: current_least_ua=7.0341, vref_v=1.1969, minutes=0.43
row bias_startup, met on the schematic: 7.03411 uA (at least 5) at ss_cold
Not a sign-off. Schematic of chril_bias
crossings exit: 0
crossings minutes: 0.45
"""

WINDOW_MISSED = """crossings command: signoff sim crossings/chril_crossings.toml window --corner ff_hot
window ff_hot: trip_low_v=0.465, trip_high_v=1.352
row window_low, met on the schematic: 0.465 V (at least 0.41, at most 0.5) at ff_hot
row window_high, missed on the schematic: 1.352 V (at least 1.25, at most 1.34) at ff_hot
crossings exit: 0
crossings minutes: 0.3
"""

COUNTER = """crossings command: cd build/crossings/counter_ss_cold && ngspice -b counter_ss_cold.sp
counter.ratio_m4_350mhz = {m4}
counter.ratio_m5_350mhz = 5
counter.ratio_m6_350mhz = 6
counter.ratio_m7_350mhz = 7
crossings exit: 0
crossings minutes: 0.6
"""

BUFFER = """crossings command: cd build/crossings/buffer_tt_passives_low && ngspice -b buffer_tt_passives_low.sp
buffer.duty_pct = {duty}
buffer.shortest_high_ps = 593.5
buffer.disabled_peak_v = 3.8E-06
buffer.pulses = 34
buffer.power_mw = 2.43
Error: measure  width  trig(TRIG) : out of interval
 meas tran width trig v(out) val=1.8e-01 rise=35 targ v(out) val=1.8e-01 fall=35 failed!
crossings exit: 0
crossings minutes: 0.04
"""


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "OUT", tmp_path)
    return tmp_path


@pytest.fixture
def rows():
    return run.spec_rows(run.CONFIG)


def lines_of(out, rows, bench, corner, text):
    (out / f"{bench}_{corner}.log").write_text(text)
    return run.summarize(bench, corner, rows)


def test_met_row_is_read_with_its_value_and_run(out, rows):
    [line] = lines_of(out, rows, "bias", "ss_cold", BIAS_MET)
    assert line["status"] == "met"
    assert line["figure"] == "bias_startup"
    assert line["value"] == "7.03411 uA"
    assert line["limit"] == "at least 5 (specification)"
    assert line["minutes"] == "0.45"
    assert line["command"].startswith("signoff sim crossings/chril_crossings.toml bias")


DIVIDER_WITH_AT_RUNS = """crossings command: signoff sim crossings/chril_crossings.toml divider --corner ss_cold
divider ss_cold: b0_v0p4_ring_mhz=215.9, lock_margin_least_pct=10, run_minutes=9.1
divider ss_cold temp=-40.0 vdd=1.89: b0_v0p4_ring_mhz=228.7, lock_margin_least_pct=7.5, run_minutes=9.3
row divider_lock, met on the schematic: 10 % (at least 5) at ss_cold
row divider_lock, met on the schematic: 7.5 % (at least 5) at ss_cold temp=-40.0 vdd=1.89
row divider_lock_ss_cold, met on the schematic: 7.5 % (at least 5) at ss_cold temp=-40.0 vdd=1.89
Not a sign-off. Schematic of chril_bias
crossings exit: 0
crossings minutes: 9.5
"""


def test_runs_at_their_own_temperature_and_supply_are_left_out(out, rows):
    [line] = lines_of(out, rows, "divider", "ss_cold", DIVIDER_WITH_AT_RUNS)
    assert line["figure"] == "divider_lock"
    assert line["status"] == "met"
    assert line["value"] == "10 %"


def test_missed_row_is_flagged(out, rows):
    lines = {line["figure"]: line for line in lines_of(out, rows, "window", "ff_hot", WINDOW_MISSED)}
    assert lines["window_low"]["status"] == "met"
    assert lines["window_high"]["status"] == "missed"


def test_missed_row_with_exit_one_is_judged_by_row(out, rows):
    text = WINDOW_MISSED.replace("crossings exit: 0", "crossings exit: 1")
    lines = {line["figure"]: line for line in lines_of(out, rows, "window", "ff_hot", text)}
    assert lines["window_low"]["status"] == "met"
    assert lines["window_high"]["status"] == "missed"


def test_missed_row_fails_the_run(out):
    (out / "window_ff_hot.log").write_text(WINDOW_MISSED)
    assert run.main(["--summary", "--bench", "window", "--corner", "ff_hot"]) == 1
    (out / "window_ff_hot.log").write_text(WINDOW_MISSED.replace("missed", "met"))
    assert run.main(["--summary", "--bench", "window", "--corner", "ff_hot"]) == 0


@pytest.mark.parametrize("value, low, high, status", [
    (5, 4, 4, "missed"), (8, 4, 4, "missed"), (4, 4, 4, "met"),
    (44.9, 45, 55, "missed"), (55.1, 45, 55, "missed"), (50.2, 45, 55, "met"),
    (451, None, 450, "missed"), (-451, None, 450, "met"), (470, 476.19, None, "missed"),
    (1.0, None, None, "printed")])
def test_judge(value, low, high, status):
    assert run.judge(value, low, high) == status


@pytest.mark.parametrize("m4, status", [("4", "met"), ("8", "missed"), ("5", "missed")])
def test_counter_ratio_against_its_target(out, rows, m4, status):
    lines = {line["figure"]: line for line in lines_of(out, rows, "counter", "ss_cold", COUNTER.format(m4=m4))}
    assert lines["ratio at 350 MHz"]["status"] == status
    assert lines["ratio at 350 MHz"]["value"] == f"{m4}, 5, 6, 7"
    # figures that the log lacks fail their target, never pass it
    assert lines["ratio at 600 MHz"]["status"] == "failed"


@pytest.mark.parametrize("duty, status", [("50.22", "met"), ("56.1", "missed"), ("43.0", "missed")])
def test_buffer_duty_and_its_closing_measure(out, rows, duty, status):
    lines = {line["figure"]: line for line in
             lines_of(out, rows, "buffer", "tt_passives_low", BUFFER.format(duty=duty))}
    assert lines["duty, %"]["status"] == status
    assert lines["shortest high pulse at 10% of vdd, ps"]["status"] == "met"
    assert lines["pulses passed"]["status"] == "printed"


def test_failed_measure_fails_other_decks(out, rows):
    text = COUNTER.format(m4=4).replace("crossings exit", "Error: measure  fb3  out of interval\ncrossings exit")
    [line] = lines_of(out, rows, "counter", "ss_cold", text)
    assert line["status"].startswith("failed")


@pytest.mark.parametrize("text", [
    None,
    "",
    BIAS_MET.split("crossings exit")[0],
    BIAS_MET.replace("crossings exit: 0", "crossings exit: 1"),
    BIAS_MET.replace("crossings exit: 0", "crossings exit: 1").replace("bias ss_cold: current", "current"),
    BIAS_MET.replace("current_least_ua=7.0341", "current_least_ua=7.03.41"),
    BIAS_MET.replace("current_least_ua=7.0341", "current_least_ua=nan"),
    BIAS_MET.replace("(at least 5) at ss_cold", "at least 5 at ss_cold"),
], ids=["missing", "empty", "truncated", "exit", "exit, no figure", "garbled figure", "nan", "garbled row"])
def test_unreadable_log_fails(out, rows, text):
    if text is not None:
        (out / "bias_ss_cold.log").write_text(text)
    lines = run.summarize("bias", "ss_cold", rows)
    assert lines and any(line["status"].startswith("failed") for line in lines)


def test_abridged_figure_list_is_read(out, rows):
    text = BIAS_MET.replace("minutes=0.43", "minutes=0.43 and 8 more")
    [line] = lines_of(out, rows, "bias", "ss_cold", text)
    assert line["status"] == "met"


def test_unmeasured_rows_of_a_failed_bench_fail(out, rows):
    text = """crossings command: signoff sim crossings/chril_crossings.toml tempends --corner ff_hot
tempends ff_hot: the command of bench tempends exited with 1: bench tempends failed: tuning is not monotonic
row temperature_ends_low, not measured: 1 of 1 runs gave no value: at ff_hot
row temperature_ends_high, not measured: 1 of 1 runs gave no value: at ff_hot
crossings exit: {exit}
crossings minutes: 11.1
"""
    [line] = lines_of(out, rows, "tempends", "ff_hot", text.format(exit=1))
    assert line["status"].startswith("failed")
    assert "tuning is not monotonic" in line["status"]
    printed = text.format(exit=0).replace("row temperature_ends_low", "tempends ff_hot: band_n12=0\nrow temperature_ends_low")
    lines = lines_of(out, rows, "tempends", "ff_hot", printed)
    assert [line["status"].split(",")[0] for line in lines] == ["failed", "failed"]


def test_run_with_no_figure_fails(out, rows):
    text = "crossings command: signoff sim\ncrossings exit: 0\ncrossings minutes: 0.1\n"
    [line] = lines_of(out, rows, "bias", "ss_cold", text)
    assert line["status"] == "failed, no figure printed"


def test_row_not_printed_fails(out, rows):
    lines = {line["figure"]: line for line in
             lines_of(out, rows, "window", "ff_hot", WINDOW_MISSED.replace("row window_low", "note window_low"))}
    assert lines["window_low"]["status"] == "failed"


def test_row_judged_at_another_corner_fails(out, rows):
    [line] = lines_of(out, rows, "bias", "ss_cold", BIAS_MET.replace("at ss_cold", "at tt"))
    assert line["status"].startswith("failed")


def test_stretch_and_typical_rows_are_marked(rows):
    lines = {line["figure"]: line for line in run.row_lines({}, rows, "loop", "ff_hot")}
    assert lines["static_phase_error"]["limit"].endswith("stretch)")
    assert lines["power"]["limit"].endswith("tt only)")
    assert lines["lock_corners"]["limit"] == "(specification)"


def test_expected_rows_leave_out_mismatch():
    rows = run.spec_rows(run.CONFIG)
    assert run.expected_rows(rows, "divider") == ["divider_lock"]
    assert run.expected_rows(rows, "ring") == ["band_overlap", "range_high", "range_low",
                                               "ring_temperature_drift"]


def test_deck_copy_takes_the_crossing_header(tmp_path, monkeypatch):
    monkeypatch.setattr(run.kit, "header", lambda corner: f"* {corner} header\n")
    deck = run.deck_copy("counter_tt.sp", "ff_hot", tmp_path)
    text = deck.read_text()
    assert deck.name == "counter_ff_hot.sp"
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {ROOT / 'ip'}/chril_counter.spice" in text
    assert "../" not in text
    assert (tmp_path / "header.spice").read_text() == "* ff_hot header\n"


def test_deck_without_a_tt_header_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setattr(run.kit, "header", lambda corner: "")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "plain.sp").write_text("plain deck\n.include ../ip/chril_counter.spice\n.end\n")
    with pytest.raises(run.CrossingError):
        run.deck_copy("plain.sp", "ss_cold", tmp_path)


@pytest.mark.parametrize("names, netlist", [
    (["chril_bias.schematic.spice", "chril_divide3.schematic.spice"], "schematic"),
    (["chril_bias.schematic.spice", "chril_divide3.spice"], "extracted layout"),
    (["chril_bias.schematic.spice"], "none")])
def test_divider_netlist_from_signoff_names(tmp_path, names, netlist):
    (tmp_path / "netlists").mkdir()
    for name in names:
        (tmp_path / "netlists" / name).write_text("* netlist\n")
    assert run.divider_netlist(tmp_path).startswith(netlist)


def test_failure_reason_from_the_bench_log(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    log = tmp_path / "build" / "model" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("fit band 0 tuning [296.3, 393.4] MHz\nbench model failed: N = 21 not locked at 105.0 us\n")
    message = "the command of bench model exited with 1: fit band 0 tuning; see build/model/command.log"
    assert run.bench_failure(message) == "bench model failed: N = 21 not locked at 105.0 us"
    assert run.bench_failure(message.replace("build/model", "build/missing")) == message.replace(
        "build/model", "build/missing")


def test_missing_drawn_ring_bench_fails_its_line(out, rows, monkeypatch):
    monkeypatch.setattr(run.importlib.util, "find_spec", lambda name: None)
    [line] = run.summarize("ring_drawn", "ss_cold", rows)
    assert line["status"].startswith("failed, bench ring_drawn is missing")


def test_bench_not_listed_by_the_bench_command_fails(out, rows, monkeypatch):
    monkeypatch.setattr(run.benches, "BENCHES", ("ring",))
    assert "does not list it" in run.missing_bench("tables")
    assert run.missing_bench("counter") is None


def test_drawn_ring_row_comes_from_its_config(rows):
    all_rows = rows | run.spec_rows(run.RING_CONFIG)
    assert run.expected_rows(all_rows, "ring_drawn") == ["ring_span_drawn"]
    assert run.signoff_command("ring_drawn", "ff_hot", run.OUT / "x")[2] == run.RING_CONFIG
    assert run.signoff_command("tables", "ff_hot", run.OUT / "x")[2] == run.CONFIG


RING_DRAWN_MET = """crossings command: signoff sim crossings/chril_ring_crossings.toml ring_drawn --corner ss_cold
ring_drawn ss_cold: span_margin_least_pct=7.5
row ring_span_drawn, met: 7.5 % (at least 5) at ss_cold
crossings exit: 0
crossings minutes: 2.0
"""


@pytest.mark.parametrize("name, ring", [("chril_ring.schematic.spice", "schematic"),
                                        ("chril_ring.spice", "extracted")])
def test_drawn_ring_bench_on_the_schematic_fails(out, rows, monkeypatch, name, ring):
    monkeypatch.setattr(run, "missing_bench", lambda bench: None)
    (out / "ring_drawn_ss_cold" / "netlists").mkdir(parents=True)
    (out / "ring_drawn_ss_cold" / "netlists" / name).write_text("* netlist\n")
    lines = lines_of(out, rows | run.spec_rows(run.RING_CONFIG), "ring_drawn", "ss_cold", RING_DRAWN_MET)
    assert lines[0]["status"] == "met"
    assert lines[0]["ring"].startswith(ring)
    failed = [line for line in lines if line["status"].startswith("failed")]
    assert bool(failed) == (ring == "schematic")


def test_window_trips_are_the_innermost_the_specification_allows(rows):
    assert run.window_trips(rows) == (0.5, 1.25)
    with pytest.raises(run.CrossingError):
        run.window_trips({"window_low": {"max": 0.5}})


def doubling_table(path, scale=1.0):
    points = (0.4, 0.6, 0.8, 1.1, 1.35)
    text = ["vctrl,band0,band1,band2,band3"]
    for v in points:
        text.append(f"{v}," + ",".join(f"{scale * 400 * 1.3 ** b * 2 ** ((v - 0.6) / 0.5):.4f}" for b in range(4)))
    path.write_text("\n".join(text) + "\n")
    return path


def test_slowed_table_divides_every_frequency(tmp_path):
    source = doubling_table(tmp_path / "ring_ss.csv")
    points, frequencies = run.slowed_table(source, 1.06)
    assert frequencies[0][1] == pytest.approx(400e6 / 1.06, rel=1e-6)
    assert frequencies[3][-1] == pytest.approx(400e6 * 1.3 ** 3 * 2 ** 1.5 / 1.06, rel=1e-6)
    with pytest.raises(run.CrossingError):
        run.slowed_table(source, 1 / 1.06)


def test_calibration_on_a_good_table_is_met(tmp_path):
    points, frequencies = run.slowed_table(doubling_table(tmp_path / "ring.csv"), 1.0)
    lines = run.calibration_lines("ss_cold", "ring.csv", points, frequencies, (0.5, 1.25))
    assert [line["ratio"] for line in lines] == ["N = 12", "N = 15", "N = 18", "N = 21", "all"]
    assert lines[0]["band"] == 0 and lines[0]["estimate"] == "0.850"
    assert lines[-1]["status"] == "met"
    assert lines[-1]["flags"] == ("calibration_failed no, a code for every ratio yes,"
                                  " every estimate inside 0.5 to 1.25 V yes")


@pytest.mark.parametrize("trips", [(0.86, 1.25), (0.5, 0.85)])
def test_one_estimate_outside_the_trips_at_either_end_is_missed(tmp_path, trips):
    # N = 12 estimates 0.850 V and N = 15 0.942 V, so either trip shuts out one of them
    points, frequencies = run.slowed_table(doubling_table(tmp_path / "ring.csv"), 1.0)
    lines = run.calibration_lines("tt", "ring.csv", points, frequencies, trips)
    outside = [line["ratio"] for line in lines if line["flags"] == "estimate outside the trips"]
    assert len(outside) >= 1
    assert lines[-1]["status"] == "missed"
    assert "every estimate inside" in lines[-1]["flags"] and lines[-1]["flags"].endswith("no")


def test_calibration_failed_on_a_slow_table_is_missed(tmp_path):
    points, frequencies = run.slowed_table(doubling_table(tmp_path / "ring.csv", 0.45), 1.0)
    lines = run.calibration_lines("ss_cold", "ring.csv", points, frequencies, (0.5, 1.25))
    assert lines[3]["flags"] == "calibration_failed" and lines[3]["code"] == "none"
    assert lines[-1]["flags"].startswith("calibration_failed yes, a code for every ratio no")
    assert lines[-1]["status"] == "missed"


def test_missing_crossing_table_fails(out, rows, tmp_path):
    slowed = ("ss_slowed", doubling_table(tmp_path / "ring_ss.csv"), 1.06)
    lines = run.calibrations(["ff_hot"], rows, slowed)
    assert lines[0]["table"] == "ff_hot" and lines[0]["status"] == "failed"
    assert lines[-1]["table"] == "ss_slowed" and lines[-1]["status"] in ("met", "missed")
