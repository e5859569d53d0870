# ==============================================================================
# test_compact.py
# Tests of the compactor
# ==============================================================================

import pytest

from conftest import CASES, ROOT, RULES, TEMPLATES, run
from sarco import cli
from sarco.errors import SarcoError
from sarco.rules import Rules
from sarco.template import Template

INV = CASES / "stick" / "inv_1.stk"
INV_CDL = CASES / "stick" / "inv_1.cdl"


def compact_into(tmp_path, stk, cdl_text=None, templates=TEMPLATES, rules=RULES, **kw):
    """Run the CLI's cell step into tmp_path/out with the CDL as build/cdl would hold it."""
    cdl_dir = tmp_path / "cdl"
    cdl_dir.mkdir()
    if cdl_text is not None:
        (cdl_dir / "sarco_b__inv_1.cdl").write_text(cdl_text)
    return cli.compact_cell(stk, cdl_dir, templates, rules, "b", tmp_path / "out", **kw)


def assert_nothing_written(tmp_path):
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").rglob("*"))


def test_inv_1_compacts_to_three_sites(tmp_path):
    rep = compact_into(tmp_path, INV, INV_CDL.read_text())
    assert rep["sites"] == 3 and rep["gap"] == 0.0
    assert (tmp_path / "out/b/gds/sarco_b__inv_1.gds").exists()
    assert (tmp_path / "out/b/lef/sarco_b__inv_1.lef").exists()


@pytest.mark.parametrize("case, says", [
    ("stick/garbled.stk", "garbled.stk:4: row token 'extra:junk' is not a net"),
    ("stick/unknown_net.stk", "unknown_net.stk:4: Z is neither a device nor a net of sarco_b__inv_1"),
    ("stick/unknown_wire_net.stk", "unknown_wire_net.stk:6: unknown net Q"),
])
def test_bad_stick_names_file_and_line(tmp_path, case, says):
    with pytest.raises(SarcoError) as e:
        compact_into(tmp_path, CASES / case, INV_CDL.read_text())
    assert says in str(e.value)
    assert_nothing_written(tmp_path)


def test_unknown_device_where_a_device_stands(tmp_path):
    # mq is neither a device nor a net, so the row's line is named
    with pytest.raises(SarcoError) as e:
        compact_into(tmp_path, CASES / "stick/unknown_device.stk", INV_CDL.read_text())
    assert "unknown_device.stk:3: mq is neither a device nor a net" in str(e.value)


def test_missing_netlist(tmp_path):
    with pytest.raises(SarcoError) as e:
        compact_into(tmp_path, INV)
    assert "sarco_b__inv_1.cdl: netlist missing" in str(e.value)
    assert_nothing_written(tmp_path)


def test_missing_stick(tmp_path):
    with pytest.raises(SarcoError) as e:
        compact_into(tmp_path, CASES / "stick/no_such.stk", INV_CDL.read_text())
    assert "no_such.stk: stick file missing" in str(e.value)


def test_missing_rule(tmp_path):
    with pytest.raises(SarcoError) as e:
        compact_into(tmp_path, INV, INV_CDL.read_text(), rules=CASES / "rules/li1_space_missing.toml")
    assert "li1_space_missing.toml: rule space.li1 missing" in str(e.value)
    assert_nothing_written(tmp_path)


def test_template_key_missing(tmp_path):
    with pytest.raises(SarcoError) as e:
        compact_into(tmp_path, INV, INV_CDL.read_text(), templates=CASES / "templates/key_missing.toml")
    assert "key_missing.toml: [b] key nwell_um missing" in str(e.value)
    assert_nothing_written(tmp_path)


