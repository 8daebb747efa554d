"""Devices of one flat SPICE subcircuit, found by their nets rather than their names."""
import re
from collections import namedtuple

Device = namedtuple("Device", "name model nets parameters")

# nets before the model or value, by the element's first letter
TERMINALS = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2}
PARAMETER = re.compile(r"^([a-z_]\w*)=(\S+)$")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case, with the line number of each start."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            start, previous = lines[-1]
            lines[-1] = (start, f"{previous} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def _tokens(line):
    # 'w = 4' and 'w=4' read alike
    return re.sub(r"\s*=\s*", "=", line).split()


def parse_device(line, number=0):
    tokens = _tokens(line)
    name = tokens[0]
    letter = name[0]
    positional = []
    parameters = {}
    for token in tokens[1:]:
        match = PARAMETER.match(token)
        if match:
            parameters[match.group(1)] = match.group(2)
        elif parameters:
            raise NetlistError(f"line {number}: {token!r} after the parameters of {name}")
        else:
            positional.append(token)

    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"line {number}: {name} has no nets or no subcircuit")
        return Device(name, positional[-1], tuple(positional[:-1]), parameters)
    if letter not in TERMINALS:
        raise NetlistError(f"line {number}: element {name} is of no kind read here")
    count = TERMINALS[letter]
    if len(positional) != count + 1:
        raise NetlistError(f"line {number}: {name} has {len(positional)} fields where {count + 1} are expected")
    return Device(name, positional[-1], tuple(positional[:-1]), parameters)


def read_subckt(text, cell):
    """Ports and devices of subcircuit cell, which must hold no subcircuit of its own."""
    cell = cell.lower()
    lines = logical_lines(text)
    definitions = sum(line.split()[:2] == [".subckt", cell] for _, line in lines)
    if definitions > 1:
        raise NetlistError(f"subcircuit {cell} is defined {definitions} times")
    ports = None
    devices = []
    names = set()
    for number, line in lines:
        words = line.split()
        if ports is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = tuple(word for word in words[2:] if "=" not in word)
            continue
        if words[0] == ".ends":
            if not devices:
                raise NetlistError(f"subcircuit {cell} holds no device")
            return ports, devices
        if words[0] == ".subckt":
            raise NetlistError(f"line {number}: subcircuit {words[1:2]} inside {cell}, which is not flat")
        if words[0].startswith("."):
            continue
        device = parse_device(line, number)
        if device.name in names:
            raise NetlistError(f"line {number}: {device.name} appears twice")
        names.add(device.name)
        devices.append(device)
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    raise NetlistError(f"subcircuit {cell} has no .ends")


def polarity(device):
    """'nfet' or 'pfet' for a kit transistor, None for any other device."""
    match = re.match(r"^sky130_fd_pr__([np])fet_", device.model)
    if not match or len(device.nets) != 4:
        return None
    return f"{match.group(1)}fet"


def select_mos(devices, kind, gate, drain, source=None):
    """Transistors of one kind on gate whose channel joins drain to source, or drain to any net when source is None.

    Each comes with +1 where it is listed drain first as asked, and -1 where the
    extraction listed its ends the other way round, so that its drain current
    counts with the opposite sign. A device with both ends on one net is a
    shorted dummy and is left out.
    """
    found = []
    for device in devices:
        if polarity(device) != kind:
            continue
        listed_drain, listed_gate, listed_source, _ = device.nets
        if listed_gate != gate or listed_drain == listed_source:
            continue
        if listed_drain == drain and source in (None, listed_source):
            found.append((device, 1))
        elif listed_source == drain and source in (None, listed_drain):
            found.append((device, -1))
    return found
