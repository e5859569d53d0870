# ==============================================================================
# test_channel.py
# Tests of rail straps, contact heights, split gates, horizontal poly
# ==============================================================================

import re
from types import SimpleNamespace

import gdstk
import pytest

from conftest import CASES, RULES, TEMPLATES
from sarco import compact, netlist, stick
from sarco.compact.common import Layout, Rect
from sarco.compact.draw import DrawStage
from sarco.errors import SarcoError
from sarco.rules import Rules
from sarco.template import Template

R = Rules(RULES)
TRIM = CASES / "trim"
STAGGER = CASES / "stagger"
SPLIT = CASES / "split"
CINV = SPLIT / "cinv_1.stk"
HPOLY = CASES / "hpoly"
STEP = CASES / "step"


def compactor(stk, cdl, tname="b", templates=TEMPLATES, cell=None, rules=None):
    """The compactor after its run, so that a test sees its contacts as well as the layout."""
    st = stick.parse(stk)
    t = Template(templates, tname)
    c = compact.Compactor(st, netlist.read(cdl, f"{t.library}__{cell or st.cell}"), t, Rules(rules) if rules else R)
    return c, c.run()


def union(rects):
    return gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects], [], "or")


def pad_y0(c, pc):
    """Bottom of the contact's li1 pad, li.5 and 0.01 um below its licon."""
    return pc.y - c.lic_half - R("enclosure", "li1_licon_end") - 2


def boxes(layout, layer, net):
    return [r for r in layout.rects if r.layer == layer and r.net == net]


# ------------------------------------------------------------------------------
# Rail straps
# ------------------------------------------------------------------------------

def template_a_row_at(tmp_path, row_um):
    """The project's templates with A's N band 10 nm lower, its poly contact row and npc band moved to
    row_um, and its P band starting at 1.55 um, licon.9 + psdm.5a above a row at 1.23 um. A P band
    any higher would leave no room for an lvt pfet of w_min under lvtn, which the template check
    refuses."""
    text, nbands = re.subn(r"^nband_um\s*=\s*\[0\.235, 0\.885\]", "nband_um = [0.225, 0.875]",
                           TEMPLATES.read_text(), count=1, flags=re.M)
    text, bands = re.subn(r"^pband_um\s*=\s*\[1\.485, 2\.485\]", "pband_um = [1.55, 2.485]", text, count=1, flags=re.M)
    text, rows = re.subn(r"^pc_rows_um\s*=\s*\[1\.16\]", f"pc_rows_um = [{row_um}]", text, count=1, flags=re.M)
    text, npcs = re.subn(r"^npc_um\s*=\s*\[0\.975, 1\.345\]",
                         f"npc_um = [{row_um - 0.185:.3f}, {row_um + 0.185:.3f}]", text, count=1, flags=re.M)
    assert nbands == bands == rows == npcs == 1
    path = tmp_path / "templates.toml"
    path.write_text(text)
    return path


# inv_1's VGND strap stands exactly li.3 below the contact's pad with the row at 1.23 um
def test_a_rail_strap_li3_below_the_pad_is_left_as_it_is(tmp_path):
    c, _ = compactor(TRIM / "inv_1.stk", TRIM / "inv_a.cdl", "a", template_a_row_at(tmp_path, 1.23))
    assert c.licons[("n", 0)] == [76, 144] and c.strap[("n", 0)] == (0, 177)
    assert pad_y0(c, c.pcs[0]) - c.strap[("n", 0)][1] == R("space", "li1")


def test_a_rail_strap_5nm_into_li3_is_trimmed_and_the_gate_packs_at_licon11(tmp_path):
    c, _ = compactor(TRIM / "inv_1.stk", TRIM / "inv_a.cdl", "a", template_a_row_at(tmp_path, 1.225))
    assert pad_y0(c, c.pcs[0]) - c.strap[("n", 0)][1] >= R("space", "li1")
    assert len(c.licons[("n", 0)]) == 2
    licon11 = R("space", "licon_gate") + c.lic_half + R("device.nfet_01v8", "l_min") // 2
    assert c.X[("col", 1)] - c.X[("col", 0)] == licon11


def test_inv_1_in_a_keeps_one_rail_licon_beside_its_contact():
    c, layout = compactor(TRIM / "inv_1.stk", TRIM / "inv_1.cdl", "a")
    assert len(c.licons[("n", 0)]) == 1
    assert pad_y0(c, c.pcs[0]) - c.strap[("n", 0)][1] >= R("space", "li1")
    assert layout.report["sites"] == 3