def test_fold_at_w_min(tmp_path):
    layout = run(CASES / "fold/inv_1.stk", CASES / "fold/inv_084.cdl", templates=CASES / "fold/templates.toml")
    diffs = [r for r in layout.rects if r.layer == "diff"]
    # two fingers of 0.42 um (84 grid steps) in each row
    assert sorted({r.y1 - r.y0 for r in diffs}) == [84]
    gates = [r for r in layout.rects if r.layer == "poly" and r.x1 - r.x0 == 30]
    assert len(gates) == 2


def test_fold_5nm_under_w_min(tmp_path):
    with pytest.raises(SarcoError) as e:
        compact_into(tmp_path, CASES / "fold/inv_1.stk", (CASES / "fold/inv_083.cdl").read_text(),
                     templates=CASES / "fold/templates.toml")
    msg = str(e.value)
    assert "fold/inv_1.stk:4: device mn (w = 0.830 um) cannot fold" in msg and "0.415 um" in msg and "0.420" in msg
    assert_nothing_written(tmp_path)


def test_rule_at_its_limit_passes():
    Template(CASES / "templates/pc_at_limit.toml", "b").check(Rules(RULES))


def test_rule_5nm_under_its_limit_fails():
    with pytest.raises(SarcoError) as e:
        Template(CASES / "templates/pc_under_limit.toml", "b").check(Rules(RULES))
    assert "pc_rows_um" in str(e.value) and "licon.14" in str(e.value)


def test_contact_to_gate_is_exactly_the_rule():
    """The x stage packs contact and gate at licon.11, no closer and no farther."""
    layout = run(INV, INV_CDL)
    gate = next(r for r in layout.rects if r.layer == "poly" and r.x1 - r.x0 == 30)
    licon = [r for r in layout.rects if r.layer == "licon" and r.y1 < 800 and r.net in ("VGND", "Y")]
    gaps = sorted(min(abs(r.x0 - gate.x1), abs(gate.x0 - r.x1)) for r in licon)
    assert gaps[0] == Rules(RULES)("space", "licon_gate")


def test_sites_stage_limit_is_an_error(tmp_path):
    with pytest.raises(SarcoError) as e:
        compact_into(tmp_path, INV, INV_CDL.read_text(), conflicts=0)
    assert "sites stage hit its limit of 0 conflicts" in str(e.value)
    assert_nothing_written(tmp_path)


def test_wire_stage_limit_reports_the_gap(tmp_path):
    rep = compact_into(tmp_path, INV, INV_CDL.read_text(), wire_conflicts=0)
    assert rep["wire_stage"].startswith("limit hit") and rep["gap"] > 0
    assert rep["sites"] == 3


def mirrored(layout, net_a, net_b, axis2):
    """Rects of net_a on li1 with no exact mirror among net_b's."""
    b = {(axis2 - r.x1, r.y0, axis2 - r.x0, r.y1) for r in layout.rects if r.net == net_b and r.layer == "li1"}
    return [r for r in layout.rects if r.net == net_a and r.layer == "li1" and (r.x0, r.y0, r.x1, r.y1) not in b]


def test_mirror_pair_binds_by_position():
    layout = run(CASES / "mirror/pair.stk", CASES / "mirror/pair.cdl")
    assert layout.warnings == []
    axis2 = round(layout.report["axis_um"] / 0.0025)
    assert mirrored(layout, "O1", "O2", axis2) == []


def test_moved_mirror_wire_compacts_warns_and_stays_unpaired():
    layout = run(CASES / "mirror/pair_moved.stk", CASES / "mirror/pair.cdl")
    assert any("pair_moved.stk:9: wire O1" in w for w in layout.warnings)
    axis2 = round(layout.report["axis_um"] / 0.0025)
    lonely = mirrored(layout, "O1", "O2", axis2)
    assert lonely and all(r.y0 < 200 for r in lonely)      # the moved stub, on track 2 (0.85 um)


def test_track_name_that_reads_as_a_number_is_refused():
    with pytest.raises(SarcoError) as e:
        run(CASES / "stick/track_name_t1.stk", INV_CDL)
    assert "track_name_t1.stk:5: track name 't1' reads as a track number" in str(e.value)


