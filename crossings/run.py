#!/usr/bin/env python3
import argparse
import importlib.util
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from chril import bench as benches, calibration, kit, tables  # noqa: E402
from chril.common import FIGURE, BenchError  # noqa: E402

OUT = ROOT / "build" / "crossings"
CONFIG = "crossings/chril_crossings.toml"
DIVIDE3_CONFIG = "crossings/chril_divide3_crossings.toml"
RING_CONFIG = "crossings/chril_ring_crossings.toml"
CONFIGS = {"divide3": DIVIDE3_CONFIG, "ring_drawn": RING_CONFIG}
DRAWN_DIVIDER = ROOT / "build" / "gds" / "chril_divide3.gds"
CROSSINGS = ("ss_cold", "ff_hot", "tt_passives_high", "tt_passives_low")
JOBS = 3

# the ss table slowed by 6%, every frequency divided by 1.06
SLOWED = ("ss_slowed", tables.TABLES / "ring_ss.csv", 1.06)

# run order: short block benches, then the model and loop, the divide-by-3 last
PLAN = (("bias", "bias"), ("window comparator", "window"), ("filter", "filter"),
        ("counter", "counter"), ("buffer", "buffer"), ("detector and pump", "pump"),
        ("ring", "ring"), ("ring", "tempends"), ("drawn ring", "ring_drawn"), ("tuning table", "tables"),
        ("model", "model"), ("loop", "loop"), ("divide-by-3", "divider"))
DECKS = {"filter": "filter.sp", "counter": "counter_tt.sp", "buffer": "buffer_tt.sp"}
BLOCKS = dict((bench, block) for block, bench in PLAN) | {"divide3": "divide-by-3"}

# design targets, where no specification row names the block
RATIOS = (4, 5, 6, 7)
HALF_PERIOD_PS = 1e12 / 1050e6 / 2
TARGETS = {
    "filter": [
        ("standby switch, ohm", [("filter.switch_ohm", None, 450)]),
        ("forcing resistance, low point, ohm", [("filter.force_lo_ohm", None, 3000)]),
        ("forcing resistance, high point, ohm", [("filter.force_hi_ohm", None, 3000)]),
        ("C1 droop over 100 us at 125 C, mV", [("filter.droop_mv", None, 5)]),
        ("forced points, V", [("filter.force_lo_v", None, None), ("filter.force_hi_v", None, None)]),
    ],
    "counter": [
        ("ratio at 350 MHz", [(f"counter.ratio_m{m}_350mhz", m, m) for m in RATIOS]),
        ("first count at 350 MHz", [(f"counter.first_count_m{m}_350mhz", m, m) for m in RATIOS]),
        ("ratio at 600 MHz", [(f"counter.ratio_m{m}_600mhz", m, m) for m in RATIOS]),
        ("periods across a change from 4 to 7",
         [("counter.change_period_current", 4, 4), ("counter.change_period_next", 7, 7)]),
    ],
    "buffer": [
        ("duty, %", [("buffer.duty_pct", 45, 55)]),
        # a whole pulse is wider than half a period at 10% of vdd, a cut one is narrower
        ("shortest high pulse at 10% of vdd, ps", [("buffer.shortest_high_ps", HALF_PERIOD_PS, None)]),
        # 10% of 1.71 V, the level at which the deck counts a pulse
        ("peak while disabled, V", [("buffer.disabled_peak_v", None, 0.171)]),
        ("pulses passed", [("buffer.pulses", None, None)]),
        ("power at 1050 MHz into 0.5 pF, mW", [("buffer.power_mw", None, None)]),
    ],
    "tables": [
        (f"band {band} at 0.40 and 1.35 V, MHz", [(f"tables.f_b{band}_low_mhz", None, None),
                                                  (f"tables.f_b{band}_high_mhz", None, None)])
        for band in range(4)
    ] + [("ring netlist extracted (1) or schematic (0)", [("tables.extracted", None, None)])],
    "pump": [
        ("up/down mismatch, 0.4 to 1.35 V, %", [("pump.mismatch_pct", None, 3)]),
        ("detector pulses in lock, up and dn, ps",
         [("pump.reset_up_ps", 150, 300), ("pump.reset_dn_ps", 150, 300)]),
    ],
}

ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<value>\S+)"
                 r"(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>\S+)\s*$")
ROW_WITHOUT_VALUE = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
# signoff lists a long run of figures only in part, ending with "and N more"
BENCH_FIGURES = re.compile(rf"^(?P<bench>\w+) (?P<where>{'|'.join(CROSSINGS)}): "
                           r"(?P<pairs>\w+=.*?)(?: and \d+ more)?$")
