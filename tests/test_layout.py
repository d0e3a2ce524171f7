"""The package's floors: every import runs down, and no stage imports another stage."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "abvar"

FLOORS = {
    "ground": ("kit", "cells", "spice", "resultfile", "pending", "mission", "corners", "chains", "stascript",
               "sampleplan"),
    "decks and tables": ("arcdecks", "libtables"),
    "shared models": ("laws", "sampledecks", "aocvtables", "chainsta", "chaindecks", "pathsearch"),
    "stages": ("vth", "sweep", "alpha_power", "power", "thermal", "characterise", "montecarlo", "sections", "pocv",
               "coverage", "grid", "budget", "opensta", "aocv", "paths", "derate_check"),
    "writers": ("liberty", "reports"),
    "command": ("cli",),
}
LEVEL = {module: level for level, modules in enumerate(FLOORS.values()) for module in modules}


def package_imports(folder):
    """Each module's imports of other modules of the package, at any depth of its code."""
    found = {}
    for path in sorted(folder.glob("*.py")):
        if path.stem == "__init__":
            continue
        names = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                names |= {node.module.split(".")[0]} if node.module else {alias.name for alias in node.names}
        found[path.stem] = names
    return found


def upward(imports, level=LEVEL):
    """Imports that do not run down: to an unknown module, to the same floor above the ground, or up."""
    wrong = []
    for module, names in imports.items():
        for name in sorted(names):
            if module not in level or name not in level:
                wrong.append(f"{module} -> {name} (not on a floor)")
            elif level[name] > level[module] or (level[name] == level[module] and level[module] > 0):
                wrong.append(f"{module} -> {name}")
    return wrong


def test_every_module_has_a_floor():
    assert sorted(package_imports(PACKAGE)) == sorted(LEVEL)


def test_every_import_runs_down():
    assert upward(package_imports(PACKAGE)) == []


@pytest.mark.parametrize("imports, wrong", [
    ({"pocv": {"montecarlo"}}, ["pocv -> montecarlo"]),
    ({"montecarlo": {"pocv"}}, ["montecarlo -> pocv"]),
    ({"liberty": {"pocv"}}, []),
    ({"libtables": {"coverage"}}, ["libtables -> coverage"]),
    ({"sampledecks": {"laws"}}, ["sampledecks -> laws"]),
    ({"spice": {"kit"}, "kit": {"cells"}}, []),
    ({"pocv": {"nomodule"}}, ["pocv -> nomodule (not on a floor)"]),
], ids=["stage to stage", "the other way", "writer to stage", "up two floors", "same floor", "ground",
        "unknown module"])
def test_upward_finds_each_kind(imports, wrong):
    assert upward(imports) == wrong


def test_imports_inside_functions_count(tmp_path):
    (tmp_path / "coverage.py").write_text("def run():\n    from . import pocv\n    return pocv\n")
    assert upward(package_imports(tmp_path)) == ["coverage -> pocv"]
