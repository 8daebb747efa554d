"""Icarus reset test of the controller: outputs left unknown after reset."""
import re
import subprocess

from chril.common import ROOT, BenchError

SOURCES = [ROOT / "tests" / "reset" / "chril_control_reset_tb.sv", ROOT / "rtl" / "chril_control.sv"]
STAGES = ("calibration", "lock_after_calibration", "standby", "lock_after_standby",
          "hop", "lock_after_hop")
RESETS = 4


def simulate(folder, sources=SOURCES):
    """Compile the testbench with iverilog -g2012, run it in vvp and return the log."""
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited {compiled.returncode}: {compiled.stderr.strip()[-400:]}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / "reset.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited {ran.returncode}")
    return log


def parse_log(log):
    """Unknown output count from a finished log, which must show every reset and stage."""
    def single(pattern):
        found = re.findall(pattern, log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines match {pattern!r} in the reset log")
        return found[0]

    for stage in STAGES:
        single(rf"^stage {stage} at [0-9.]+ us$")
    resets = int(single(r"^resets (\d+)$"))
    if resets != RESETS:
        raise BenchError(f"{resets} resets in the log, not {RESETS}")
    if int(single(r"^samples (\d+)$")) == 0:
        raise BenchError("no reference cycle was sampled")
    return int(single(r"^unknown_outputs (\d+)$"))


def run(context):
    return {"unknown_outputs": parse_log(simulate(context.folder))}