BENCH_MESSAGE = re.compile(rf"^\w+ (?:{'|'.join(CROSSINGS)}): (?!\w+=)(?P<message>.*)$")
# the buffer deck ends its pulse count on the first width measure that finds no pulse
EXPECTED_ERRORS = {"buffer": re.compile(r"\bwidth\b")}
# a line of one of those further runs names the corner followed by its temperature or supply
AT_RUN = re.compile(rf"(?:^\w+| at) (?:{'|'.join(CROSSINGS)}) (?:temp|vdd)=")
TRAILER = re.compile(r"^crossings (?P<key>command|exit|minutes): (?P<value>.*)$", re.MULTILINE)


class CrossingError(Exception):
    pass


def spec_rows(config):
    """The specification's rows reachable from config by its includes, as name -> row."""
    rows = {}
    seen = set()
    pending = [ROOT / config]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise CrossingError(f"missing configuration {path}")
        data = tomllib.loads(path.read_text())
        if "include" in data:
            includes = data["include"]
            pending += [ROOT / name for name in ([includes] if isinstance(includes, str) else includes)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def expected_rows(rows, bench):
    """Rows that a single run of bench at one corner must print.

    Mismatch rows are left out, and so are rows with their own temperature and supply (at), which
    signoff runs in further runs beside the corner's own and which the sign-off configuration judges.
    """
    return sorted(name for name, row in rows.items()
                  if row["figure"].startswith(f"{bench}.") and "samples" not in row and "at" not in row)


def signoff_command(bench, corner, folder):
    config = CONFIGS.get(bench, CONFIG)
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
            "-j", "1", "--out", str(folder.relative_to(ROOT))]


def handed_netlist(folder, cell):
    """Which netlist of cell signoff handed to a run, from the names in its netlists folder.

    signoff names a schematic CELL.schematic.spice and an extraction CELL.spice. The extraction's
    time is kept with it, because the drawing may change between runs.
    """
    found = sorted((folder / "netlists").glob(f"{cell}.*"))
    if not found:
        return "none"
    if all(".schematic." in path.name for path in found):
        return "schematic"
    extracted = max(path.stat().st_mtime for path in found)
    return time.strftime("extracted layout, extracted %H:%M", time.localtime(extracted))


def divider_netlist(folder):
    return handed_netlist(folder, "chril_divide3")


def missing_bench(bench):
    """Why a command bench cannot run here, or None; such a bench fails rather than being left out."""
    if bench in DECKS:
        return None
    if importlib.util.find_spec(f"chril.{bench}") is None:
        return f"bench {bench} is missing: no chril/{bench}.py"
    if bench not in benches.BENCHES:
        return f"bench {bench} is missing: python3 -m chril.bench does not list it"
    return None


def deck_copy(template, corner, folder):
    """A deck from benches/ with this corner's header and the schematic leaves by absolute path."""
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    text = (ROOT / "benches" / template).read_text()
    kit_include = re.compile(r"^\.include \.\./build/kit/tt\.spice$", re.MULTILINE)
    if len(kit_include.findall(text)) != 1:
        raise CrossingError(f"{template}: no single tt header include to replace")
    text = kit_include.sub(f".include {header}", text)
    text = text.replace(".include ../ip/", f".include {ROOT / 'ip'}/")
    deck = folder / f"{Path(template).stem.removesuffix('_tt')}_{corner}.sp"
    deck.write_text(text)
    return deck


def run_one(bench, corner):
    """One bench at one crossing, its output and a trailer kept in build/crossings/BENCH_CORNER.log."""
    folder = OUT / f"{bench}_{corner}"
    log = OUT / f"{bench}_{corner}.log"
    if missing_bench(bench):
        log.unlink(missing_ok=True)
        print(f"{bench} {corner}: not run, {missing_bench(bench)}", flush=True)
        return bench
    if bench in DECKS:
        folder.mkdir(parents=True, exist_ok=True)
        deck = deck_copy(DECKS[bench], corner, folder)
        command = ["ngspice", "-b", deck.name]
        cwd = folder
        shown = f"cd {folder.relative_to(ROOT)} && ngspice -b {deck.name}"
    else:
        command = signoff_command(bench, corner, folder)
        cwd = ROOT
        shown = " ".join(command)
    started = time.monotonic()
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    minutes = (time.monotonic() - started) / 60
    log.write_text(f"crossings command: {shown}\n{result.stdout}{result.stderr}"
                   f"\ncrossings exit: {result.returncode}"
                   f"\ncrossings minutes: {minutes:.2f}\n")
    print(f"{bench} {corner}: exit {result.returncode} after {minutes:.1f} min", flush=True)
    return bench


