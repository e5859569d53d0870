# ==============================================================================
# conftest.py
# Shared paths, compaction and the kit's DRC for the tests
# ==============================================================================

import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

from sarco import compact, netlist, stick
from sarco.rules import Rules
from sarco.template import Template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TEMPLATES = ROOT / "templates" / "templates.toml"
RULES = ROOT / "rules" / "sky130.toml"


def run(stk, cdl=None, templates=TEMPLATES, rules=RULES, tname="b", **kw):
    st = stick.parse(stk)
    t = Template(templates, tname)
    nl = None if st.tapcell or st.fill else netlist.read(cdl, f"{t.library}__{st.cell}")
    return compact.compact(st, nl, t, Rules(rules), **kw)


@pytest.fixture
def cases():
    return CASES


# ------------------------------------------------------------------------------
# Kit cells and DRC decks
# ------------------------------------------------------------------------------
def kit_root():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, and the kit's cells and DRC deck are needed")
    return Path(os.environ["PDK_ROOT"]) / "sky130A"


def width(cell):
    """The cell's width from its standard-cell area (81/4), which the kit's tap has and its boundary layer not."""
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (81, 4)]
    return round(max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes), 3)


def run_deck(deck, layout, report, top):
    """Rule names of a KLayout deck, the item count of each violated rule, and each item's x span in um."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, and the DRC deck can't run")
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={layout}", "-rd", f"report={report}",
           "-rd", f"top_cell={top}", "-rd", f"topcell={top}", "-rd", "thr=1",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    done = subprocess.run(cmd, cwd=report.parent, capture_output=True, text=True)
    if done.returncode or not report.exists():
        pytest.fail(f"{deck.name} did not finish (exit {done.returncode}): {done.stderr[-2000:]}")
    root = ET.parse(report).getroot()
    rules = {c.findtext("name") for c in root.find("categories").iter("category")}
    counts, items = {}, []
    for item in root.iter("item"):
        rule = item.findtext("category").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
        text = " ".join(v.text or "" for v in item.iter("value"))
        xs = [float(x) for x in re.findall(r"(-?[\d.]+),-?[\d.]+", text)]
        items.append((rule, (min(xs), max(xs)) if xs else None))
    return rules, counts, items