# ------------------------------------------------------------------------------
# Poly contact heights
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tname", ["a", "b"])
def test_auto_contacts_stagger_where_the_devices_leave_room(tname):
    c, layout = compactor(STAGGER / "nand2_auto.stk", STAGGER / f"sarco_{tname}__nand2_1.cdl", tname)
    a, b = c.pcs
    assert abs(a.y - b.y) >= c.pc_gap
    for pc in (a, b):
        lo, hi = c.pc_range(pc.x)
        assert lo <= pc.y <= hi
    heads = [r for r in layout.rects if r.layer == "poly" and r.y1 - r.y0 == 2 * (c.lic_half + R("enclosure", "poly_licon_end"))]
    assert len(heads) == 2 and (heads[0].y1 + R("space", "poly") <= heads[1].y0 or heads[1].y1 + R("space", "poly") <= heads[0].y0)
    # A pin at a contact stands on the pin grid inside the contact's pad
    for net in ("A", "B"):
        pad = next(r for r in boxes(layout, "li1", net) if r.y1 - r.y0 == 70)
        pin = layout.pins[net][0]
        assert pad.y0 <= pin.y0 and pin.y1 <= pad.y1 and (pin.y0 + pin.y1) // 2 in c.t.pin_grid_ys()


def test_contacts_on_the_row_keep_poly2_in_x():
    c, layout = compactor(STAGGER / "nand2_row.stk", STAGGER / "sarco_b__nand2_1.cdl")
    assert [pc.y for pc in c.pcs] == [c.t.pc_rows[0]] * 2
    heads = sorted((r for r in layout.rects if r.layer == "poly" and r.y1 - r.y0 == 66), key=lambda r: r.x0)
    assert heads[1].x0 - heads[0].x1 >= R("space", "poly")


def test_the_lowest_auto_contact_stands_at_licon14_from_the_n_diffusion():
    c, layout = compactor(STAGGER / "nand2_auto.stk", STAGGER / "sarco_a__nand2_1.cdl", "a")
    low = min(c.pcs, key=lambda pc: pc.y)
    ndiff_top = c.band_y("n", 84)[1]
    # the pin grid (0.85 um) lets the contact stand 0.01 um above its least height
    assert low.y - c.lic_half - ndiff_top == R("space", "pc_diff") + 2


@pytest.mark.parametrize("cdl", ["wide_left.cdl", "wide_right.cdl"])
def test_a_contact_keeps_licon14_from_the_wider_neighbour_on_either_side(cdl):
    c, _ = compactor(STAGGER / "nand3_auto.stk", STAGGER / cdl, "a")
    lo, _ = c.pc_range(c.anchor[3])
    assert lo == c.band_y("n", 110)[1] + R("space", "pc_diff") + c.lic_half


def test_a_bad_contact_height_word_names_the_line():
    with pytest.raises(SarcoError) as e:
        stick.parse(STAGGER / "bad_word.stk")
    assert "stagger/bad_word.stk:5: expected 'row R' or 'auto' after the column" in str(e.value)


def test_auto_on_a_folded_column_names_the_line():
    with pytest.raises(SarcoError) as e:
        compactor(STAGGER / "inv_auto.stk", CASES / "fold_rows" / "b_n1255.cdl", cell="inv_1")
    assert "stagger/inv_auto.stk:5: column 1 folds" in str(e.value)


# ------------------------------------------------------------------------------
# Split gates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tname", ["a", "b"])
def test_a_split_column_cuts_its_poly_and_contacts_each_part(tname):
    c, layout = compactor(CINV, SPLIT / f"sarco_{tname}__cinv_1.cdl", tname)
    assert layout.warnings == []
    x = c.anchor[3]
    clk, clkb = c.pc_at(x, "CLK"), c.pc_at(x, "CLKB")
    assert (clk.part, clkb.part) == ("n", "p") and clkb.y - clk.y >= c.pc_gap
    gx = c.X[("col", x)]
    lower = [r for r in boxes(layout, "poly", "CLK") if r.x0 < gx < r.x1]
    upper = [r for r in boxes(layout, "poly", "CLKB") if r.x0 < gx < r.x1]
    assert upper and lower and min(r.y0 for r in upper) - max(r.y1 for r in lower) >= R("space", "poly")
    # npc encloses both contacts
    for pc in (clk, clkb):
        assert any(r.y0 <= pc.y - c.lic_half - R("enclosure", "npc_pc") and pc.y + c.lic_half + R("enclosure", "npc_pc") <= r.y1
                   and r.x0 < gx < r.x1 for r in layout.rects if r.layer == "npc")


