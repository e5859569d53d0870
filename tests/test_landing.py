# ==============================================================================
# test_landing.py
# Tests of via landing and of li1 and met1 minimum areas
# ==============================================================================

import pytest

from conftest import CASES, run
from sarco.errors import SarcoError

LANDING = CASES / "landing"
INV_CDL = CASES / "stick" / "inv_1.cdl"


def compacted(stk, rules=None):
    kw = {"rules": LANDING / rules} if rules else {}
    return run(LANDING / stk, INV_CDL, **kw)


def test_a_via_at_the_end_of_its_wire_lands():
    layout = compacted("via_at_wire_end.stk")
    mcon = next(r for r in layout.rects if r.layer == "mcon" and r.net == "A")
    wire = [r for r in layout.rects if r.layer == "li1" and r.net == "A" and r.x0 <= mcon.x0 and mcon.x1 <= r.x1]
    assert max(r.y1 for r in wire) == mcon.y1


def test_a_via_5nm_past_its_wire_under_ct4_names_the_line():
    with pytest.raises(SarcoError) as e:
        compacted("via_at_wire_end.stk", "ct4_past.toml")
    assert "landing/via_at_wire_end.stk:9: the via of A at column 1 (2.890 um) lands on no li1 of A (ct.4)" in str(e.value)


def test_a_via_where_its_net_has_no_li1_names_the_line():
    with pytest.raises(SarcoError) as e:
        compacted("via_off_li1.stk")
    assert "landing/via_off_li1.stk:9: the via of A at column 0 (2.210 um) lands on no li1 of A" in str(e.value)


def test_li1_at_li6_passes():
    """The stub's li1 is 0.17 x 0.17 um, and a li.6 of exactly that holds."""
    assert compacted("li1_stub.stk", "li6_at_stub.toml").report["sites"] == 3


@pytest.mark.parametrize("rules, least", [(None, "0.0561"), ("li6_past_stub.toml", "0.02975")])
def test_li1_under_li6_names_its_lines(rules, least):
    with pytest.raises(SarcoError) as e:
        compacted("li1_stub.stk", rules)
    assert (f"landing/li1_stub.stk:7: a piece of A's li1 (lines 7, 9) has an area of 0.02890 um2, under li.6's "
            f"{least} um2") in str(e.value)


def test_a_via_without_met1_fails_m16():
    with pytest.raises(SarcoError) as e:
        compacted("met1_pad.stk")
    assert "landing/met1_pad.stk:8: a piece of A's met1 has an area of 0.06670 um2, under m1.6's 0.083 um2" in str(e.value)


def test_an_area_rule_missing_is_an_error():
    with pytest.raises(SarcoError) as e:
        compacted("via_at_wire_end.stk", "li6_missing.toml")
    assert "li6_missing.toml: rule area.li1_um2 missing" in str(e.value)


def test_an_area_rule_garbled_is_an_error():
    with pytest.raises(SarcoError) as e:
        compacted("via_at_wire_end.stk", "li6_garbled.toml")
    assert "li6_garbled.toml: rule area.li1_um2 must be a number of um2, found '0.0561'" in str(e.value)
