"""Area estimate of the schematic blocks, with a wiring allowance a device taken from the drawn divide-by-3.

python3 -m chril.area [DRAWN_UM2] prints each block's estimate. The drawn area defaults to the
divide-by-3's LVS area from its sign-off run.
"""
import re
import sys
from pathlib import Path

from chril.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DRAWN_BLOCK = "chril_divide3"
DRAWN_AREA = 4103.1
BLOCKS = ("chril_bias", "chril_pfd", "chril_pump", "chril_filter", "chril_ring",
          "chril_window", "chril_divide3", "chril_counter", "chril_buffer")

# footprints with the spacing to a neighbour
DIFFUSION = 0.9
MIM_EDGE = 1.0
RESISTOR_SIDE = 0.5
RESISTOR_HEAD = 2.5
PNP_SIDE = 10.0

DEVICE = re.compile(r"^x\S*\s.*?\bsky130_fd_pr__(\w+)(.*)$", re.IGNORECASE)
NUMBER = r"([0-9.]+(?:e-?[0-9]+)?)"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parameter(text, name, line):
    found = re.search(rf"\b{name}\s*=\s*{NUMBER}", text, re.IGNORECASE)
    if not found:
        raise MeasurementError(f"no {name}= in device line: {line}")
    return float(found.group(1))


def device_areas(text):
    """Footprint of the kit devices of one netlist in um2, and their count."""
    footprint = 0.0
    devices = 0
    for line in logical_lines(text):
        if not line.lower().startswith("x") or "sky130_fd_pr__" not in line:
            continue
        match = DEVICE.match(line)
        if not match:
            raise MeasurementError(f"unreadable device line: {line}")
        model, rest = match.group(1).lower(), match.group(2)
        if model.startswith(("nfet", "pfet")):
            footprint += parameter(rest, "w", line) * (parameter(rest, "l", line) + DIFFUSION)
        elif model.startswith("cap_mim"):
            footprint += ((parameter(rest, "w", line) + 2 * MIM_EDGE)
                         * (parameter(rest, "l", line) + 2 * MIM_EDGE))
        elif model.startswith("res_"):
            footprint += ((parameter(rest, "w", line) + 2 * RESISTOR_SIDE)
                         * (parameter(rest, "l", line) + 2 * RESISTOR_HEAD))
        elif model.startswith("pnp"):
            footprint += PNP_SIDE ** 2
        else:
            raise MeasurementError(f"no footprint for sky130_fd_pr__{model}")
        devices += 1
    if devices == 0:
        raise MeasurementError("no kit device in the netlist")
    return footprint, devices


def estimates(texts, drawn_block=DRAWN_BLOCK, drawn_area=DRAWN_AREA):
    """Each block's footprint plus the drawn block's wiring allowance for each of its devices."""
    if drawn_block not in texts:
        raise MeasurementError(f"no netlist for the drawn block {drawn_block}")
    areas = {name: device_areas(text) for name, text in texts.items()}
    footprint, devices = areas[drawn_block]
    allowance = (drawn_area - footprint) / devices
    if not allowance > 0:
        raise MeasurementError(f"the drawn area {drawn_area} um2 is under its devices' footprint {footprint:.0f} um2")
    result = {name: area + allowance * count for name, (area, count) in areas.items()}
    result[drawn_block] = drawn_area
    return allowance, result


def main(argv):
    drawn_area = float(argv[1]) if len(argv) > 1 else DRAWN_AREA
    texts = {name: (ROOT / "ip" / f"{name}.spice").read_text() for name in BLOCKS}
    allowance, result = estimates(texts, drawn_area=drawn_area)
    print(f"wiring_allowance_um2 = {allowance:.1f}")
    for name, value in result.items():
        print(f"{name}_um2 = {value:.0f}")
    print(f"total_um2 = {sum(result.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