def test_a_split_part_takes_the_track_whose_li1_clears_the_other_part():
    c, layout = compactor(SPLIT / "cinv_tracks.stk", SPLIT / "sarco_a__cinv_1.cdl", "a")
    clk, clkb = c.pc_at(c.anchor[3], "CLK"), c.pc_at(c.anchor[3], "CLKB")
    top = max(clk.y, c.track_y[c.track_names["tk"]]) + R("width", "li1") // 2
    assert top + R("space", "li1") <= clkb.y - c.pad_half()


def test_a_split_part_wired_across_the_other_part_names_the_line():
    with pytest.raises(SarcoError) as e:
        compactor(SPLIT / "cinv_far_track.stk", SPLIT / "sarco_a__cinv_1.cdl", "a")
    assert "split/cinv_far_track.stk:10: track 5 is not free for CLK's li1 at column 3" in str(e.value)


def test_a_split_at_the_channel_limit_fits():
    """An nfet of 0.42 um and a pfet of 0.695 um leave exactly licon.14, two heads and poly.2, and licon.9 +
    psdm.5a between the diffusions in template A."""
    c, _ = compactor(CINV, SPLIT / "p695" / "sarco_a__cinv_1.cdl", "a")
    clk, clkb = c.pc_at(c.anchor[3], "CLK"), c.pc_at(c.anchor[3], "CLKB")
    assert clkb.y - clk.y == c.pc_gap


def test_a_split_5nm_past_the_channel_limit_names_the_line():
    with pytest.raises(SarcoError) as e:
        compactor(CINV, SPLIT / "p700" / "sarco_a__cinv_1.cdl", "a")
    assert "split/cinv_1.stk:11: poly contact CLK at column 3: no height in the channel keeps licon.14" in str(e.value)
    assert "with poly.2 between the parts of the split gate" in str(e.value)


@pytest.mark.parametrize("case, says", [
    ("no_split.stk", "no_split.stk:4: column 3 gates CLK and CLKB with one poly line; a split statement cuts it"),
    ("one_part.stk", "one_part.stk:5: column 3 is split, and its part in row p (gate CLKB) has no poly contact"),
    ("split_shared.stk", "split_shared.stk:5: column 1 is split, but it does not hold two devices on different gate nets"),
    ("split_empty.stk", "split_empty.stk:5: column 4 is split, but it does not hold a device in each row"),
    ("split_twice.stk", "split_twice.stk:6: column 3 is split twice (line 5)"),
    ("split_outside.stk", "split_outside.stk:5: column 9 lies outside the stick's columns"),
    ("split_garbled.stk", "split_garbled.stk:5: cannot read the statement 'split 3'"),
    ("split_poly_wire.stk", "split_poly_wire.stk:9: column 3 is split, and a vertical poly wire would cross its cut"),
])
def test_bad_split_names_file_and_line(case, says):
    with pytest.raises(SarcoError) as e:
        compactor(SPLIT / case, SPLIT / "sarco_b__cinv_1.cdl")
    assert says in str(e.value)


def test_a_split_column_that_folds_names_the_line():
    with pytest.raises(SarcoError) as e:
        compactor(CINV, SPLIT / "wide" / "sarco_b__cinv_1.cdl")
    assert "cinv_1.stk:9: column 3 is split and folds into 3 fingers; a split column must not fold" in str(e.value)


# ------------------------------------------------------------------------------
# npc tabs
# ------------------------------------------------------------------------------

def tabs_filled(first, second):
    """npc_fills on the template-A band and two tabs below it, given in that order."""
    t = Template(TEMPLATES, "a")
    owner = SimpleNamespace(t=t, r=R)
    layout = Layout("x", 400, t.height, rects=[Rect("npc", 0, t.npc[0], 400, t.npc[1])] + [Rect("npc", *r) for r in (first, second)])
    DrawStage.npc_fills(owner, layout)
    return layout.rects[3:]


