# ------------------------------------------------------------------------------------------------
# test_imports.py: the package's import graph has no cycle
# ------------------------------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "blueprint_cells"


# ---------------------------------------------------------------- import graph

def modules(package):
    """{dotted name: path} of every module in the package folder."""
    if not (package / "__init__.py").is_file():
        raise FileNotFoundError(f"{package} is not a package")
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(package.parent).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def targets(name, path, found, node):
    """The package's modules that one import statement of module name loads."""
    if isinstance(node, ast.Import):
        wanted = [alias.name for alias in node.names]
    else:
        base = []
        if node.level:
            # A package's own __init__ counts as level 1 of itself.
            base = name.split(".")
            base = base[:len(base) - node.level + (path.name == "__init__.py")]
        base = ".".join(base + ([node.module] if node.module else []))
        wanted = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in found else base for alias in node.names]
    loaded = set()
    for target in wanted:
        while target and target not in found:
            target = target.rpartition(".")[0]
        if not target:
            continue
        loaded.add(target)
        # Packages on the way in are loaded too, except the importer's own, which are loading already.
        parts = target.split(".")
        for k in range(1, len(parts)):
            package = ".".join(parts[:k])
            if package in found and not (name == package or name.startswith(package + ".")):
                loaded.add(package)
    return loaded


def graph(package):
    """({module: modules it imports}, [(module, line, target)] of imports inside functions)."""
    found = modules(package)
    edges, inside = {}, []
    for name, path in found.items():
        tree = ast.parse(path.read_text(), str(path))
        edges[name] = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                edges[name] |= targets(name, path, found, node)
        for function in ast.walk(tree):
            if isinstance(function, (ast.FunctionDef, ast.AsyncFunctionDef)):
                for node in ast.walk(function):
                    if isinstance(node, (ast.Import, ast.ImportFrom)):
                        inside += [(name, node.lineno, t) for t in sorted(targets(name, path, found, node))]
    return edges, inside


def cycle(edges):
    """The modules of one import cycle, first one repeated at the end, or []."""
    state, path = {}, []
    def visit(node):
        state[node] = "open"
        path.append(node)
        for other in sorted(edges[node]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[node] = "done"
        path.pop()
        return []
    for node in sorted(edges):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return []


def reach(edges, start):
    seen, todo = set(), [start]
    while todo:
        for other in edges[todo.pop()] - seen:
            seen.add(other)
            todo.append(other)
    return seen


# ---------------------------------------------------------------- the package

def test_package_has_no_import_cycle():
    edges, _ = graph(PACKAGE)
    assert "blueprint_cells.groups" in edges and edges["blueprint_cells.groups"]
    assert cycle(edges) == [], " -> ".join(cycle(edges))


def test_package_imports_only_at_module_level():
    _, inside = graph(PACKAGE)
    assert inside == []


def test_layout_helpers_sit_below_the_primitives():
    edges, _ = graph(PACKAGE)
    below = reach(edges, "blueprint_cells.layout")
    assert not [m for m in below if m.startswith("blueprint_cells.primitives")]
    assert "blueprint_cells.layout" in reach(edges, "blueprint_cells.primitives.guard_ring")


# ---------------------------------------------------------------- planted trees

def tree(root, files):
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root / "pkg"


def test_a_planted_cycle_is_found(tmp_path):
    package = tree(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from . import b\n",
                              "pkg/sub/__init__.py": "", "pkg/sub/b.py": "",
                              "pkg/b.py": "def late():\n    from .sub.c import x\n",
                              "pkg/sub/c.py": "from ..a import y\n"})
    edges, inside = graph(package)
    assert cycle(edges) == ["pkg.a", "pkg.b", "pkg.sub.c", "pkg.a"]
    assert inside == [("pkg.b", 2, "pkg.sub"), ("pkg.b", 2, "pkg.sub.c")]


def test_a_package_loading_its_own_modules_is_no_cycle(tmp_path):
    package = tree(tmp_path, {"pkg/__init__.py": "from . import a\n", "pkg/a.py": "from .b import x\nimport pkg.b\n",
                              "pkg/b.py": "import os\nfrom pkg import sub\n", "pkg/sub/__init__.py": ""})
    edges, inside = graph(package)
    assert edges == {"pkg": {"pkg.a"}, "pkg.a": {"pkg.b"}, "pkg.b": {"pkg.sub"}, "pkg.sub": set()}
    assert cycle(edges) == [] and inside == []


def test_a_module_importing_its_own_package_closes_a_cycle(tmp_path):
    package = tree(tmp_path, {"pkg/__init__.py": "from .a import x\n", "pkg/a.py": "from . import y\n"})
    assert cycle(graph(package)[0]) == ["pkg", "pkg.a", "pkg"]


def test_a_garbled_or_missing_package_fails(tmp_path):
    package = tree(tmp_path, {"pkg/__init__.py": "", "pkg/a.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        graph(package)
    with pytest.raises(FileNotFoundError):
        graph(tmp_path / "nothing")
