# ==============================================================================
# test_tap_row.py
# Template B's tap alone and among fill cells, kit DRC deck
# ==============================================================================

import tomllib

import gdstk
import pytest

from conftest import CASES, ROOT, kit_root, run, run_deck, width
from sarco import gds
from sarco.template import Template

CASE = CASES / "tap_row"
ROW_GAP_UM = 5.0        # between rows, past every spacing rule


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """The tap, both fill cells and inv_1 of template B, compacted and read back from their GDS."""
    out = tmp_path_factory.mktemp("tap_row")
    sticks = {"tap": None, "fill_1": None, "fill_4": None, "inv_1": ROOT / "cdl/sarco_b__inv_1.cdl"}
    found = {}
    for name, cdl in sticks.items():
        path = out / f"sarco_b__{name}.gds"
        gds.write(run(ROOT / f"cells/{name}/{name}.stk", cdl), f"sarco_b__{name}", path)
        found[name] = gdstk.read_gds(str(path)).cells[0]
    return found


def build_rows(cells, rows, path):
    """Write the rows under top cell tap_row; return each row's gaps as (row, x0, x1) in um."""
    t = Template(ROOT / "templates/templates.toml", "b")
    site, height = t.site_width * 0.005, t.height * 0.005
    top = gdstk.Cell("tap_row")
    gaps = []
    for i, row in enumerate(rows):
        x, y = 0.0, i * (height + ROW_GAP_UM)
        for entry in row:
            if isinstance(entry, int):
                gaps.append((i, x, x + entry * site))
                x += entry * site
                continue
            top.add(gdstk.Reference(cells[entry], (round(x, 3), round(y, 3))))
            x += width(cells[entry])
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(path))
    return gaps


def check(cells, rows, tmp_path):
    """Violations of the kit's deck and of the implant deck on the rows, and the rows' gaps."""
    array = tmp_path / "tap_row.gds"
    gaps = build_rows(cells, rows, array)
    rules, found, items = run_deck(kit_root() / "libs.tech/klayout/drc/sky130A_mr.drc", array, tmp_path / "kit.lyrdb",
                                   "tap_row")
    assert {"nwell.2a", "nsdm.1", "psdm.2", "hvtp.1"} <= rules
    implant_rules, implant_found, _ = run_deck(CASE / "implant.drc", array, tmp_path / "implant.lyrdb", "tap_row")
    assert implant_rules == {"n/psdm.10a", "n/psdm.10b"}
    return found | implant_found, items, gaps


def test_lone_tap_and_filled_gaps_pass_the_kit_deck(cells, tmp_path):
    rows = tomllib.loads((CASE / "rows.toml").read_text())["clean"]
    found, _, _ = check(cells, rows, tmp_path)
    assert found == {}


def test_open_gaps_break_only_nwell_spacing_and_only_inside_the_gaps(cells, tmp_path):
    rows = tomllib.loads((CASE / "rows.toml").read_text())["open"]
    found, items, gaps = check(cells, rows, tmp_path)
    assert found == {"nwell.2a": 2 * len(rows)}

    # Each violation lies between the nwell edges on either side of one gap, 0.19 past the cells
    for rule, (x0, x1) in items:
        assert any(g0 - 0.19 - 1e-6 <= x0 and x1 <= g1 + 0.19 + 1e-6 for _, g0, g1 in gaps), (rule, x0, x1)
