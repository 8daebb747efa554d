import ast

from chril.common import ROOT


def imports(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "chril":
                names.update(alias.name for alias in node.names)
            elif node.module.startswith("chril."):
                names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("chril."))
    return names


def graph():
    modules = {path.stem: path for path in (ROOT / "chril").glob("*.py")}
    return {name: imports(path) & set(modules) for name, path in modules.items()}


def cycle(edges):
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(edges[node]):
            if state.get(target) == "open":
                return trail + [node, target]
            if target not in state:
                found = visit(target, trail + [node])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [])
            if found:
                return found
    return None


def test_finds_a_planted_cycle():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) is not None
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_package_has_no_import_cycle():
    edges = graph()
    assert {"calibration", "fitting", "loop", "model", "pump"} <= set(edges)
    assert "pump" in edges["loop"]
    assert cycle(edges) is None, f"import cycle {cycle(edges)}"
