# ==============================================================================
# test_symmetry.py
# Mirror test of layers, nodes and device pairs
# ==============================================================================
import json

import gdstk
import pytest

from conftest import CASES, RULES, TEMPLATES
from sarco import cli, gds, netlist, stick, symmetry
from sarco.errors import SarcoError
from sarco.rules import Rules
from sarco.template import Template

SYM = CASES / "symmetry"
CELL = "sarco_b__sym"
PORTS = ["EQ", "Q", "VGND", "VNB", "VPB", "VPWR"]
NETS = {"V1": "V2", "V2": "V1", "Q": "QD", "QD": "Q"}


@pytest.fixture(scope="module")
def rail():
    return Template(TEMPLATES, "b").rail_mcon_pitch, Rules(RULES)("width", "mcon")


# ------------------------------------------------------------------------------
# Drawn layers
# ------------------------------------------------------------------------------

def write_layout(folder, edit=None):
    """layout.json as a GDS and the shapes file beside it; edit changes the case first."""
    data = json.loads((SYM / "layout.json").read_text())
    if edit:
        edit(data)
    um = lambda v: v * 0.005
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(CELL)
    for layer, net, x0, y0, x1, y1 in data["rects"]:
        number, datatype = gds.DRAWING[layer]
        cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=number, datatype=datatype))
    number, datatype = gds.DRAWING["boundary"]
    cell.add(gdstk.rectangle((0, 0), (um(data["width"]), um(data["height"])), layer=number, datatype=datatype))
    for layer, net, x0, y0, x1, y1 in data["pins"]:
        number, datatype = gds.PIN[layer]
        cell.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=number, datatype=datatype))
        number, texttype = gds.LABEL[layer]
        cell.add(gdstk.Label(net, (um(x0 + x1) / 2, um(y0 + y1) / 2), layer=number, texttype=texttype))
    lib.write_gds(str(folder / f"{CELL}.gds"))
    shapes = {"cell": CELL, "mirror": data["mirror"], "rects": [r for r in data["rects"] if r[1]]}
    (folder / f"{CELL}.shapes.json").write_text(json.dumps(shapes))
    return folder / f"{CELL}.gds", folder / f"{CELL}.shapes.json"


def replace(old, new):
    def edit(data):
        data["rects"][data["rects"].index(old)] = new
    return edit


def add(rect):
    return lambda data: data["rects"].append(rect)


def layers(tmp_path, rail, edit=None, ports=PORTS):
    gds_path, shapes_path = write_layout(tmp_path, edit)
    drawn = symmetry.read_gds(gds_path, CELL)
    rows, ok = symmetry.compare_drawn(drawn, symmetry.read_shapes(shapes_path), "V1", "V2", ports, NETS, rail)
    return ok, {r[0]: r for r in rows}


def test_exact_layout_passes(tmp_path, rail):
    ok, rows = layers(tmp_path, rail)
    assert ok
    assert {r[-1] for name, r in rows.items() if name in symmetry.DEVICE_LAYERS + symmetry.WIRING_LAYERS} == {"equal"}
    assert rows["mcon in the rails"][-1] == "4 at the site pitch"
    assert rows["li1 pin pad of Q"][-1] == "left out: QD is no port"


@pytest.mark.parametrize("old, new", [
    (["diff", "", 20, 50, 40, 150], ["diff", "", 20, 50, 41, 150]),
    (["diff", "", 140, 50, 160, 150], ["diff", "", 139, 50, 160, 150]),
])
def test_device_layer_one_step_wider_on_either_side_fails(tmp_path, rail, old, new):
    ok, rows = layers(tmp_path, rail, replace(old, new))
    assert not ok and rows["diff"][-1] == "FAIL" and float(rows["diff"][1]) == pytest.approx(0.005 * 0.5)


def test_device_layer_one_step_wider_inside_the_window_fails(tmp_path, rail):
    ok, rows = layers(tmp_path, rail, replace(["poly", "EQ", 85, 30, 95, 170], ["poly", "EQ", 85, 30, 96, 170]))
    assert not ok and rows["poly"][-1] == "FAIL" and float(rows["poly"][2]) > 0 and float(rows["poly"][1]) == 0


