"""OpenROAD flow of the controller on sky130hd, read back from the flow's own reports."""
import json
import re
import subprocess
from pathlib import Path

from chril.common import ROOT, BenchError

SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "chril_control" / "base"
CORNERS = ("slow", "fast")
CORNER_LINE = re.compile(r"^corner (\w+)$")
SLACK_LINE = re.compile(r"^(setup|hold) (-?\d+(?:\.\d+)?)$")
FINISH_SLACK = re.compile(r"^worst slack max (-?\d+(?:\.\d+)?)$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
POWER_TOTAL = re.compile(r"^Total(?:\s+-?\d+(?:\.\d+)?(?:e[-+]\d+)?){4}\s+\d+(?:\.\d+)?%$")
CELL_KEYS = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
             "finish__design__instance__count__class:tap_cell",
             "finish__design__instance__area__class:tap_cell")


def run_flow(folder, script=SCRIPT):
    """Run the flow script with the bench's folder as its run folder."""
    if not Path(script).is_file():
        raise BenchError(f"missing flow script {script}")
    result = subprocess.run([str(script), str(folder)], capture_output=True, text=True)
    (folder / "flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the flow exited {result.returncode}, see {folder / 'flow.log'}")


def read(path):
    if not Path(path).is_file():
        raise BenchError(f"missing report {path}")
    return Path(path).read_text()


def parse_corners(text):
    """Setup and hold slack in ns of each corner in 6_corners.rpt."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        heading = CORNER_LINE.match(line)
        if heading:
            corner = heading.group(1)
            if corner in slacks:
                raise BenchError(f"line {number}: corner {corner} reported twice")
            slacks[corner] = {}
            continue
        slack = SLACK_LINE.match(line)
        if not slack or corner is None:
            raise BenchError(f"line {number}: unparsed {line.strip()!r}")
        check, value = slack.groups()
        if check in slacks[corner]:
            raise BenchError(f"line {number}: {check} reported twice at {corner}")
        slacks[corner][check] = float(value)
    if set(slacks) != set(CORNERS):
        raise BenchError(f"corners {sorted(slacks)} in the report, not {sorted(CORNERS)}")
    for corner, checks in slacks.items():
        if set(checks) != {"setup", "hold"}:
            raise BenchError(f"corner {corner} has {sorted(checks)}, not setup and hold")
    return slacks


def worst(slacks):
    """Least setup and least hold slack over the corners."""
    return {f"{check}_slack_ns": min(checks[check] for checks in slacks.values())
            for check in ("setup", "hold")}


def parse_finish_slack(text):
    """Worst setup slack over every corner from 6_finish.rpt."""
    found = FINISH_SLACK.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} worst-slack lines in the finish report")
    return float(found[0])


def parse_power(text):
    """Total power in mW of each corner from the finish report's report_power section."""
    start = text.find("finish report_power")
    if start < 0:
        raise BenchError("no report_power section in the finish report")
    power = {}
    corner = None
    for line in text[start:].splitlines()[1:]:
        if line.startswith("======"):
            break
        if line.startswith("Corner: "):
            corner = line.split()[1]
            if corner in power:
                raise BenchError(f"power of {corner} reported twice")
        elif line.startswith("Total"):
            if corner is None or not POWER_TOTAL.match(line.strip()):
                raise BenchError(f"unparsed power line {line.strip()!r}")
            power[corner] = float(line.split()[4]) * 1e3
    if set(power) != set(CORNERS):
        raise BenchError(f"power of {sorted(power)} in the finish report, not {sorted(CORNERS)}")
    return power


def parse_route(log, drc):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    done = log.rfind("[INFO DRT-0198] Complete detail routing.")
    if done < 0:
        raise BenchError("the detailed route log does not end its routing")
    counts = ROUTE_COUNT.findall(log[:done])
    if not counts:
        raise BenchError("no violation count in the detailed route log")
    listed = len(re.findall(r"^violation type:", drc, re.MULTILINE))
    if listed != int(counts[-1]):
        raise BenchError(f"the router's log gives {counts[-1]} violations and its report lists {listed}")
    return listed


def parse_cells(text):
    """Logic cell count and area in um^2 (tap and fill cells left out) from 6_report.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable finish metrics: {error}") from None
    missing = [key for key in CELL_KEYS if key not in metrics]
    if missing:
        raise BenchError(f"finish metrics lack {missing}")
    count, area, taps, tap_area = (metrics[key] for key in CELL_KEYS)
    return {"cells": count - taps, "cell_area_um2": area - tap_area}


def figures(folder):
    reports = Path(folder) / "reports" / DESIGN
    logs = Path(folder) / "logs" / DESIGN
    slacks = parse_corners(read(reports / "6_corners.rpt"))
    finish = read(reports / "6_finish.rpt")

    # the corner report must see the same timing as the flow's own
    overall = parse_finish_slack(finish)
    setup = min(checks["setup"] for checks in slacks.values())
    if abs(setup - overall) > 0.006:
        raise BenchError(f"setup slack {setup} ns at the corners, {overall} ns in the finish report")

    result = worst(slacks)
    for corner, checks in slacks.items():
        result[f"setup_slack_{corner}_ns"] = checks["setup"]
        result[f"hold_slack_{corner}_ns"] = checks["hold"]
    result["route_violations"] = parse_route(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    result.update(parse_cells(read(logs / "6_report.json")))
    for corner, milliwatts in parse_power(finish).items():
        result[f"power_{corner}_mw"] = milliwatts
    return result


def run(context):
    run_flow(context.folder)
    return figures(context.folder)
