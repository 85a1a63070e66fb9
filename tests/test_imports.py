"""Import circles in the belas package"""

import ast
from pathlib import Path

import pytest

from belas import ROOT

PACKAGE = ROOT / "belas"


class ImportError_(RuntimeError):
    pass


def modules(folder, package):
    """{module name: path} of every .py file under folder, named from package."""
    found = {}
    for path in sorted(Path(folder).rglob("*.py")):
        parts = list(path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join([package, *parts])] = path
    if not found:
        raise ImportError_(f"{folder} holds no module")
    return found


def imports(path, name, known):
    """Modules of known that a module imports anywhere in its text, function bodies included."""
    try:
        tree = ast.parse(Path(path).read_text(), str(path))
    except (OSError, SyntaxError, ValueError) as error:
        raise ImportError_(f"cannot read {path}: {error}") from None
    package = name if Path(path).name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")
                anchor = anchor[:len(anchor) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            targets = [base] + [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        for target in targets:
            # Importing a.b.c runs a and a.b first
            parts = target.split(".")
            for end in range(1, len(parts) + 1):
                prefix = ".".join(parts[:end])
                if prefix in known and prefix != name:
                    found.add(prefix)
    return found


def circles(folder, package):
    """Every import circle among the modules under folder, each as a list of names from its least name."""
    table = modules(folder, package)
    edges = {name: imports(path, name, table) for name, path in table.items()}

    found, state, stack = [], {}, []

    def visit(name):
        state[name] = "open"
        stack.append(name)
        for target in sorted(edges[name]):
            if state.get(target) == "open":
                ring = stack[stack.index(target):]
                start = ring.index(min(ring))
                ring = ring[start:] + ring[:start]
                if ring not in found:
                    found.append(ring)
            elif target not in state:
                visit(target)
        stack.pop()
        state[name] = "done"

    for name in sorted(edges):
        if name not in state:
            visit(name)
    return found


def write(folder, files):
    for name, text in files.items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_no_circle_through_the_benches():
    # Walk the whole package, so that a circle that leaves belas.bench and comes back is seen too
    print(f"walking {PACKAGE}")
    table = modules(PACKAGE, "belas")
    bench = [name for name in table if name.startswith("belas.bench.")]
    print(f"  {len(table)} modules, {len(bench)} of them in belas.bench")
    assert "belas.bench.conditions" in bench and "belas.bench.dq" in bench
    found = [ring for ring in circles(PACKAGE, "belas") if any(name.startswith("belas.bench") for name in ring)]
    for ring in found:
        print(f"  circle: {' -> '.join(ring + ring[:1])}")
    assert found == []


def test_conditions_check_imports_no_bench():
    table = modules(PACKAGE, "belas")
    benches = {"belas.bench.dq", "belas.bench.power", "belas.bench.upset", "belas.bench.column"}
    found = imports(table["belas.bench.conditions"], "belas.bench.conditions", table)
    print(f"belas.bench.conditions imports {sorted(found)}")
    assert not found & benches


def test_planted_circle_is_found(tmp_path):
    print("case: a imports b at the top and b imports a inside a function")
    write(tmp_path / "pkg", {"__init__.py": "", "a.py": "from pkg import b\n",
                             "b.py": "def later():\n    from pkg import a\n", "c.py": "import pkg.a\n"})
    found = circles(tmp_path / "pkg", "pkg")
    print(f"  {found}")
    assert found == [["pkg.a", "pkg.b"]]

    print("case: a circle of three through a relative import")
    write(tmp_path / "three", {"__init__.py": "", "a.py": "from . import b\n", "b.py": "from .c import x\n",
                               "c.py": "import three.a\nx = 1\n"})
    found = circles(tmp_path / "three", "three")
    print(f"  {found}")
    assert found == [["three.a", "three.b", "three.c"]]

    print("case: the same modules without the way back")
    write(tmp_path / "line", {"__init__.py": "", "a.py": "from line import b\n", "b.py": "import os\n"})
    assert circles(tmp_path / "line", "line") == []


def test_garbled_or_empty_package_fails(tmp_path):
    print("case: a module that does not parse")
    write(tmp_path / "bad", {"__init__.py": "", "a.py": "from bad import (\n"})
    with pytest.raises(ImportError_) as error:
        circles(tmp_path / "bad", "bad")
    print(f"  {error.value}")
    assert "a.py" in str(error.value)

    print("case: a folder with no module")
    (tmp_path / "empty").mkdir()
    with pytest.raises(ImportError_, match="holds no module"):
        circles(tmp_path / "empty", "empty")
