import ast
from pathlib import Path

import pytest

PACKAGE = "winplane.sizing"
FOLDER = Path(__file__).resolve().parent.parent / "winplane/sizing"


def imported(path, modules):
    """The modules of the package that one file imports, at the top or inside a function."""
    tree = ast.parse(path.read_text(), filename=str(path))
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            # a relative import counts from the package that holds the file
            anchor = PACKAGE.split(".")[:len(PACKAGE.split(".")) - node.level + 1] if node.level else []
            base = ".".join(anchor + ([node.module] if node.module else []))
            names += [base] + [f"{base}.{alias.name}" for alias in node.names]

    # "from winplane.sizing import x" runs __init__, which imports every module
    found = set()
    for name in names:
        if name == PACKAGE:
            found.add("__init__")
        elif name.startswith(PACKAGE + "."):
            found.add(name[len(PACKAGE) + 1:].split(".")[0])
    return found & modules


def import_graph(folder):
    paths = sorted(Path(folder).glob("*.py"))
    modules = {path.stem for path in paths}
    return {path.stem: imported(path, modules) for path in paths}


def cycle(graph):
    """One circle of imports, from a module back to itself, or None."""
    state = {}
    path = []

    def visit(node):
        state[node] = "open"
        path.append(node)
        for neighbour in sorted(graph.get(node, ())):
            if state.get(neighbour) == "open":
                return path[path.index(neighbour):] + [neighbour]
            if neighbour not in state:
                found = visit(neighbour)
                if found:
                    return found
        path.pop()
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


def plant(folder, files):
    for name, text in files.items():
        (folder / f"{name}.py").write_text(text)
    return import_graph(folder)


# the package itself

def test_sizing_has_no_import_circle():
    graph = import_graph(FOLDER)
    assert "faults" in graph["report"] and "text" in graph["faults"]
    found = cycle(graph)
    assert found is None, "import circle in winplane/sizing: " + " -> ".join(found)


# the finder on planted packages

def test_two_module_circle_is_found(tmp_path):
    graph = plant(tmp_path, {"a": "from winplane.sizing.b import x\n",
                             "b": "def f():\n    from winplane.sizing import a\n"})
    assert cycle(graph) == ["a", "b", "a"]


def test_three_module_circle_is_found(tmp_path):
    graph = plant(tmp_path, {"a": "import winplane.sizing.b\n",
                             "b": "from .c import y\n",
                             "c": "def f():\n    from winplane.sizing.a import z\n"})
    assert cycle(graph) == ["a", "b", "c", "a"]


def test_acyclic_package_passes(tmp_path):
    graph = plant(tmp_path, {"a": "from winplane.sizing.b import x\nfrom . import c\n",
                             "b": "import math\nfrom winplane.sizing.c import y\n",
                             "c": "from winplane.netlist import netlist\n"})
    assert graph == {"a": {"b", "c"}, "b": {"c"}, "c": set()}
    assert cycle(graph) is None


def test_module_that_does_not_parse_fails(tmp_path):
    with pytest.raises(SyntaxError):
        plant(tmp_path, {"a": "import math\n", "b": "def f(:\n"})
