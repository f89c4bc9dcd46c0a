"""Imports of the package run one way: no module imports itself round a circle, and the shared machinery imports
no block's module (only the registry rioloop.blocks, which looks a block's facts up by name)."""

import ast
from pathlib import Path

import pytest

from rioloop import ROOT

SHARED = ("sim", "layout", "extract", "checks", "views")


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def import_graph(root, package="rioloop"):
    """{module: {modules it imports from the package}}, over every import statement, those inside functions too."""
    files = sorted((Path(root) / package).rglob("*.py"))
    if not files:
        raise FileNotFoundError(f"no modules of {package} under {root}")
    names = {module_name(path, root) for path in files}
    graph = {}
    for path in files:
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level:
                raise ValueError(f"{path}: relative import; the package imports by full name")
            if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == package:
                for alias in node.names:
                    full = f"{node.module}.{alias.name}"
                    found.add(full if full in names else node.module)
            elif isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names if alias.name.split(".")[0] == package}
        name = module_name(path, root)
        graph[name] = found - {name}
    return graph


def circles(graph):
    """Every import circle, each as the list of its modules, the first repeated at the end."""
    found, done = [], set()

    def visit(name, path):
        for target in sorted(graph.get(name, ())):
            if target in path:
                found.append(path[path.index(target):] + [target])
            elif target not in done:
                visit(target, path + [target])
        done.add(name)

    for name in sorted(graph):
        if name not in done:
            visit(name, [name])
    return found


def upward(graph, package="rioloop"):
    """(module, block module) where a shared module imports a block's module."""
    shared = tuple(f"{package}.{name}" for name in SHARED)
    return sorted((name, target) for name, targets in graph.items() if name.startswith(shared)
                  for target in targets if target.startswith(f"{package}.blocks."))


def test_package_has_no_circle_and_imports_one_way():
    graph = import_graph(ROOT)
    print(f"{len(graph)} modules, {sum(map(len, graph.values()))} imports within the package")
    assert "rioloop.blocks.pwl_cell.measure" in graph and "rioloop.blocks.pwl_cell.model" in graph
    assert circles(graph) == []
    assert upward(graph) == []


def write(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_planted_circle_is_found(tmp_path):
    root = write(tmp_path, {"rioloop/__init__.py": "", "rioloop/sim/__init__.py": "",
                            "rioloop/sim/a.py": "from rioloop.sim import b\n",
                            "rioloop/sim/b.py": "def f():\n    from rioloop.sim.a import g\n"})
    found = circles(import_graph(root))
    print(found)
    assert found == [["rioloop.sim.a", "rioloop.sim.b", "rioloop.sim.a"]]


def test_shared_module_importing_a_block_is_found(tmp_path):
    root = write(tmp_path, {"rioloop/__init__.py": "", "rioloop/blocks/__init__.py": "",
                            "rioloop/blocks/cell/__init__.py": "NAME = 'cell'\n",
                            "rioloop/blocks/cell/model.py": "from rioloop.sim import a\n",
                            "rioloop/sim/__init__.py": "",
                            "rioloop/sim/a.py": "from rioloop.blocks import cell\n"})
    graph = import_graph(root)
    assert circles(graph) == []
    assert upward(graph) == [("rioloop.sim.a", "rioloop.blocks.cell")]


def test_relative_import_and_missing_package_fail(tmp_path):
    write(tmp_path, {"rioloop/__init__.py": "", "rioloop/a.py": "from . import b\n", "rioloop/b.py": ""})
    with pytest.raises(ValueError, match="relative import"):
        import_graph(tmp_path)
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path / "absent")
