# ==============================================================================
# conftest.py
# Shared paths and a compaction helper for the tests
# ==============================================================================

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
    nl = None if st.tapcell else netlist.read(cdl, f"{t.library}__{st.cell}")
    return compact.compact(st, nl, t, Rules(rules), **kw)


@pytest.fixture
def cases():
    return CASES