def test_other_wiring_inside_the_window_must_mirror(tmp_path, rail):
    ok, rows = layers(tmp_path, rail, replace(["li1", "EQ", 83, 500, 97, 600], ["li1", "EQ", 84, 500, 98, 600]))
    assert not ok and rows["li1"][-1] == "FAIL" and float(rows["li1"][2]) > 0


def test_a_shape_past_the_mirrored_span_fails(tmp_path, rail):
    ok, rows = layers(tmp_path, rail, add(["licon", "", 182, 60, 198, 94]))
    assert not ok and rows["licon"][-1] == "FAIL" and float(rows["licon"][3]) > 0


def flipped(data):
    """The case mirrored about the cell's middle, so that its axis lies right of the middle; the
    rails' mcons stay on the template's pitch."""
    w = data["width"]
    data["rects"] = [[layer, net, x0, y0, x1, y1] if layer == "mcon" else [layer, net, w - x1, y0, w - x0, y1]
                     for layer, net, x0, y0, x1, y1 in data["rects"]]
    data["pins"] = [[layer, net, w - x1, y0, w - x0, y1] for layer, net, x0, y0, x1, y1 in data["pins"]]
    data["mirror"]["axis2"] = 2 * w - data["mirror"]["axis2"]
    data["mirror"]["window2"] = [2 * w - x for x in reversed(data["mirror"]["window2"])]


def test_axis_right_of_the_middle_passes_and_a_shape_past_its_span_fails(tmp_path, rail):
    ok, rows = layers(tmp_path, rail, flipped)
    assert ok and rows["li1 pin pad of Q"][-1] == "left out: QD is no port"
    ok, rows = layers(tmp_path, rail, lambda data: (flipped(data), data["rects"].append(["licon", "", 2, 60, 18, 94])))
    assert not ok and rows["licon"][-1] == "FAIL" and float(rows["licon"][3]) > 0


@pytest.mark.parametrize("old, new", [
    (["hvtp", "", 130, 404, 200, 816], ["hvtp", "", 130, 404, 199, 816]),
    (["hvtp", "", 0, 404, 50, 816], ["hvtp", "", 1, 404, 50, 816]),
])
def test_a_side_group_one_step_short_of_its_side_fails(tmp_path, rail, old, new):
    ok, rows = layers(tmp_path, rail, replace(old, new))
    assert not ok and rows["hvtp"][-1] == "FAIL"


@pytest.mark.parametrize("edit", [
    replace(["mcon", "VGND", 121, -17, 155, 17], ["mcon", "VGND", 122, -17, 156, 17]),
    lambda data: data["rects"].remove(["mcon", "VPWR", 29, 799, 63, 833]),
])
def test_rail_mcons_off_the_site_pitch_fail(tmp_path, rail, edit):
    ok, rows = layers(tmp_path, rail, edit)
    assert not ok and rows["mcon in the rails"][-1].startswith("FAIL")


def test_a_pin_pad_whose_mirror_net_is_a_port_is_compared(tmp_path, rail):
    ok, rows = layers(tmp_path, rail, ports=PORTS + ["QD"])
    assert not ok and rows["li1"][-1] == "FAIL" and "li1 pin pad of Q" not in rows


def test_a_pin_without_its_label_fails(tmp_path, rail):
    def unlabelled(data):
        data["pins"] = []
    gds_path, shapes_path = write_layout(tmp_path, unlabelled)
    lib = gdstk.read_gds(str(gds_path))
    lib.cells[0].add(gdstk.rectangle((0.01, 3.0), (0.18, 3.17), layer=67, datatype=16))
    lib.write_gds(str(gds_path))
    drawn = symmetry.read_gds(gds_path, CELL)
    with pytest.raises(SarcoError, match="pin at .* carries no label"):
        symmetry.compare_drawn(drawn, symmetry.read_shapes(shapes_path), "V1", "V2", PORTS, NETS, rail)


