# ==============================================================================
# test_latch.py
# Tests of the entropy latch and the vt layers
# ==============================================================================

import math
import re
import subprocess
import sys

import gdstk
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


# ------------------------------------------------------------------------------
# vt layers
# ------------------------------------------------------------------------------

MIXED = {"a": CASES / "vt/mixed_a.cdl", "b": CASES / "vt/mixed.cdl"}


def lvtn_top_at(tmp_path, tname, top_um):
    """The project's templates with template tname's lvtn ending at top_um."""
    head, sep, rest = TEMPLATES.read_text().partition(f"\n[{tname}]\n")
    rest, n = re.subn(r"^(lvtn_um\s*=\s*\[[0-9.]+, )[0-9.]+\]", rf"\g<1>{top_um}]", rest, count=1, flags=re.M)
    assert sep and n == 1
    path = tmp_path / "templates.toml"
    path.write_text(head + sep + rest)
    return path


@pytest.mark.parametrize("tname, top_um", [("a", 2.15), ("b", 3.51)])
def test_lvtn_at_its_limit_under_the_hvtp_bar_compacts(tmp_path, tname, top_um):
    r = Rules(RULES)
    path = lvtn_top_at(tmp_path, tname, top_um)
    t = Template(path, tname)
    width = r("width", "hvtp")
    assert t.lvtn[1] + r("space", "lvtn_hvtp") + width == t.height + width // 2
    layout = run(CASES / "vt/mixed.stk", MIXED[tname], templates=path, tname=tname)
    bar = [h for h in layout.rects if h.layer == "hvtp" and (h.x0, h.x1) == (0, layout.width)]
    assert [(h.y0, h.y1) for h in bar] == [(t.height - width // 2, t.height + width // 2)]
    assert bar[0].y0 - t.lvtn[1] == r("space", "lvtn_hvtp")


@pytest.mark.parametrize("tname, top_um", [("a", 2.155), ("b", 3.515)])
def test_lvtn_5nm_past_its_limit_is_refused(tmp_path, tname, top_um):
    path = lvtn_top_at(tmp_path, tname, top_um)
    with pytest.raises(SarcoError) as e:
        run(CASES / "vt/mixed.stk", MIXED[tname], templates=path, tname=tname)
    msg = str(e.value)
    assert f"[{tname}] lvtn_um" in msg and "lvtn.9" in msg and "hvtp.1" in msg


def test_a_run_mixing_lvt_and_hvt_is_refused():
    with pytest.raises(SarcoError) as e:
        run(CASES / "vt/mixed_run.stk", CASES / "vt/mixed.cdl")
    assert "mixed_run.stk:4: the diffusion run of columns 0..4 mixes lvt and other devices" in str(e.value)


def gap(a, b):
    return max(b.x0 - a.x1, a.x0 - b.x1)


def distance(a, b):
    dx = max(0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def uncovered(box, rects):
    """The part of box, (x0, y0, x1, y1), that no rect covers."""
    cover = [gdstk.rectangle((h.x0, h.y0), (h.x1, h.y1)) for h in rects]
    return gdstk.boolean(gdstk.rectangle(box[:2], box[2:]), cover, "not")


@pytest.mark.parametrize("tname", ["a", "b"])
def test_vt_layers_keep_their_rules_and_the_sides(tname):
    r = Rules(RULES)
    t = Template(TEMPLATES, tname)
    layout = run(CASES / "vt/mixed.stk", MIXED[tname], tname=tname)
    W, H = layout.width, t.height
    lvtn = [x for x in layout.rects if x.layer == "lvtn"]
    hvtp = [x for x in layout.rects if x.layer == "hvtp"]
    assert lvtn and hvtp
    width, top = r("width", "hvtp"), t.height + r("width", "hvtp") // 2

    # hvtp from side to side along VPWR, and down to the kit's band at each side
    assert uncovered((0, H - width // 2, W, top), hvtp) == []
    assert uncovered((0, t.hvtp[0], width, top), hvtp) == []
    assert uncovered((W - width, t.hvtp[0], W, top), hvtp) == []
    assert max(h.y1 for h in hvtp) == top

    # lvtn.9 to every hvtp and to a neighbour's at the side
    assert min(distance(h, l) for h in hvtp for l in lvtn) >= r("space", "lvtn_hvtp")
    assert W - max(l.x1 for l in lvtn) >= width + r("space", "lvtn_hvtp")
    gates = [x for x in layout.rects if x.layer == "poly" and x.x1 - x.x0 in (30, 70)]
    hvt = [g for g in gates if g.x1 - g.x0 == 30]
    lvt = [g for g in gates if g.x1 - g.x0 == 70]
    # lvtn.9 (Magic): an lvt FET 0.74 um from an hvt pfet, and from the cell's side
    assert min(gap(a, b) for a in hvt for b in lvt) >= r("space", "lvt_hvt_fet")
    assert W - max(g.x1 for g in lvt) >= r("space", "lvt_hvt_fet")
    # the hvt pfet stands at the P band's top, as in a cell without lvt devices
    assert max(d.y1 for d in layout.rects if d.layer == "diff" and d.x1 <= min(l.x0 for l in lvtn)) == t.pband[1]
