import ast
import importlib
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "python" / "kohma"
MODULES = sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem != "__init__")


def kohma_imports(source):
    """Modules of the package that a source imports anywhere, inside functions too."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.startswith("kohma."):
                    found.add(alias.name.split(".")[1])
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            if node.module == "kohma":
                found.update(alias.name for alias in node.names)
            elif node.module.startswith("kohma."):
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.ImportFrom) and node.level:
            raise AssertionError("relative import; the package uses absolute imports only")
    return found


def import_graph(sources):
    return {name: kohma_imports(text) & set(sources) - {name} for name, text in sources.items()}


def find_cycle(graph):
    """One import cycle as a list of modules that starts and ends on the same one, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                cycle = visit(other, path + [other])
                if cycle:
                    return cycle
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            cycle = visit(name, [name])
            if cycle:
                return cycle
    return None


def test_package_has_no_import_cycle():
    sources = {name: (PACKAGE / f"{name}.py").read_text() for name in MODULES}
    graph = import_graph(sources)
    assert "design" not in set().union(*graph.values()), "design.py is the top and nothing imports it"
    assert find_cycle(graph) is None, " -> ".join(find_cycle(graph))


@pytest.mark.parametrize("name", MODULES)
def test_every_module_imports(name):
    importlib.import_module(f"kohma.{name}")


def test_cycle_through_a_function_level_import_is_found():
    sources = {
        "loop": "from kohma.tuning import capacitors\n",
        "tuning": "def pull():\n    from kohma import loop\n",
        "plan": "",
    }
    assert find_cycle(import_graph(sources)) == ["loop", "tuning", "loop"]


def test_longer_cycle_is_found_and_a_chain_is_not():
    chain = {"a": "import kohma.b\n", "b": "from kohma import c\n", "c": "import math\n"}
    assert find_cycle(import_graph(chain)) is None
    looped = dict(chain, c="from kohma.a import thing\n")
    assert find_cycle(import_graph(looped)) == ["a", "b", "c", "a"]


def test_relative_import_fails():
    with pytest.raises(AssertionError, match="relative"):
        kohma_imports("from . import plan\n")
