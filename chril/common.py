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


# the extracted ring's frequency in MHz by process, temperature (C) and supply (V), then by vctrl, for bands 0 to 3:
# the ring_mhz figures of the divide3_ring bench (the five vctrl points, at the corners of its rows) and of the
# divider bench (0.4, 0.875 and 1.35 V, at its four other crossings), both from the fresh-clone CI run of commit
# 46b1145. Where both benches ran, their rings agreed within 0.2%. A bench takes a step and a record length from
# the line of its corner, and still checks the steps a period and the edges that the record gave
RING_MHZ = {
    ("tt", 27, 1.8): {0.4: (308, 404, 534, 728), 0.875: (571, 740, 962, 1266), 1.1: (678, 874, 1127, 1465),
                      1.225: (723, 930, 1194, 1546), 1.35: (758, 973, 1246, 1608)},
    ("ss", 125, 1.71): {0.4: (231, 308, 420, 606), 0.875: (423, 557, 743, 1021), 1.1: (486, 637, 842, 1142),
                        1.225: (510, 668, 880, 1188), 1.35: (529, 691, 909, 1223)},
    ("ff", -40, 1.89): {0.4: (440, 568, 733, 962), 0.875: (809, 1032, 1307, 1651), 1.1: (980, 1243, 1558, 1951),
                        1.225: (1057, 1337, 1669, 2081), 1.35: (1121, 1414, 1761, 2186)},
    ("ss", -40, 1.71): {0.4: (216, 287, 385, 535), 0.875: (375, 494, 655, 895), 1.1: (450, 590, 780, 1055),
                        1.225: (481, 629, 830, 1119), 1.35: (504, 659, 868, 1168)},
    ("ff", 125, 1.89): {0.4: (426, 550, 716, 984), 0.875: (849, 1088, 1392, 1794), 1.1: (988, 1256, 1587, 2008),
                        1.225: (1043, 1322, 1663, 2090), 1.35: (1087, 1374, 1722, 2153)},
    ("ss", -40, 1.89): {0.4: (229, 305, 413, 584), 0.875: (406, 537, 719, 994), 1.35: (586, 769, 1016, 1377)},
    ("ss", 125, 1.89): {0.4: (228, 305, 418, 615), 0.875: (444, 590, 795, 1114), 1.35: (592, 776, 1028, 1396)},
    ("ff", 125, 1.71): {0.4: (455, 589, 770, 1042), 0.875: (821, 1044, 1320, 1671), 1.35: (984, 1239, 1545, 1918)},
    ("ff", -40, 1.71): {0.4: (431, 553, 707, 906), 0.875: (758, 960, 1204, 1504), 1.35: (978, 1228, 1525, 1881)},
}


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


def corner_key(context):
    """Process, temperature (C) and supply (V) of a run, as signoff sets them, else from chril.kit's corner."""
    if "SIGNOFF_TEMP" in os.environ:
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}, not a temperature") from None
        process = os.environ.get("SIGNOFF_PROCESS", context.corner)
    else:
        setting = kit.CORNERS[context.corner]
        temperature, process = setting["temp"], setting["process"]
    return process, temperature, context.vdd


def ring_line(key):
    """The RING_MHZ line of a corner key, or None for a corner that it does not list."""
    for (process, temperature, vdd), line in RING_MHZ.items():
        if key[0] == process and abs(key[1] - temperature) < 0.5 and abs(key[2] - vdd) < 1e-6:
            return line
    return None


def ring_guess(line, band, vctrl):
    """The listed ring frequency in Hz at a band and vctrl, or None where the line has no such point."""
    if line is None:
        return None
    for listed, frequencies in line.items():
        if abs(listed - vctrl) < 1e-9:
            return frequencies[band] * 1e6
    return None
