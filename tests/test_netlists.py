import re
import tomllib
from pathlib import Path

import pytest

from chril import common as bench, kit

ROOT = Path(__file__).resolve().parent.parent
IDEAL = re.compile(r"^\s*[befghsiw]\S*\s", re.IGNORECASE)
SOURCE = re.compile(r"^\s*v\S*\s", re.IGNORECASE)
MOSFET = re.compile(r"^\s*x\S*\s.*sky130_fd_pr__[np]fet_01v8", re.IGNORECASE)


def logical_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


@pytest.mark.parametrize("leaf", bench.LEAVES)
def test_leaf_is_transistor_level(leaf):
    lines = logical_lines(ROOT / "ip" / f"{leaf}.spice")
    assert lines[0].split()[:3] == [".subckt", leaf, "vdd"]
    assert any(MOSFET.match(line) for line in lines), "no kit transistor"
    for line in lines:
        assert not IDEAL.match(line), f"ideal element: {line}"
        assert not SOURCE.match(line), f"source: {line}"
        if MOSFET.match(line):
            for key in ("ad=", "as=", "pd=", "ps="):
                assert key in line, f"no junction {key} in {line}"
        if line.lower().startswith("x") and "sky130_fd_pr__" not in line:
            assert not re.search(r"\bm\s*=", line), f"m= on an own subcircuit: {line}"
        if re.match(r"^\s*c", line, re.IGNORECASE):
            assert line.split()[0].lower().startswith("cwire_"), f"capacitor that is not a wire estimate: {line}"


def test_parent_wires_every_leaf_once():
    lines = logical_lines(ROOT / "ip" / "chril_analog.spice")
    instances = [line.split()[-1] for line in lines if line.lower().startswith("x")]
    assert sorted(instances) == sorted(bench.LEAVES)
    assert not any(MOSFET.match(line) for line in lines)


def test_kit_corners_match_the_locked_corners():
    limits = tomllib.loads((ROOT / "signoff" / "chril.limits.toml").read_text())
    for corner in limits["corner"]:
        ours = kit.CORNERS[corner["name"]]
        assert ours["process"] == corner["process"]
        assert ours["vdd"] == corner["vdd"]
        assert ours["temp"] == corner["temp"]
        assert ours["res"] == corner.get("res", "typical")
        assert ours["cap"] == corner.get("cap", "typical")


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        kit.header("nokit")


def test_loop_bench_lists_every_leaf():
    config = tomllib.loads((ROOT / "signoff" / "chril.toml").read_text())
    loop = next(entry for entry in config["bench"] if entry["name"] == "loop")
    assert sorted(loop["cell"]) == sorted(bench.LEAVES)
    assert sorted(config["library"]["cells"]) == sorted(bench.LEAVES)


THREADS = re.compile(r"^\s*(\.option\b.*\bnum_threads\s*=\s*1\b|set\s+num_threads\s*=\s*1\b)", re.IGNORECASE)


def sets_one_thread(text):
    """True when a deck asks ngspice for one thread, in an .option line or a set command.

    ngspice runs two OpenMP threads unless told, so every deck that runs beside others on shared cores sets one.
    """
    return any(THREADS.match(line) for line in text.splitlines() if not line.lstrip().startswith("*"))


def test_sets_one_thread_known_answers():
    assert sets_one_thread(".option method=trap num_threads=1\n")
    assert sets_one_thread(".control\nset num_threads=1\n.endc\n")
    assert not sets_one_thread(".option method=trap\n")
    assert not sets_one_thread(".option method=trap num_threads=2\n")
    assert not sets_one_thread("* .option num_threads=1\n")
    assert not sets_one_thread("")


@pytest.mark.parametrize("deck", sorted(str(path.relative_to(ROOT)) for folder in ("benches", "model")
                                        for path in (ROOT / folder).rglob("*.sp")
                                        if re.search(r"^\.end\s*$", path.read_text(), re.MULTILINE)))
def test_every_deck_runs_one_thread(deck):
    assert sets_one_thread((ROOT / deck).read_text()), f"{deck} does not set num_threads=1"