def read_log(path, bench):
    """Trailer, printed figures and signoff's row lines of one run's log."""
    if not path.is_file():
        raise CrossingError(f"no log {path.name}")
    trailer, figures, rows = {}, {}, {}
    messages = []
    expected_error = EXPECTED_ERRORS.get(bench)
    for line in path.read_text().splitlines():
        lowered = line.lower()
        deck_error = (lowered.startswith("error") or "timestep too small" in lowered
                      or "measure" in lowered and "failed" in lowered)
        if bench in DECKS and deck_error and not (expected_error and expected_error.search(line)):
            raise CrossingError(f"{path.name}: {line.strip()}")
        match = TRAILER.match(line)
        if match:
            trailer[match["key"]] = match["value"]
            continue
        if AT_RUN.search(line):
            continue
        match = ROW.match(line) or ROW_WITHOUT_VALUE.match(line)
        if match:
            rows[match["name"]] = match.groupdict()
            continue
        if line.startswith("row "):
            raise CrossingError(f"{path.name}: cannot read {line!r}")
        match = BENCH_FIGURES.match(line)
        if match:
            for pair in match["pairs"].split(", "):
                name, _, value = pair.partition("=")
                figures[f"{match['bench']}.{name}"] = _number(path, name, value)
            continue
        match = BENCH_MESSAGE.match(line)
        if match:
            messages.append(match["message"])
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = _number(path, match.group(1), match.group(2))
    missing = {"command", "exit", "minutes"} - set(trailer)
    if missing:
        raise CrossingError(f"{path.name}: truncated, no {', '.join(sorted(missing))}")
    # signoff sim also exits 1 when it prints a missed row, which is then judged row by row
    if trailer["exit"] != "0" and (bench in DECKS or not figures):
        reason = f": {bench_failure(messages[0])}" if messages else ""
        raise CrossingError(f"{path.name}: exit {trailer['exit']}{reason}")
    return trailer, figures, rows


def bench_failure(message):
    """The bench's own failure line from the command log that signoff's message names, else the message."""
    named = re.search(r"see (\S+command\.log)", message)
    if named and (ROOT / named.group(1)).is_file():
        own = [line for line in (ROOT / named.group(1)).read_text().splitlines()
               if re.match(r"^bench \w+ failed: ", line)]
        if own:
            return own[-1]
    return message


def _number(path, name, text):
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{path.name}: {name} reads {text!r}") from None
    if not math.isfinite(value):
        raise CrossingError(f"{path.name}: {name} is {value}")
    return value


def judge(value, low, high):
    if low is None and high is None:
        return "printed"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def bounds_text(low, high):
    if low is None and high is None:
        return "none stated"
    if low is not None and low == high:
        return f"= {low:g}"
    if low is None:
        return f"at most {high:g}"
    if high is None:
        return f"at least {low:g}"
    return f"{low:g} to {high:g}"


def target_lines(figures, targets):
    """Design-target lines: one per target, missed if any figure is, failed if any is absent."""
    lines = []
    for label, bounds in targets:
        values, limits, verdicts = [], [], []
        for figure, low, high in bounds:
            limits.append(bounds_text(low, high))
            if figure not in figures:
                values.append("absent")
                verdicts.append("failed")
                continue
            values.append(f"{figures[figure]:.4g}")
            verdicts.append(judge(figures[figure], low, high))
        for status in ("failed", "missed", "met", "printed"):
            if status in verdicts:
                break
        distinct = list(dict.fromkeys(limits))
        limit = ", ".join(distinct if len(distinct) == 1 else limits)
        if status != "printed":
            limit += " (design target)"
        lines.append(dict(figure=label, value=", ".join(values), limit=limit, status=status))
    return lines


