# ==============================================================================
# test_latch.py
# Tests of the entropy latch and the vt layers
# ==============================================================================

import subprocess
import sys

import pytest

from conftest import CASES, ROOT, RULES, TEMPLATES, run
from sarco import symmetry
from sarco.errors import SarcoError
from sarco.rules import Rules
from sarco.template import Template

STK = ROOT / "cells/rng_eqlatch_1/rng_eqlatch_1.stk"
HPY = ROOT / ".venv-hdl21/bin/python"


@pytest.fixture(scope="module")
def latch_cdl(tmp_path_factory):
    """The latch's CDL for both libraries, written from its Hdl21 netlist as the build does."""
    if not HPY.exists():
        pytest.fail(f"{HPY} is missing: make it with `make venv` or .ci/run")
    out = tmp_path_factory.mktemp("cdl")
    for lib in ("sarco_a", "sarco_b"):
        subprocess.run([str(HPY), str(ROOT / "cells/rng_eqlatch_1/netlist.py"), "--lib", lib, "--out",
                        str(out / f"{lib}__rng_eqlatch_1.cdl")], check=True, cwd=ROOT)
    return out


def shapes_of(layout, a, b):
    """The symmetry test's input, from a Layout in memory."""
    import gdstk
    nets = {a: {}, b: {}}
    for r in layout.rects:
        if r.net in nets:
            nets[r.net].setdefault(r.layer, []).append(gdstk.rectangle((2 * r.x0, 2 * r.y0), (2 * r.x1, 2 * r.y1)))
    return nets


@pytest.mark.parametrize("tname", ["a", "b"])
def test_latch_compacts_mirrored_on_both_templates(latch_cdl, tname):
    lib = {"a": "sarco_a", "b": "sarco_b"}[tname]
    layout = run(STK, latch_cdl / f"{lib}__rng_eqlatch_1.cdl", tname=tname)
    assert layout.warnings == []
    rows, ok = symmetry.check(shapes_of(layout, "V1", "V2"), layout.mirror, "V1", "V2")
    assert ok, rows
    # V1 and V2 labelled in the top cell, so a faulted copy's extraction keeps their names
    assert {"V1", "V2"} <= {text for _, _, _, text in layout.labels}


@pytest.mark.parametrize("case, says", [
    ("latch/mirror_unknown_net.stk", "mirror_unknown_net.stk:10: mirror names V9, which is not a net"),
    ("latch/crossover_outside.stk", "crossover_outside.stk:11: crossover window 7..20 lies outside the cell's columns 0..18"),
])
def test_bad_mirror_and_crossover(latch_cdl, case, says):
    with pytest.raises(SarcoError) as e:
        run(CASES / case, latch_cdl / "sarco_b__rng_eqlatch_1.cdl")
    assert says in str(e.value)


def test_lvt_fold_at_w_min():
    layout = run(CASES / "fold/inv_1.stk", CASES / "fold/lvt_084.cdl", templates=CASES / "fold/templates.toml")
    assert sorted({r.y1 - r.y0 for r in layout.rects if r.layer == "diff"}) == [84]


def test_lvt_fold_5nm_under_w_min():
    with pytest.raises(SarcoError) as e:
        run(CASES / "fold/inv_1.stk", CASES / "fold/lvt_083.cdl", templates=CASES / "fold/templates.toml")
    assert "device mn (w = 0.830 um) cannot fold" in str(e.value) and "nfet_01v8_lvt's w_min 0.420" in str(e.value)


def test_lvtn_at_its_limit_from_vpwr_passes():
    t = Template(TEMPLATES, "b")
    assert t.height - t.lvtn[1] == Rules(RULES)("space", "lvtn_hvtp")
    t.check(Rules(RULES))


def test_lvtn_5nm_past_its_limit_fails():
    with pytest.raises(SarcoError) as e:
        Template(CASES / "templates/lvtn_past_limit.toml", "b").check(Rules(RULES))
    assert "lvtn_um" in str(e.value) and "lvtn.9" in str(e.value)


def test_a_run_mixing_lvt_and_hvt_is_refused():
    with pytest.raises(SarcoError) as e:
        run(CASES / "vt/mixed_run.stk", CASES / "vt/mixed.cdl")
    assert "mixed_run.stk:4: the diffusion run of columns 0..4 mixes lvt and other devices" in str(e.value)


def gap(a, b):
    return max(b.x0 - a.x1, a.x0 - b.x1)


def test_vt_layers_keep_their_rules_and_the_sides():
    r = Rules(RULES)
    layout = run(CASES / "vt/mixed.stk", CASES / "vt/mixed.cdl")
    lvtn = [x for x in layout.rects if x.layer == "lvtn"]
    hvtp = [x for x in layout.rects if x.layer == "hvtp"]
    assert len(lvtn) >= 1 and len(hvtp) == 1
    h = hvtp[0]
    t = Template(TEMPLATES, "b")
    # beside lvt, hvtp is an island that stops lvtn.9 short of the row edge, as lvtn does
    assert h.x0 == 0 and h.y1 == t.lvtn[1] and t.height - h.y1 == r("space", "lvtn_hvtp")
    assert min(gap(h, l) for l in lvtn) >= r("space", "lvtn_hvtp")
    assert layout.width - max(l.x1 for l in lvtn) >= r("space", "lvtn_hvtp")      # lvtn.9 to a neighbour's hvtp
    gates = [x for x in layout.rects if x.layer == "poly" and x.x1 - x.x0 in (30, 70)]
    hvt = [g for g in gates if g.x1 - g.x0 == 30]
    lvt = [g for g in gates if g.x1 - g.x0 == 70]
    # lvtn.9 (Magic): an lvt FET 0.74 um from an hvt pfet, and from the cell's side
    assert min(gap(a, b) for a in hvt for b in lvt) >= r("space", "lvt_hvt_fet")
    assert layout.width - max(g.x1 for g in lvt) >= r("space", "lvt_hvt_fet")