def test_a_shapes_file_of_another_build_fails(tmp_path, rail):
    gds_path, shapes_path = write_layout(tmp_path)
    data = json.loads(shapes_path.read_text())
    data["rects"][-1][2] += 1
    shapes_path.write_text(json.dumps(data))
    with pytest.raises(SarcoError, match="of different builds"):
        symmetry.compare_drawn(symmetry.read_gds(gds_path, CELL), symmetry.read_shapes(shapes_path),
                               "V1", "V2", PORTS, NETS, rail)


def test_bad_gds_fails(tmp_path):
    gds_path, _ = write_layout(tmp_path)
    whole = gds_path.read_bytes()
    with pytest.raises(SarcoError, match="no GDS"):
        symmetry.read_gds(tmp_path / "none.gds", CELL)
    with pytest.raises(SarcoError, match="no cell sarco_b__other"):
        symmetry.read_gds(gds_path, "sarco_b__other")
    gds_path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(SarcoError, match="cannot read the GDS"):
        symmetry.read_gds(gds_path, CELL)


@pytest.mark.parametrize("shape, says", [
    (gdstk.rectangle((0, 0), (0.1, 0.1), layer=99, datatype=0), "layer 99/0 is none that the compactor writes"),
    (gdstk.rectangle((0, 0), (0.101, 0.1), layer=66, datatype=20), "0.101000 um is off the 5 nm grid"),
    (gdstk.rectangle((0, 0), (0.5, 4.08), layer=236, datatype=0), "one boundary rectangle"),
])
def test_garbled_gds_fails(tmp_path, shape, says):
    gds_path, _ = write_layout(tmp_path)
    lib = gdstk.read_gds(str(gds_path))
    lib.cells[0].add(shape)
    lib.precision = 1e-9        # else the writer rounds the off-grid case back onto the grid
    lib.write_gds(str(gds_path))
    with pytest.raises(SarcoError, match=says):
        symmetry.read_gds(gds_path, CELL)


# ------------------------------------------------------------------------------
# Matched nodes
# ------------------------------------------------------------------------------

def verdict(name):
    shapes = symmetry.read_shapes(SYM / name)
    rows, ok = symmetry.compare_nodes(symmetry.node_shapes(shapes, "V1", "V2"), shapes.frame, "V1", "V2")
    return ok, {r[0]: r for r in rows}


def test_exact_mirror_with_a_straddling_shape_passes():
    ok, rows = verdict("exact.json")
    assert ok and set(rows) == {"li1", "met1"}


def test_one_step_outside_fails():
    ok, rows = verdict("moved.json")
    assert not ok and rows["li1"][-1] == "FAIL" and rows["li1"][1] > 0 and rows["met1"][-1] == "equal"


@pytest.mark.parametrize("case", ["inside_v1_bigger.json", "inside_v2_bigger.json"])
def test_unequal_area_inside_fails_in_both_orders(case):
    ok, rows = verdict(case)
    assert not ok and rows["met1"][-1] == "FAIL" and rows["li1"][-1] == "equal"


def test_equal_area_unequal_perimeter_inside_fails():
    ok, rows = verdict("perimeter.json")
    assert not ok and abs(rows["met1"][2] - rows["met1"][3]) < 1e-9 and rows["met1"][4] != rows["met1"][5]


@pytest.mark.parametrize("case, says", [
    ("missing_net.json", "net V2 has no shapes"),
    ("no_window.json", "no crossover window"),
    ("garbled.json", "cannot read the shapes file"),
    ("bad_rect.json", "shape 0 is not"),
    ("no_such.json", "no shapes file"),
])
def test_bad_shapes_file_fails(case, says):
    with pytest.raises(SarcoError, match=says):
        symmetry.node_shapes(symmetry.read_shapes(SYM / case), "V1", "V2")


def test_a_window_off_the_axis_fails(tmp_path):
    data = json.loads((SYM / "exact.json").read_text())
    data["mirror"]["window2"] = [80, 121]
    (tmp_path / "off.json").write_text(json.dumps(data))
    with pytest.raises(SarcoError, match="not centred on the axis"):
        symmetry.read_shapes(tmp_path / "off.json")


# ------------------------------------------------------------------------------
# Device pairs
# ------------------------------------------------------------------------------