def row_lines(printed, rows, bench, corner):
    """signoff's own verdict on each row of bench; a row that it did not print fails."""
    lines = []
    for name in sorted(set(expected_rows(rows, bench)) | set(printed)):
        source = "specification"
        if rows.get(name, {}).get("stretch"):
            source += ", stretch"
        elif "corners" in rows.get(name, {}):
            source += f", binds at {' and '.join(rows[name]['corners'])} only"
        row = printed.get(name)
        if row is None:
            lines.append(dict(figure=name, value="absent", limit=f"({source})", status="failed"))
            continue
        status = row["status"].split(" on the ")[0].strip()
        if "where" not in row:
            lines.append(dict(figure=name, value="none", limit=f"({source})",
                              status=f"failed, {row['status']}: {row['detail']}"))
            continue
        if row["where"] != corner:
            status = f"failed, judged at {row['where']}"
        elif status.split()[0] not in ("met", "missed"):
            status = f"failed, {status}"
        value = f"{row['value']} {row['unit'] or ''}".strip()
        lines.append(dict(figure=name, value=value, limit=f"{row['limit']} ({source})", status=status))
    return lines


def summarize(bench, corner, rows):
    """Table lines of one run, from its log; a run that cannot be read is one failed line."""
    block = BLOCKS[bench]
    base = dict(block=block, bench=bench, crossing=corner)
    path = OUT / f"{bench}_{corner}.log"
    folder = OUT / f"{bench}_{corner}"
    divider = "none" if bench in DECKS else divider_netlist(folder)
    ring = "none" if bench in DECKS else handed_netlist(folder, "chril_ring")
    missing = missing_bench(bench)
    if missing:
        return [base | dict(figure="run", value="none", limit="", status=f"failed, {missing}", divider="none",
                            ring="none", command="", minutes="")]
    try:
        trailer, figures, printed = read_log(path, bench)
    except CrossingError as error:
        # the command and its minutes still name the run that failed
        found = dict(TRAILER.findall(path.read_text())) if path.is_file() else {}
        return [base | dict(figure="run", value="none", limit="", status=f"failed, {error}", divider=divider,
                            ring=ring, command=found.get("command", ""), minutes=found.get("minutes", ""))]
    if not figures:
        return [base | dict(figure="run", value="none", limit="", status="failed, no figure printed",
                            divider=divider, ring=ring, command=trailer["command"], minutes=trailer["minutes"])]
    lines = []
    if bench not in DECKS:
        lines += row_lines(printed, rows, bench, corner)
    lines += target_lines(figures, TARGETS.get(bench, []))
    if not lines:
        lines = [dict(figure="run", value="none", limit="", status="failed, nothing to judge")]
    if trailer["exit"] != "0" and all(line["status"] in ("met", "printed") for line in lines):
        lines.append(dict(figure="run", value="none", limit="",
                          status=f"failed, exit {trailer['exit']} with every row met"))
    if bench == "ring_drawn" and not ring.startswith("extracted"):
        lines.append(dict(figure="run", value="none", limit="", status=f"failed, the ring was handed over as {ring}"))
    run = dict(divider=divider, ring=ring, command=trailer["command"], minutes=trailer["minutes"])
    return [base | line | run for line in lines]


def divide3_bench():
    """divide3 on the drawn and extracted divider once it exists, else the divider bench on the schematic."""
    return "divide3" if DRAWN_DIVIDER.is_file() else "divider"


def window_trips(rows):
    """The innermost trips that the specification allows: an estimate between them is inside the window."""
    try:
        return rows["window_low"]["max"], rows["window_high"]["min"]
    except KeyError as error:
        raise CrossingError(f"no window trip bound {error} in the specification") from None


def crossing_table(corner):
    return tables.measured_table(OUT / f"tables_{corner}", corner)


def slowed_table(source, factor):
    points, frequencies = tables.read_table(source)
    if not factor >= 1:
        raise CrossingError(f"a slowing factor of {factor} does not slow the ring")
    return points, {band: [value / factor for value in series] for band, series in frequencies.items()}


def netlist_named(path):
    try:
        return tables.read_provenance(path)["netlist"]
    except BenchError:
        return "not named"


def volts(value):
    return "none" if value is None else f"{value:.3f}"


def calibration_lines(name, source, points, frequencies, trips, scale=None):
    """The controller's calibration at each ratio on one table, then one line of its flags."""
    low, high = trips
    results = calibration.calibrate(points, frequencies, scale=scale)
    lines = []
    for ratio, result in results.items():
        inside = result["estimate"] is not None and low < result["estimate"] < high
        lines.append(dict(table=name, source=source, ratio=f"N = {ratio}",
                          band="none" if result["band"] is None else result["band"],
                          code="none" if result["code"] is None else result["code"],
                          estimate=volts(result["estimate"]), lock=volts(result["lock"]),
                          flags="calibration_failed" if result["failed"] else
                          ("inside the trips" if inside else "estimate outside the trips")))
    failed = any(result["failed"] for result in results.values())
    coded = all(result["code"] is not None for result in results.values())
    inside = all(result["estimate"] is not None and low < result["estimate"] < high for result in results.values())
    flags = (f"calibration_failed {'yes' if failed else 'no'}, a code for every ratio {'yes' if coded else 'no'},"
             f" every estimate inside {low:g} to {high:g} V {'yes' if inside else 'no'}")
    lines.append(dict(table=name, source=source, ratio="all", band="", code="", estimate="", lock="",
                      flags=flags, status="met" if coded and inside and not failed else "missed"))
    return lines


