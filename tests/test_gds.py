# ==============================================================================
# test_gds.py
# Units and coordinates of a written GDS
# ==============================================================================

import gdstk
import pytest

from conftest import CASES, RULES, TEMPLATES
from sarco import cli


def test_gds_is_on_the_kits_units_with_coordinates_in_um(tmp_path):
    (tmp_path / "cdl").mkdir()
    (tmp_path / "cdl/sarco_b__inv_1.cdl").write_text((CASES / "stick/inv_1.cdl").read_text())
    cli.compact_cell(CASES / "stick/inv_1.stk", tmp_path / "cdl", TEMPLATES, RULES, "b", tmp_path / "out")
    path = tmp_path / "out/b/gds/sarco_b__inv_1.gds"
    assert gdstk.gds_units(str(path)) == pytest.approx((1e-6, 1e-9), rel=1e-12)
    lib = gdstk.read_gds(str(path))
    assert (lib.unit, lib.precision) == pytest.approx((1e-6, 1e-9), rel=1e-12)

    # Boundary of three sites and the VPWR rail's top edge, 4.08 + 0.24 um
    cell = lib.cells[0]
    boundary = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (236, 0)]
    assert len(boundary) == 1
    assert [*boundary[0][0], *boundary[0][1]] == pytest.approx([0.0, 0.0, 1.38, 4.08], abs=1e-9)
    rails = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (68, 20)]
    assert max(box[1][1] for box in rails) == pytest.approx(4.32, abs=1e-9)
