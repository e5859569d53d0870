# ==============================================================================
# test_kit_abut.py
# lvt cells of template A among kit cells, kit DRC deck
# ==============================================================================

import math
import tomllib

import gdstk
import pytest

from conftest import CASES, ROOT, TEMPLATES, kit_root, run, run_deck, width
from sarco import gds
from sarco.template import Template

CASE = CASES / "kit_abut"
KIT = {"inv_1": "sky130_fd_sc_hd__inv_1", "tap": "sky130_fd_sc_hd__tapvpwrvgnd_1"}
OWN = ("rng_eqlatch_1", "mixed")
GAP_UM = 5.0        # between arrays, past every spacing rule


def build_array(own, kit_gds, rows, path):
    """Write one array of three rows for each step of rows.toml, under top cell kit_abut."""
    kit = {c.name: c for c in gdstk.read_gds(str(kit_gds)).cells}
    cells = {name: kit[full] for name, full in KIT.items()}
    for name in OWN:
        cells[name] = gdstk.read_gds(str(own / f"sarco_a__{name}.gds")).cells[0]
    t = Template(TEMPLATES, "a")
    site, height = t.site_width * 0.005, t.height * 0.005
    top = gdstk.Cell("kit_abut")

    # A row from x with its VGND at y, mirrored about that line where flipped
    def place(names, x, y, flipped):
        for entry in names:
            name, _, mirror = entry.partition("/")
            cell = cells[name]
            w = width(cell)
            my = mirror == "my"
            top.add(gdstk.Reference(cell, (round(x + w if my else x, 3), round(y, 3)), rotation=math.pi if my else 0,
                                    x_reflection=flipped != my))
            x += w

    pad = sum(width(cells[name]) for name in rows["pad"])
    low, high = rows["steps"]
    for i, step in enumerate(range(low, high + 1)):
        y = i * (3 * height + GAP_UM)
        place(rows["pad"] + rows["cells"] + rows["pad"], 0.0, y, False)
        place(rows["cells"], pad + step * site, y + 2 * height, True)
        place(rows["cells"], pad + step * site, y, True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(path))
    return top


@pytest.fixture(scope="module")
def own_a(tmp_path_factory):
    """GDS of rng_eqlatch_1 and of the vt test cell mixed (its lvt inverter at its right side), template A."""
    out = tmp_path_factory.mktemp("own_a")
    for stk, cdl, cell in ((ROOT / "cells/rng_eqlatch_1/rng_eqlatch_1.stk", ROOT / "cdl/sarco_a__rng_eqlatch_1.cdl", "rng_eqlatch_1"),
                           (CASES / "vt/mixed.stk", CASES / "vt/mixed_a.cdl", "mixed")):
        gds.write(run(stk, cdl, tname="a"), f"sarco_a__{cell}", out / f"sarco_a__{cell}.gds")
    return out


def test_lvt_cells_among_kit_cells_in_facing_rows_pass_the_kit_deck(own_a, tmp_path):
    kit = kit_root()
    rows = tomllib.loads((CASE / "rows.toml").read_text())
    array = tmp_path / "kit_abut.gds"
    top = build_array(own_a, kit / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds", rows, array)
    low, high = rows["steps"]
    placed = [ref.cell.name for ref in top.references]
    assert placed.count("sarco_a__rng_eqlatch_1") == 9 * (high - low + 1)
    assert placed.count("sarco_a__mixed") == 6 * (high - low + 1)

    # The kit's deck as signoff runs it, and lvtn.9, which that deck lacks
    rules, found, _ = run_deck(kit / "libs.tech/klayout/drc/sky130A_mr.drc", array, tmp_path / "kit.lyrdb", "kit_abut")
    assert {"hvtp.1", "hvtp.2", "lvtn.1a", "lvtn.2"} <= rules
    vt_rules, vt_found, _ = run_deck(CASE / "vt.drc", array, tmp_path / "vt.lyrdb", "kit_abut")
    assert "lvtn.9" in vt_rules
    assert found == {} and vt_found == {}
