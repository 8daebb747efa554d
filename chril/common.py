"""Run folder, deck writer and ngspice runner shared by the command benches.

Under signoff the corner's models and the leaf netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder is $SIGNOFF_DIR.
Run outside signoff, the tt header is written by chril.kit, the leaves are read
from ip/ and the run folder is build/bench/NAME/CORNER.
"""
import hashlib
import math
import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

from chril import kit

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["chril_bias", "chril_pfd", "chril_pump", "chril_filter", "chril_ring",
          "chril_window", "chril_divide3", "chril_counter", "chril_buffer"]
FREF = 50e6
RATIOS = {12: (0, 0), 15: (0, 1), 18: (1, 0), 21: (1, 1)}
BANDS = {0: (0, 0, 0), 1: (0, 0, 1), 2: (0, 1, 1), 3: (1, 1, 1)}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class BenchError(Exception):
    pass


class Cell:
    """One subcircuit as handed to a bench: extracted or schematic, its text and the md5 of that text."""

    def __init__(self, name, lines):
        self.name = name
        self.kind = "extracted" if re.match(rf"^\* {re.escape(name)}, extracted\b", lines[0]) else "schematic"
        self.text = "\n".join(lines) + "\n"
        self.md5 = hashlib.md5(self.text.encode()).hexdigest()


def handed_cells(paths):
    """Every subcircuit in the netlists, by name, with the line that names it kept in front.

    signoff opens each cell in its netlist with a line '* CELL' or '* CELL, extracted by Magic', so a cell's
    text from that line to its .ends is the file under netlists/ that signoff handed over, and has its md5.
    """
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"missing netlist {path}")
        lines = path.read_text().splitlines()
        start = name = None
        for number, line in enumerate(lines):
            opened = SUBCKT.match(line)
            if opened:
                if name is not None:
                    raise BenchError(f"{path}: .subckt {opened.group(1)} inside {name}")
                name = opened.group(1)
                named = number > 0 and re.match(rf"^\* {re.escape(name)}(,|$)", lines[number - 1])
                start = number - 1 if named else number
            elif ENDS.match(line) and name is not None:
                if name in cells:
                    raise BenchError(f"{path}: {name} is defined twice")
                cells[name] = Cell(name, lines[start:number + 1])
                name = None
        if name is not None:
            raise BenchError(f"{path}: {name} has no .ends")
    return cells


def leaf_netlist(leaf):
    """A leaf's netlist outside signoff: the extraction of a drawn leaf (make extract), else its schematic."""
    if (ROOT / "layout" / f"{leaf}.py").is_file():
        return ROOT / "build" / "extracted" / f"{leaf}.spice"
    return ROOT / "ip" / f"{leaf}.spice"


def add_undrawn(context, cells, names):
    """Add the schematic of each named block that the analog configuration did not hand over.

    An analog configuration lists beside its own block only drawn blocks, so an undrawn block that
    biases it comes from ip/. A drawn block must come from signoff as its extraction.
    """
    for name in names:
        if name in cells:
            continue
        if (ROOT / "layout" / f"{name}.py").is_file():
            raise BenchError(f"{name} is drawn but was not handed over")
        path = ROOT / "ip" / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"missing netlist {path}")
        context.netlists.append(path)
        cells.update(handed_cells([path]))
    return cells


def require_cells(context, needed, undrawn):
    """Every needed cell from the handed netlists, undrawn ones from ip/; a missing one fails."""
    cells = add_undrawn(context, handed_cells(context.netlists), undrawn)
    missing = [cell for cell in needed if cell not in cells]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the netlists handed over")
    return cells


def band_alters(band, vctrl, vdd):
    """ngspice lines that set the band pins and vctrl of a deck with vband2, vband1, vband0 and vctrl."""
    band2, band1, band0 = BANDS[band]
    return [f"alter vband2 dc = {band2 * vdd}", f"alter vband1 dc = {band1 * vdd}",
            f"alter vband0 dc = {band0 * vdd}", f"alter vctrl dc = {vctrl}"]


class Context:
    def __init__(self, name):
        self.name = name
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlists = [Path(os.environ["SIGNOFF_NETLIST"])]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            self.folder = ROOT / "build" / "bench" / name / self.corner
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(kit.header(self.corner))
            self.netlists = [leaf_netlist(leaf) for leaf in LEAVES]
            self.vdd = kit.CORNERS[self.corner]["vdd"]
        for path in [self.header, *self.netlists]:
            if not path.is_file():
                raise BenchError(f"missing input {path}")


def write_deck(context, template, name, parameters):
    """Copy a deck from benches/ into the run folder with this corner's includes and parameters."""
    lines = (ROOT / "benches" / template).read_text().splitlines()
    out = []
    leaf_done = False
    seen = set()
    for line in lines:
        include = re.match(r"^\.include\s+\.\./(\S+)$", line)
        if include:
            target = include.group(1)
            if target.startswith("build/kit/"):
                out.append(f".include {context.header}")
            elif Path(target).stem in LEAVES:
                if not leaf_done:
                    out += [f".include {path}" for path in context.netlists]
                    leaf_done = True
            else:
                out.append(f".include {ROOT / target}")
            continue
        param = re.match(r"^\.param\s+(\w+)\s*=", line)
        if param and param.group(1) in parameters:
            key = param.group(1)
            out.append(f".param {key}={parameters[key]}")
            seen.add(key)
            continue
        out.append(line)
    missing = set(parameters) - seen
    if missing:
        raise BenchError(f"{template}: no .param line for {sorted(missing)}")
    deck = context.folder / name
    deck.write_text("\n".join(out) + "\n")
    return deck


def run_ngspice(deck):
    """Run a deck in batch mode in its own folder and return its printed figures and wall time."""
    figures, seconds, _ = run_ngspice_cpu(deck)
    return figures, seconds


def run_ngspice_cpu(deck):
    """As run_ngspice, with the processor seconds of the ngspice process itself as a third value."""
    started = time.monotonic()
    # output goes to files, so that nothing blocks before wait4 reaps the child
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stdout, stderr=stderr,
                                   text=True)
        # wait4 reports this child's own usage, where other threads' children would mix into RUSAGE_CHILDREN
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        log = stdout.read() + stderr.read()
    cpu = usage.ru_utime + usage.ru_stime
    (deck.parent / (deck.stem + ".log")).write_text(log)
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} on {deck}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "measure" in lowered and "failed" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()}")
        if "timestep too small" in lowered:
            raise BenchError(f"{deck.name}: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{deck.name}: {match.group(1)} is {value}")
            figures[match.group(1)] = value
    return figures, time.monotonic() - started, cpu
