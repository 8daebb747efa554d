"""Verilator bench of chril_control closed around the ring's tuning tables."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from chril import kit, tables
from chril.common import BANDS, ROOT, BenchError

TOP = "chril_logic_tb"
SOURCES = [ROOT / "rtl" / "chril_control.sv", ROOT / "tests" / "logic" / f"{TOP}.sv"]
CORNERS = ("tt", "ss", "ff")
CHECK = re.compile(r"^check (\w+) (pass|fail): ")
SUMMARY = re.compile(r"^(checks|failures) = (\d+)$")
SIMULATOR_ERROR = re.compile(r"^(%Error|%Fatal|error:)")


def write_tables(folder, source=tables.TABLES):
    """Copy each corner's table into the plain rows that the testbench reads, in Hz."""
    for corner in CORNERS:
        path = Path(source) / f"ring_{corner}.csv"
        points, frequencies = tables.read_table(path)
        try:
            reasons = tables.stale(tables.read_provenance(path))
        except BenchError as error:
            reasons = [str(error)]
        if reasons:
            print(f"note: {path.name} does not hold the present ring: {'; '.join(reasons)}", file=sys.stderr)
        lines = [f"{len(points)} {kit.CORNERS[corner]['vdd']}"]
        for index, vctrl in enumerate(points):
            lines.append(f"{vctrl:.4f} " + " ".join(f"{frequencies[band][index]:.6e}" for band in BANDS))
        (folder / f"ring_{corner}.txt").write_text("\n".join(lines) + "\n")


def build(folder, sources=SOURCES):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal",
               "--top-module", TOP, "-Mdir", str(folder / "obj"), *map(str, sources)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = folder / "obj" / f"V{TOP}"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"verilator failed to build the bench (exit {result.returncode}), see {folder / 'build.log'}")
    return binary


def simulate(folder, binary):
    if not Path(binary).is_file():
        raise BenchError(f"no bench binary {binary}")
    result = subprocess.run([str(binary), f"+tables={folder}"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "logic.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"the bench exited {result.returncode}, see {folder / 'logic.log'}")
    return log


def parse(log):
    """Return the failure count and a 0/1 failure figure for every check in a bench log."""
    results = {}
    summary = {}
    for number, line in enumerate(log.splitlines(), start=1):
        if SIMULATOR_ERROR.match(line):
            raise BenchError(f"line {number}: {line.strip()}")
        check = CHECK.match(line)
        if check:
            name, verdict = check.groups()
            if name in results:
                raise BenchError(f"line {number}: check {name} reported twice")
            results[name] = verdict == "fail"
            continue
        total = SUMMARY.match(line)
        if total:
            summary[total.group(1)] = int(total.group(2))
        elif line.startswith("check ") or line.startswith("checks") or line.startswith("failures"):
            raise BenchError(f"line {number}: garbled result {line.strip()!r}")
    if set(summary) != {"checks", "failures"}:
        raise BenchError("the bench log has no closing counts (the run stopped early)")
    if not results:
        raise BenchError("the bench log holds no checks")
    failed = sum(results.values())
    if summary["checks"] != len(results) or summary["failures"] != failed:
        raise BenchError(f"the log lists {len(results)} checks with {failed} failures, "
                         f"but closes with {summary['checks']} and {summary['failures']}")
    figures = {"failures": failed}
    for name, fail in results.items():
        figures[f"{name}_failed"] = int(fail)
    return figures


def run(context):
    folder = Path(os.environ.get("SIGNOFF_DIR", context.folder))
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    write_tables(folder)
    binary = build(folder)
    built = time.monotonic()
    figures = parse(simulate(folder, binary))
    finished = time.monotonic()
    print(f"logic bench: build {(built - started) / 60:.2f} min, run {(finished - built) / 60:.2f} min",
          file=sys.stderr)
    for line in (folder / "logic.log").read_text().splitlines():
        if line.startswith("check ") and " fail: " in line:
            print(line, file=sys.stderr)
    return figures