@pytest.mark.parametrize("order", [1, -1])
def test_npc_tabs_closer_than_npc2_are_joined_from_the_shallower_bottom(order):
    deep, shallow = (40, 150, 114, 269), (114 + 53, 160, 114 + 53 + 74, 269)
    fills = tabs_filled(*(deep, shallow)[::order])
    assert fills == [Rect("npc", 114, 160, 167, 195)]


@pytest.mark.parametrize("order", [1, -1])
def test_npc_tabs_npc2_apart_stay_apart(order):
    deep, shallow = (40, 150, 114, 269), (114 + 54, 160, 114 + 54 + 74, 269)
    assert tabs_filled(*(deep, shallow)[::order]) == []


# ------------------------------------------------------------------------------
# Horizontal poly
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tname", ["a", "b"])
def test_a_poly_wire_joins_two_gates_through_a_contact_between_the_rail_straps(tname):
    c, layout = compactor(HPOLY / "inv2_1.stk", HPOLY / f"sarco_{tname}__inv2_1.cdl", tname)
    assert layout.warnings == []
    pc = c.pcs[0]
    assert (pc.net, c.cols[pc.x], pc.y) == ("A", 2, c.t.pc_rows[0])
    wire = next(h for h in c.hwires if h["layer"] == "poly")
    assert wire["y"] == pc.y and (wire["x0"], wire["x1"]) == (1, 3)
    # The rail straps in the contact's own column end li.3 short of its pad
    assert pad_y0(c, pc) - c.strap[("n", 2)][1] >= R("space", "li1")
    # and each gate stands licon.11 from the rail contact
    licon11 = R("space", "licon_gate") + c.lic_half + R("device.nfet_01v8", "l_min") // 2
    assert c.X[("col", 2)] - c.X[("col", 1)] == c.X[("col", 3)] - c.X[("col", 2)] == licon11
    poly = [r for r in boxes(layout, "poly", "A") if r.y0 <= pc.y <= r.y1]
    assert len(union(poly)) == 1


def test_a_poly_wire_at_poly4_from_the_diffusion_passes():
    """On template A's row the wire's head stands 0.11 um over a full n band, and a poly.4 of 0.11 um holds."""
    c, layout = compactor(HPOLY / "inv2_1.stk", HPOLY / "sarco_a__inv2_1.cdl", "a", rules=HPOLY / "poly4_at.toml")
    assert layout.report["sites"] > 0


def test_a_poly_wire_5nm_under_poly4_names_the_line():
    with pytest.raises(SarcoError) as e:
        compactor(HPOLY / "inv2_1.stk", HPOLY / "sarco_a__inv2_1.cdl", "a", rules=HPOLY / "poly4_past.toml")
    assert "hpoly/inv2_1.stk:10: wire A on poly stands 0.110 um from row n's diffusion at column 1, under poly.4's " \
           "0.115 um" in str(e.value)


@pytest.mark.parametrize("case, cdl, says", [
    ("ends_off.stk", "inv2", "ends_off.stk:6: wire A on poly ends at column 0, which holds neither a gate of A nor a poly contact"),
    ("on_track.stk", "inv2", "on_track.stk:6: a horizontal poly wire takes 'row R', not 'track'"),
    ("no_row.stk", "inv2", "no_row.stk:6: template b has 2 poly contact rows; row 2 does not exist"),
    ("cross.stk", "cinv", "cross.stk:9: wire A on poly crosses the gate of CLK at column 3"),
    ("cut.stk", "cinv", "cut.stk:9: wire CLK on poly passes the poly contact of CLKB at column 3 closer than poly.2"),
])
def test_bad_poly_wire_names_file_and_line(case, cdl, says):
    cdl = HPOLY / "sarco_b__inv2_1.cdl" if cdl == "inv2" else SPLIT / "sarco_b__cinv_1.cdl"
    with pytest.raises(SarcoError) as e:
        compactor(HPOLY / case, cdl)
    assert says in str(e.value)


# ------------------------------------------------------------------------------
# Diffusion steps
# ------------------------------------------------------------------------------

def test_a_wide_nfet_reaches_poly7_past_its_gate_across_an_uncontacted_node():
    c, layout = compactor(STEP / "nand2_1.stk", STEP / "sarco_a__nand2_1.cdl", "a")
    gate = c.X[("col", c.anchor[1])] + 15
    top = c.band_y("n", 130)[1]
    wide = [r for r in layout.rects if r.layer == "diff" and r.y1 >= top and r.y0 < top]
    assert max(r.x1 for r in wide) - gate >= R("extension", "diff_gate")