def devices(tmp_path, *edits, stk="sym.stk"):
    text = (SYM / "sarco_b__sym.cdl").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "sym.cdl").write_text(text)
    st = stick.parse(SYM / stk)
    nl = netlist.read(tmp_path / "sym.cdl", CELL)
    nets = symmetry.mirror_nets(st, nl, "V1", "V2")
    fingers = symmetry.fold(st, nl, Template(TEMPLATES, "b"), Rules(RULES))
    rows, ok = symmetry.compare_devices(symmetry.device_pairs(st, nl), nl.devices, fingers, nets)
    return ok, {r[0]: r for r in rows}, nets


def test_equal_pairs_pass(tmp_path):
    ok, rows, nets = devices(tmp_path)
    assert ok and set(rows) == {"mpb, mpd", "mp1, mp2", "mnb, mnd", "mn1, mn2", "meq, meq"}
    assert nets == {"V1": "V2", "V2": "V1", "N1": "N2", "N2": "N1", "VPWR": "VPWR", "VGND": "VGND"}


@pytest.mark.parametrize("old, new, pair, what", [
    ("xmp1 V1 V2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42", "xmp1 V1 V2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.47",
     "mp1, mp2", "W"),
    ("xmp2 V2 V1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42", "xmp2 V2 V1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.47",
     "mp1, mp2", "W"),
    ("xmn2 V2 V1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42", "xmn2 V2 V1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.425",
     "mn1, mn2", "W"),
    ("xmn1 V1 V2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5", "xmn1 V1 V2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.505",
     "mn1, mn2", "L"),
    ("xmn2 V2 V1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5", "xmn2 V2 V1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.505",
     "mn1, mn2", "L"),
    ("xmnb N1 V1 VGND VNB sky130_fd_pr__nfet_01v8 ", "xmnb N1 V1 VGND VNB sky130_fd_pr__nfet_01v8_lvt ", "mnb, mnd", "model"),
    ("xmnd N2 V2 VGND VNB sky130_fd_pr__nfet_01v8 ", "xmnd N2 V2 VGND VNB sky130_fd_pr__nfet_01v8_lvt ", "mnb, mnd", "model"),
    ("xmnd N2 V2 VGND VNB", "xmnd N2 V2 VGND VPB", "mnb, mnd", "terminals"),
])
def test_unequal_pairs_fail_in_both_orders(tmp_path, old, new, pair, what):
    ok, rows, _ = devices(tmp_path, (old, new))
    assert not ok and rows[pair][-1] == f"FAIL: {what}"


def test_a_gate_off_the_net_mirror_fails(tmp_path):
    ok, rows, _ = devices(tmp_path, ("xmnd N2 V2", "xmnd N2 V1"), ("xmpd N2 V2", "xmpd N2 V1"))
    assert not ok and rows["mnb, mnd"][-1] == "FAIL: terminals" and rows["mpb, mpd"][-1] == "FAIL: terminals"


def test_source_and_drain_swapped_pass(tmp_path):
    ok, rows, _ = devices(tmp_path, ("xmpd N2 V2 VPWR VPB", "xmpd VPWR V2 N2 VPB"))
    assert ok and rows["mpb, mpd"][-1] == "equal"


@pytest.mark.parametrize("fingers", [{5: 2}, {9: 2}])
def test_unequal_fingers_fail_in_both_orders(fingers):
    st = stick.parse(SYM / "sym.stk")
    nl = netlist.read(SYM / "sarco_b__sym.cdl", CELL)
    nets = symmetry.mirror_nets(st, nl, "V1", "V2")
    rows, ok = symmetry.compare_devices(symmetry.device_pairs(st, nl), nl.devices, fingers, nets)
    assert not ok and {r[0]: r for r in rows}["mp1, mp2"][-1] == "FAIL: fingers"


def test_a_device_without_a_partner_fails():
    st = stick.parse(SYM / "sym_lonely.stk")
    nl = netlist.read(SYM / "sarco_b__sym.cdl", CELL)
    with pytest.raises(SarcoError, match="sym_lonely.stk:4: device mpb at column 1 has no mirror partner at column 13"):
        symmetry.device_pairs(st, nl)


