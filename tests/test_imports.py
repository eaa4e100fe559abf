"""Import order of the library"""

import ast

import pytest

from conftest import ROOT

def module_name(path, top):
    parts = path.relative_to(top).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports_of(path, name, modules):
    """Modules of the library that a file imports, deferred imports in functions included."""
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rsplit(".", 1)[0]
            if node.level:
                target = f"{base}.{node.module}" if node.module else base
            else:
                target = node.module
            for alias in node.names:
                full = f"{target}.{alias.name}"
                found.add(full if full in modules else target)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return {module for module in found if module in modules and module != name}


def library_graph(top=ROOT):
    paths = {module_name(path, top): path for path in sorted((top / "sg13blocks").rglob("*.py"))}
    return {name: imports_of(path, name, paths) for name, path in paths.items()}


def circle(graph):
    """One import circle of the graph as a list of modules, or None when there is none."""
    state, trail = {}, []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[name] = "done"
        trail.pop()
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def test_the_library_imports_in_one_order():
    graph = library_graph()
    print(f"{len(graph)} modules, {sum(len(value) for value in graph.values())} imports")
    assert "sg13blocks.analysis.noise_table" in graph["sg13blocks.analysis.sizing"]
    found = circle(graph)
    assert found is None, f"import circle: {' -> '.join(found)}"


@pytest.mark.parametrize("deferred", [False, True], ids=["at_top", "in_a_function"])
def test_a_planted_circle_is_found(tmp_path, deferred):
    package = tmp_path / "sg13blocks"
    (package / "analysis").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "analysis" / "__init__.py").write_text("")
    (package / "analysis" / "low.py").write_text("import math\n")
    (package / "analysis" / "sizing.py").write_text("from . import noise_fit, low\n")
    back = ("def measure():\n    from .sizing import operate\n" if deferred
            else "from .sizing import operate\n")
    (package / "analysis" / "noise_fit.py").write_text(back)
    found = circle(library_graph(tmp_path))
    print(f"planted circle found as {found}")
    assert found is not None and set(found) == {"sg13blocks.analysis.sizing",
                                                "sg13blocks.analysis.noise_fit"}


def test_a_chain_is_no_circle():
    graph = {"a": {"b"}, "b": {"c"}, "c": set(), "d": {"a", "c"}}
    assert circle(graph) is None

