# ==============================================================================
# test_make.py
# Make's dry run on a clean tree
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def clean_tree(tmp_path):
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, files.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = tmp_path / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return tmp_path


@pytest.mark.parametrize("goals", [[], ["lib-a", "lib-b"], ["char"], ["views"]])
def test_every_file_has_a_rule_on_an_empty_build(clean_tree, goals):
    assert not (clean_tree / "build").exists()
    run = subprocess.run(["make", "-n", *goals], cwd=clean_tree, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "No rule to make target" not in run.stderr
    assert "sarco compact" in run.stdout


def test_a_missing_source_stops_the_dry_run(clean_tree):
    (clean_tree / "cells" / "inv_1" / "inv_1.stk").unlink()
    run = subprocess.run(["make", "-n"], cwd=clean_tree, capture_output=True, text=True)
    assert run.returncode != 0 and "No rule to make target" in run.stderr