def test_nets_other_than_the_sticks_mirror_fail():
    st = stick.parse(SYM / "sym.stk")
    nl = netlist.read(SYM / "sarco_b__sym.cdl", CELL)
    with pytest.raises(SarcoError, match="the stick mirrors V1 and V2, not V1 and N1"):
        symmetry.mirror_nets(st, nl, "V1", "N1")


def test_a_net_missing_from_the_netlist_fails(tmp_path):
    text = (SYM / "sarco_b__sym.cdl").read_text().replace(" V2 ", " V3 ")
    (tmp_path / "sym.cdl").write_text(text)
    with pytest.raises(SarcoError, match="net V2 is not in sarco_b__sym"):
        symmetry.mirror_nets(stick.parse(SYM / "sym.stk"), netlist.read(tmp_path / "sym.cdl", CELL), "V1", "V2")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def compacted(tmp_path, old=None, new=None):
    """The case compacted onto template b; the arguments of the command on it."""
    text = (SYM / "sarco_b__sym.cdl").read_text()
    if old:
        text = text.replace(old, new)
    (tmp_path / "cdl").mkdir()
    (tmp_path / "cdl" / f"{CELL}.cdl").write_text(text)
    cli.compact_cell(SYM / "sym.stk", tmp_path / "cdl", TEMPLATES, RULES, "b", tmp_path / "out")
    return ["-T", "b", "sym", "V1", "V2", "--build", str(tmp_path / "out"), "--cdl", str(tmp_path / "cdl" / f"{CELL}.cdl"),
            "--stick", str(SYM / "sym.stk"), "--templates", str(TEMPLATES), "--rules", str(RULES)]


