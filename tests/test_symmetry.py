"""The latch's symmetry test (a): exact mirror outside the crossover, equal area and perimeter inside."""
import pytest

from conftest import CASES, run
from sarco import symmetry
from sarco.errors import SarcoError

SYM = CASES / "symmetry"


def verdict(name):
    nets, frame = symmetry.load(SYM / name, "V1", "V2")
    rows, ok = symmetry.check(nets, frame, "V1", "V2")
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
def test_bad_input_fails(case, says):
    with pytest.raises(SarcoError, match=says):
        symmetry.load(SYM / case, "V1", "V2")


def test_command_exit_codes(capsys):
    assert symmetry.main([str(SYM / "exact.json"), "V1", "V2"]) == 0
    assert symmetry.main([str(SYM / "moved.json"), "V1", "V2"]) == 1
    assert symmetry.main([str(SYM / "garbled.json"), "V1", "V2"]) == 1
    assert "FAIL" in capsys.readouterr().out
