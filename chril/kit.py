"""Corner headers for the plain ngspice decks in benches/.

Writes build/kit/CORNER.spice, which loads the kit's continuous models in the
same order as signoff's own header, so that a plain deck and a signoff run see
the same devices.
"""
import os
import sys
from pathlib import Path

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical"),
    "ss": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
    # crossings, run outside CI
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "tt_passives_high": dict(process="tt", vdd=1.8, temp=27, res="high", cap="high"),
    "tt_passives_low": dict(process="tt", vdd=1.8, temp=27, res="low", cap="low"),
}

PARAMETER_NAMES = {"typical": "nom", "high": "high", "low": "low"}


def header(corner, pdk_root=None):
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}")
    setting = CORNERS[corner]
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise FileNotFoundError(f"no sky130A combined models under {pdk_root}")
    process = setting["process"]
    res, cap = setting["res"], setting["cap"]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{PARAMETER_NAMES[res]}.spice",
        f"continuous/parameters_cap_{PARAMETER_NAMES[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    lines = [f"* {corner}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {combined / name}" for name in files]
    lines += [f".temp {setting['temp']}", f".param vdd={setting['vdd']}",
              ".option num_threads=1"]
    return "\n".join(lines) + "\n"


def main(argv):
    corners = argv[1:] or ["tt"]
    out = Path("build/kit")
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        (out / f"{corner}.spice").write_text(header(corner))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