def calibrations(corners, rows, slowed=SLOWED):
    """Calibration lines on each crossing's table and on the slowed table; an unreadable table is one failed line."""
    trips = window_trips(rows)
    lines = []
    name, source, factor = slowed
    tables_read = [(corner, crossing_table(corner), None) for corner in corners]
    tables_read.append((name, Path(source), factor))
    for table_name, path, factor in tables_read:
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        try:
            if factor is None:
                points, frequencies = tables.read_table(path)
            else:
                points, frequencies = slowed_table(path, factor)
            lines += calibration_lines(table_name, f"{shown}, ring {netlist_named(path)}", points, frequencies, trips)
        except (BenchError, CrossingError) as error:
            lines.append(dict(table=table_name, source=str(shown), ratio="all", band="", code="", estimate="",
                              lock="", flags=f"failed, {error}", status="failed"))
    return lines


def calibration_table(lines):
    columns = ("table", "source", "ratio", "band", "code", "estimate", "lock", "flags")
    titles = ("table", "source", "ratio", "band", "code", "estimate, V", "true lock, V", "flags")
    out = ["| " + " | ".join(titles) + " |", "|" + "---|" * len(columns)]
    for line in lines:
        out.append("| " + " | ".join(str(line[column]) for column in columns) + " |")
    return "\n".join(out) + "\n"


def table(lines):
    columns = ("block", "bench", "crossing", "figure", "value", "limit", "status", "divider", "ring",
               "command", "minutes")
    out = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for line in lines:
        out.append("| " + " | ".join(str(line[column]) for column in columns) + " |")
    return "\n".join(out) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings/run.py")
    parser.add_argument("--bench", action="append",
                        help="only these benches, by name or with commas (filter, counter and buffer are decks)")
    parser.add_argument("--corner", action="append", choices=CROSSINGS, help="only these crossings")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    parser.add_argument("--summary", action="store_true", help="judge the logs already in build/crossings")
    options = parser.parse_args(argv)

    planned = [bench for _, bench in PLAN]
    if options.bench:
        chosen = [name for item in options.bench for name in item.split(",")]
        unknown = set(chosen) - set(BLOCKS)
        if unknown:
            parser.error(f"unknown bench {', '.join(sorted(unknown))}")
        planned = [bench for bench in BLOCKS if bench in chosen]
    corners = [corner for corner in CROSSINGS if not options.corner or corner in options.corner]
    rows = spec_rows(CONFIG) | spec_rows(DIVIDE3_CONFIG) | spec_rows(RING_CONFIG)

    def resolve(bench):
        # the divide-by-3 takes the drawing if it lands while the other benches run
        return divide3_bench() if bench == "divider" and not options.bench else bench

    OUT.mkdir(parents=True, exist_ok=True)
    ran = {}
    if not options.summary:
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {}
            for bench in planned:
                for corner in corners:
                    futures[bench, corner] = pool.submit(
                        lambda bench, corner: run_one(resolve(bench), corner), bench, corner)
            ran = {key: future.result() for key, future in futures.items()}

    lines = []
    for bench in planned:
        for corner in corners:
            name = ran.get((bench, corner), bench)
            if options.summary and bench == "divider" and not options.bench \
                    and (OUT / f"divide3_{corner}.log").is_file():
                name = "divide3"
            lines += summarize(name, corner, rows)
    text = table(lines)
    calibrated = []
    if "tables" in planned:
        calibrated = calibrations(corners, rows)
        text += ("\nThe controller's calibration (chril.calibration) on each crossing's tuning table and on the"
                 f" ss table with every frequency divided by {SLOWED[2]}, with the trim scale of"
                 " model/tables/ring_tt.csv.\n\n" + calibration_table(calibrated))
    (OUT / "summary.md").write_text(text)
    print(text, end="")
    binding = [line for line in lines if not line["limit"].endswith(("stretch)", "only)"))]
    met = all(line["status"] in ("met", "printed") for line in binding)
    return 0 if met and all(line.get("status", "met") == "met" for line in calibrated) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
