import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def module_name(path, top):
    parts = list(path.relative_to(top.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def import_graph(top):
    """Modules of the package in folder top and the package modules each imports, in functions too."""
    files = {module_name(path, top): path for path in sorted(top.rglob("*.py"))}
    graph = {}
    for name, path in files.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parent = package.split(".")[:len(package.split(".")) - node.level + 1]
                    base = ".".join(parent + ([node.module] if node.module else []))
                for alias in node.names:
                    targets.add(f"{base}.{alias.name}" if f"{base}.{alias.name}" in files else base)
        graph[name] = sorted(target for target in targets if target in files and target != name)
    return graph


def cycles(graph):
    """Every import circle as a list of modules, first module repeated at the end."""
    found, state = [], {}

    def visit(name, trail):
        state[name] = "open"
        for target in graph[name]:
            if state.get(target) == "open":
                found.append(trail[trail.index(target):] + [target])
            elif target not in state:
                visit(target, trail + [target])
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            visit(name, [name])
    return found


def write(folder, files):
    for name, text in files.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return folder


def test_package_has_no_import_circle():
    graph = import_graph(ROOT / "wucml")
    assert "wucml.kit" in graph["wucml.stick"] and "wucml.kit" in graph["wucml.build"]
    assert cycles(graph) == [], "import circles: " + "; ".join(" -> ".join(circle) for circle in cycles(graph))


def test_planted_circle_inside_a_function_is_named(tmp_path):
    top = write(tmp_path / "pkg", {
        "__init__.py": "",
        "first.py": "from .second import thing\n",
        "second.py": "def thing():\n    from . import first\n",
        "inner/__init__.py": "",
        "inner/third.py": "from ..first import thing\n",
    })
    assert cycles(import_graph(top)) == [["pkg.first", "pkg.second", "pkg.first"]]


@pytest.mark.parametrize("text", ["import pkg.inner.third\n", "from pkg.inner import third\n",
                                  "from .inner.third import name\n", "from .inner import third as renamed\n"])
def test_planted_circle_through_a_subpackage_is_found(tmp_path, text):
    top = write(tmp_path / "pkg", {
        "__init__.py": "",
        "first.py": text,
        "inner/__init__.py": "",
        "inner/third.py": "from .. import first\n",
    })
    assert cycles(import_graph(top)) == [["pkg.first", "pkg.inner.third", "pkg.first"]]


def test_package_importing_its_own_module_is_no_circle(tmp_path):
    top = write(tmp_path / "pkg", {
        "__init__.py": "def load():\n    import pkg.first\n",
        "first.py": "import os\nfrom . import second\n",
        "second.py": "",
    })
    assert import_graph(top) == {"pkg": ["pkg.first"], "pkg.first": ["pkg.second"], "pkg.second": []}
    assert cycles(import_graph(top)) == []


def test_garbled_module_fails(tmp_path):
    top = write(tmp_path / "pkg", {"__init__.py": "", "first.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        import_graph(top)
