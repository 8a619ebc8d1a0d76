import ast
import pathlib
import subprocess
import sys

import pytest

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "punvo"


def module_name(path, package=PACKAGE):
    parts = list(path.relative_to(package.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def modules(package=PACKAGE):
    return {module_name(path, package): path for path in sorted(package.rglob("*.py"))}


def imported(path, name, known):
    """Modules of the package that a module's source imports anywhere, in a function or not."""
    tree = ast.parse(path.read_text(), filename=str(path))
    is_package = path.name == "__init__.py"
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                # relative to the module's own package
                base = name.split(".")
                base = base[:len(base) - node.level + (1 if is_package else 0)]
                stem = ".".join(base + ([node.module] if node.module else []))
            else:
                stem = node.module
            # "from a import b" imports the module a.b where there is one
            targets = [f"{stem}.{alias.name}" if f"{stem}.{alias.name}" in known else stem for alias in node.names]
        else:
            continue
        found.update(target for target in targets if target in known and target != name)
    return found


def import_graph(package=PACKAGE):
    known = modules(package)
    return {name: imported(path, name, known) for name, path in known.items()}


def find_cycle(graph):
    """One import cycle as a list of module names that starts and ends on the same one, or None."""
    state = {}
    trail = []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for target in sorted(graph.get(name, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                cycle = visit(target)
                if cycle:
                    return cycle
        trail.pop()
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            cycle = visit(name)
            if cycle:
                return cycle
    return None


# IMPORT GRAPH

def test_no_module_imports_one_that_imports_it_back():
    cycle = find_cycle(import_graph())
    assert cycle is None, "import cycle: " + " -> ".join(cycle)


def test_blocks_import_no_bench_and_no_model():
    graph = import_graph()
    assert not {target for target in graph["punvo.blocks"] if target.startswith("punvo.benches")}
    assert "punvo.model" not in graph["punvo.blocks"]
    assert "punvo.tables" not in graph["punvo.blocks"]
    for name in ("punvo.model", "punvo.tables"):
        assert not {target for target in graph[name] if target.startswith("punvo.benches")}, name


@pytest.mark.parametrize("name", sorted(modules()))
def test_module_imports_alone(name):
    result = subprocess.run([sys.executable, "-c", f"import {name}"], cwd=PACKAGE.parent,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


# CYCLE FINDER

def write_package(root, sources):
    package = root / "pkg"
    for name, text in sources.items():
        path = package / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for folder in [package] + [path for path in package.rglob("*") if path.is_dir()]:
        (folder / "__init__.py").touch()
    return package


def test_finds_a_long_cycle_through_a_function(tmp_path):
    package = write_package(tmp_path, {
        "a.py": "from pkg import b\n",
        "b.py": "import pkg.sub.c\n",
        "sub/c.py": "def f():\n    from pkg import a\n",
    })
    cycle = find_cycle(import_graph(package))
    assert cycle is not None
    assert cycle[0] == cycle[-1]
    assert set(cycle) == {"pkg.a", "pkg.b", "pkg.sub.c"}


def test_finds_a_relative_cycle(tmp_path):
    package = write_package(tmp_path, {
        "sub/c.py": "from . import d\n",
        "sub/d.py": "from .c import value\n",
    })
    assert set(find_cycle(import_graph(package))) == {"pkg.sub.c", "pkg.sub.d"}


def test_one_way_imports_pass(tmp_path):
    package = write_package(tmp_path, {
        "a.py": "from pkg import b, c\nimport numpy\n",
        "b.py": "from pkg.c import value\n",
        "c.py": "value = 1\n",
    })
    graph = import_graph(package)
    assert graph["pkg.a"] == {"pkg.b", "pkg.c"}
    assert find_cycle(graph) is None


def test_source_that_does_not_parse_fails(tmp_path):
    package = write_package(tmp_path, {"a.py": "from pkg import (b\n"})
    with pytest.raises(SyntaxError):
        import_graph(package)
