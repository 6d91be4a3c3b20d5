import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "quadrant"
BENCHES = {"bench", "blocks", "loop", "mismatch", "tuning"}


def imported(source, modules):
    """The package's modules that a source imports, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names if alias.name.startswith("quadrant.")]
            found |= {name.split(".")[1] for name in names}
        elif isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module:
                found.add(node.module.split(".")[0])
            elif node.level == 1 or node.module == "quadrant":
                found |= {alias.name for alias in node.names}
            elif node.level == 0 and node.module and node.module.startswith("quadrant."):
                found.add(node.module.split(".")[1])
    return found & set(modules)


def package_graph(folder=PACKAGE):
    sources = {path.stem: path.read_text() for path in sorted(Path(folder).glob("*.py"))}
    return {name: imported(source, sources) for name, source in sources.items()}


def find_cycle(graph):
    """One cycle of the graph as a list of nodes that starts and ends on the same node, or None."""
    state, trail = {}, []

    def visit(node):
        state[node] = "open"
        trail.append(node)
        for following in sorted(graph.get(node, ())):
            if state.get(following) == "open":
                return trail[trail.index(following):] + [following]
            if following not in state:
                found = visit(following)
                if found:
                    return found
        state[node] = "done"
        trail.pop()
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


def reached(graph, start):
    seen, waiting = set(), [start]
    while waiting:
        for following in graph.get(waiting.pop(), ()):
            if following not in seen:
                seen.add(following)
                waiting.append(following)
    return seen


# KNOWN ANSWERS

def test_a_cycle_is_reported():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    cycle = find_cycle(graph)
    assert cycle[0] == cycle[-1] and set(cycle) == {"a", "b", "c"}
    assert find_cycle({"a": {"a"}}) == ["a", "a"]


def test_a_graph_without_cycle_passes():
    assert find_cycle({"a": {"b", "c"}, "b": {"c"}, "c": set(), "d": {"a", "c"}}) is None


def test_every_import_form_is_read():
    source = """
import numpy as np
import quadrant.spice
from . import measure, model as loop_model
from .run import Run
from quadrant import params
from quadrant.plant import Plant


def later():
    from . import jitter
    from .ring import loop_point
"""
    modules = {"spice", "measure", "model", "run", "params", "plant", "jitter", "ring", "tail"}
    assert imported(source, modules) == modules - {"tail"}


# PACKAGE

def test_the_package_has_no_import_cycle():
    graph = package_graph()
    assert {"run", "ring", "blocks", "loop", "bench"} <= set(graph)
    cycle = find_cycle(graph)
    assert cycle is None, "import cycle: " + " -> ".join(cycle or [])


def test_plots_estimates_and_blocks_reach_no_bench():
    graph = package_graph()
    for name in ("plots", "datasheet", "iq_split", "jitter", "supply", "run", "ring", "trim", "tail", "pump", "paths"):
        assert not reached(graph, name) & BENCHES, name
    assert reached(graph, "run") <= {"spice", "measure"}
