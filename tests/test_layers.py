# ==============================================================================
# test_layers.py
# Import layers of the simulation code
# ==============================================================================
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# Each package and the ones it may import; sarco and the standard library are open to all
BENEATH = {
    "sim": set(),
    "char": {"sim"},
    "benches": {"sim"},
    "study": {"sim"},
    "pool": {"char", "sim", "study"},
}
FILES = sorted(str(p.relative_to(ROOT)) for package in BENEATH for p in (ROOT / package).glob("*.py"))


def imported(text, package):
    """The project packages that a module's text imports, its own left out."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            names = [package if node.level else node.module]
        else:
            continue
        found |= {name.split(".")[0] for name in names} & set(BENEATH)
    return found - {package}


def test_reader_finds_every_form_of_import():
    text = ("import os\nfrom . import plan\nimport study.sweep\n"
            "def f():\n    from benches import eqlatch\n    import pool as p\n")
    assert imported(text, "char") == {"study", "benches", "pool"}


def test_every_package_has_modules():
    for package in BENEATH:
        assert any(name.startswith(package + "/") for name in FILES), package


@pytest.mark.parametrize("name", FILES)
def test_module_imports_only_what_lies_beneath_it(name):
    package = name.split("/")[0]
    assert imported((ROOT / name).read_text(), package) <= BENEATH[package]


def test_char_imports_neither_benches_nor_study():
    for name in FILES:
        if name.startswith("char/"):
            assert not imported((ROOT / name).read_text(), "char") & {"benches", "study"}, name


def test_sim_imports_no_other_layer():
    for name in FILES:
        if name.startswith("sim/"):
            assert not imported((ROOT / name).read_text(), "sim"), name