def test_compacted_case_passes(tmp_path, capsys):
    assert symmetry.main(compacted(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("PASS: V1 mirrors V2")


def test_compacted_case_with_a_wider_pfet_fails(tmp_path, capsys):
    args = compacted(tmp_path, "xmp2 V2 V1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42",
                     "xmp2 V2 V1 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.47")
    assert symmetry.main(args) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("FAIL: V1 is not a mirror image of V2") and "diff" in last
    assert "mirrored devices differ (mp1, mp2: W)" in last


@pytest.mark.parametrize("spoil, says", [
    (lambda out, cdl: (out / "b/gds" / f"{CELL}.gds").unlink(), "no GDS"),
    (lambda out, cdl: (out / "b/compact" / f"{CELL}.shapes.json").write_text("{\"mirror\": "), "cannot read the shapes file"),
    (lambda out, cdl: cdl.unlink(), "netlist missing"),
    (lambda out, cdl: cdl.write_text(cdl.read_text().replace("xmeq", "junk")), "cannot read the line"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, spoil, says):
    args = compacted(tmp_path)
    spoil(tmp_path / "out", tmp_path / "cdl" / f"{CELL}.cdl")
    assert symmetry.main(args) == 1
    captured = capsys.readouterr()
    assert says in captured.err and captured.out.splitlines()[-1].startswith("FAIL")


# ------------------------------------------------------------------------------
# Crossing wiring over folded devices
# ------------------------------------------------------------------------------

# Gate spans in half grid steps of a window with a folded column each side of the axis (x = 100): column 5
# in 3 fingers, the equaliser on the axis and column 9 in 3 fingers. The outer fingers of column 5 run from
# 0 to the middle (35) of the source/drain beside its nearest finger; those of column 9 from 165 to 200.
SPANS = [[0, 10], [20, 30], [40, 50], [95, 105], [150, 160], [170, 180], [190, 200]]
COLUMNS = [(5, 3), (7, 1), (9, 3)]
FRAME = {"axis2": 100, "window2": [-10, 210]}


def test_outer_fingers_leave_out_the_finger_nearest_the_axis_on_either_side():
    assert symmetry.outer_fingers(SPANS, COLUMNS, 14, "case") == [(5, 3, (0, 35)), (9, 3, (165, 200))]


def test_a_column_on_the_axis_or_of_one_finger_has_no_outer_fingers():
    spans = [[0, 10], [20, 30], [40, 50], [60, 70]]
    assert symmetry.outer_fingers(spans, [(6, 1), (7, 3)], 14, "case") == []


@pytest.mark.parametrize("spans", [SPANS[:-1], SPANS + [[220, 230]]])
def test_a_gate_count_other_than_the_folds_fails(spans):
    with pytest.raises(SarcoError, match=f"case: the crossover holds {len(spans)} gate lines, but the stick's "
                                         f"columns there fold into 7 fingers"):
        symmetry.outer_fingers(spans, COLUMNS, 14, "case")


@pytest.mark.parametrize("x0, x1, column", [(35, 95, 5), (105, 165, 9)])
def test_crossing_wiring_to_the_outer_fingers_passes_and_one_step_into_them_fails(x0, x1, column):
    bands = symmetry.outer_fingers(SPANS, COLUMNS, 14, "case")
    rows, ok = symmetry.compare_crossing([gdstk.rectangle((x0, 40), (x1, 60))], bands)
    assert ok and {r[-1] for r in rows} == {"clear"}
    step = (-2, 0) if column == 5 else (0, 2)
    rows, ok = symmetry.compare_crossing([gdstk.rectangle((x0 + step[0], 40), (x1 + step[1], 60))], bands)
    assert not ok and {r[0]: r[-1] for r in rows} == {5: "FAIL" if column == 5 else "clear",
                                                      9: "FAIL" if column == 9 else "clear"}
    assert abs({r[0]: r[4] for r in rows}[column] - 2 * 20 * symmetry.HALF_UM ** 2) < 1e-12


def test_crossing_wiring_is_what_the_partners_mirror_image_leaves_out():
    nets = {"V1": {"met1": [gdstk.rectangle((110, 40), (160, 60))]},
            "V2": {"met1": [gdstk.rectangle((40, 140), (90, 160)), gdstk.rectangle((40, 40), (90, 60))]}}
    # V2's lower wire mirrors V1's; its upper one is left
    cross = symmetry.crossing(nets, FRAME, "V1", "V2")
    assert symmetry.area(cross) == 50 * 20
    assert [tuple(map(tuple, p.bounding_box())) for p in cross] == [((40, 140), (90, 160))]
    nets["V1"]["met1"].append(gdstk.rectangle((110, 140), (160, 160)))
    assert symmetry.crossing(nets, FRAME, "V1", "V2") == []


def drawn_gates(boxes):
    """A Drawn of one diffusion row from x 0 to 300 and the poly boxes given, in half grid steps."""
    shape = lambda layer, box: symmetry.Shape(layer, box, gdstk.rectangle(box[:2], box[2:]), True)
    shapes = {"diff": [shape("diff", (0, 0, 300, 50)), shape("diff", (0, 100, 300, 150))],
              "poly": [shape("poly", box) for box in boxes]}
    return symmetry.Drawn("case", 300, shapes, [], [])


@pytest.mark.parametrize("boxes", [[(40, -10, 60, 60), (36, 90, 64, 160)], [(36, 90, 64, 160), (40, -10, 60, 60)]])
def test_the_rows_gates_of_one_finger_make_one_span(boxes):
    assert symmetry.gate_spans(drawn_gates(boxes), 0, 300) == [[36, 64]]


def test_a_gate_centred_on_the_window_edge_counts_and_one_step_past_it_does_not():
    drawn = drawn_gates([(90, -10, 110, 160), (190, -10, 210, 160)])
    assert symmetry.gate_spans(drawn, 100, 200) == [[90, 110], [190, 210]]
    assert symmetry.gate_spans(drawn, 102, 198) == []


def test_a_stick_without_its_crossover_fails(tmp_path, capsys):
    args = compacted(tmp_path)
    stk = tmp_path / "sym.stk"
    stk.write_text((SYM / "sym.stk").read_text().replace("crossover 5..9\n", ""))
    assert symmetry.main(args[:args.index("--stick") + 1] + [str(stk)] + args[args.index("--stick") + 2:]) == 1
    captured = capsys.readouterr()
    assert "sym.stk: the stick has no crossover statement" in captured.err
    assert captured.out.splitlines()[-1].startswith("FAIL")
