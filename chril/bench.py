"""Command benches: python3 -m chril.bench NAME.

Under signoff the corner's models and the leaf netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and the run folder is $SIGNOFF_DIR.
Run outside signoff, the tt header is written by chril.kit, the leaves are read
from ip/ and the run folder is build/bench/NAME/CORNER.
"""
import importlib
import sys

from chril.common import BenchError, Context
from chril.measure import MeasurementError

BENCHES = ("ring", "ring_drawn", "tempends", "divider", "divide3", "divide3_ring", "divide3_free", "pump", "window",
           "bias", "model", "relock", "loop", "ramp", "noise", "logic", "reset", "flow", "tables")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m chril.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[1]
    try:
        module = importlib.import_module(f"chril.{name}")
        context = Context(name)
        figures = module.run(context)
    except (BenchError, MeasurementError) as error:
        print(f"bench {name} failed: {error}", file=sys.stderr)
        return 1
    # signoff adds the bench's name to each figure
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