def test_centred_wire_bad_input():
    with pytest.raises(SarcoError) as e:
        run(CASES / "stick/centred_bad_word.stk", INV_CDL)
    assert "centred_bad_word.stk:5: a vertical wire may end in 'centred', not 'middle'" in str(e.value)
    with pytest.raises(SarcoError) as e:
        run(CASES / "stick/centred_leaves_row.stk", INV_CDL)
    assert "centred_leaves_row.stk:8: wire VGND, centred, would leave the row" in str(e.value)


def test_one_gate_line_of_two_lengths():
    """Each device's gate is drawn at its own length; the line's rules take the longer."""
    layout = run(INV, CASES / "stick/two_lengths.cdl")
    poly = [r for r in layout.rects if r.layer == "poly" and r.net == "A"]
    n_gate = [r for r in poly if r.x1 - r.x0 == 30 and r.y0 < 300]
    p_gate = [r for r in poly if r.x1 - r.x0 == 100 and r.y1 > 500]
    assert n_gate and p_gate
    diff = [r for r in layout.rects if r.layer == "diff"]
    # over each diffusion only its own device's length of poly
    for g, want in ((n_gate[0], 30), (p_gate[0], 100)):
        assert all(not (d.x0 < g.x1 and g.x0 < d.x1 and d.y0 < g.y1 and g.y0 < d.y1) or g.x1 - g.x0 == want
                   for d in diff)


def test_site_of_a_template_without_its_own_site_is_refused(capsys):
    assert cli.main(["site", "-T", "a"]) == 1
    assert "uses the kit's site unithd" in capsys.readouterr().err


@pytest.mark.parametrize("key, value, rule", [("nsdm_low_um", "[-0.19, 0.385]", "n/psdm.10a"),
                                               ("psdm_high_um", "[3.695, 4.27]", "n/psdm.10b")])
def test_tap_implant_piece_5nm_under_its_area_alone_fails(tmp_path, key, value, rule):
    text = TEMPLATES.read_text()
    line = next(l for l in text.splitlines() if l.startswith(key))
    (tmp_path / "templates.toml").write_text(text.replace(line, f"{key} = {value}"))
    with pytest.raises(SarcoError) as e:
        Template(tmp_path / "templates.toml", "b").check_tapcell(Rules(RULES))
    assert f"[b.tapcell] {key}" in str(e.value) and rule in str(e.value)


def test_fill_cells_carry_the_row_with_no_device(tmp_path):
    for sites in (1, 4):
        rep = cli.compact_cell(ROOT / f"cells/fill_{sites}/fill_{sites}.stk", tmp_path, TEMPLATES, RULES, "b", tmp_path)
        assert rep["sites"] == sites
        lef = (tmp_path / f"b/lef/sarco_b__fill_{sites}.lef").read_text()
        assert "CLASS CORE SPACER ;" in lef and f"SIZE {0.46 * sites:.3f} BY 4.080 ;" in lef
        layout = run(ROOT / f"cells/fill_{sites}/fill_{sites}.stk")
        layers = {r.layer for r in layout.rects}
        assert {"met1", "li1", "mcon", "nwell", "nsdm", "psdm", "hvtp"} <= layers
        assert not layers & {"diff", "tap", "poly", "licon"}


def test_fill_on_a_template_with_the_kits_fill_is_refused():
    with pytest.raises(SarcoError, match="sarco_a__fill_1 is not a fill cell of template a"):
        run(ROOT / "cells/fill_1/fill_1.stk", tname="a")


def test_fill_with_no_sites_is_refused(tmp_path):
    (tmp_path / "fill_0.stk").write_text("cell fill_0\nfill 0\n")
    with pytest.raises(SarcoError, match="fill_0.stk:2: a fill cell is at least one site wide"):
        run(tmp_path / "fill_0.stk")
