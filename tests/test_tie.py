# ==============================================================================
# test_tie.py
# Tie cell characterisation and views, no ngspice
# ==============================================================================
import math
import shutil
from pathlib import Path

import pytest

from char import cells, checks, liberty, tie
from char.plan import CharError
from sarco import verilog
from sarco.errors import SarcoError
from sim.spice import SimError

CASES = Path(__file__).resolve().parent / "cases" / "tie"
PDK_CASES = Path(__file__).resolve().parent / "cases" / "char"
TT = ("tt_025C_1v80", "tt", 1.8, 25.0)
FLOOR = liberty.TIE_LEAK_FLOOR_W


class StubWorker:
    def __init__(self, text, folder=None):
        self.text, self.decks, self.folder = text, [], folder

    def run(self, stem, deck_text):
        self.decks.append(deck_text)
        return self.text


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A project root with conb_1's cell.toml, LEF and extracted netlist in library b."""
    (tmp_path / "cells" / "conb_1").mkdir(parents=True)
    shutil.copy(CASES / "cell.toml", tmp_path / "cells" / "conb_1" / "cell.toml")
    (tmp_path / "build" / "b" / "lef").mkdir(parents=True)
    shutil.copy(CASES / "conb_1.lef", tmp_path / "build" / "b" / "lef" / "sarco_b__conb_1.lef")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(CASES / "conb_1.spice", tmp_path / "build" / "extracted" / "sarco_b__conb_1.spice")
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    shutil.copy(PDK_CASES / "sky130.lib.spice", kit / "sky130.lib.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def load(root):
    return cells.load("sarco_b__conb_1", "b", root)


def results(root):
    return tie.run(load(root), TT, StubWorker((CASES / "op.out").read_text()))[0]


# Kind and functions

def test_cell_without_inputs_is_a_tie(root):
    cell = load(root)
    assert cell.kind == "tie" and cell.outputs == ["HI", "LO"] and cell.inputs == []
    assert cell.area_um2 == pytest.approx(1.38 * 4.08)


@pytest.mark.parametrize("pin, says", [
    ('HI = { direction = "output", function = "A" }', "A is not an input"),
    ('HI = { direction = "output", function = "01" }', "can't read it"),
    ('HI = { direction = "output", function = "1 &" }', "expected a pin"),
    ('HI = { direction = "output" }', "needs a constant function"),
])
def test_tie_output_must_be_a_constant(root, pin, says):
    (root / "cells" / "conb_1" / "cell.toml").write_text(
        f'[pins]\n{pin}\nLO = {{ direction = "output", function = "0" }}\n')
    with pytest.raises(CharError, match=says):
        load(root)


@pytest.mark.parametrize("function, levels, value", [
    ("1", {}, 1), ("0", {}, 0), ("!0", {}, 1), ("(1)", {}, 1), ("A&1", {"A": 0}, 0), ("A|0", {"A": 1}, 1),
])
def test_constants_in_functions(function, levels, value):
    assert cells.evaluate(function, levels) == value


# Characterisation

def test_run_reads_levels_and_leakage(root):
    worker = StubWorker((CASES / "op.out").read_text())
    res, sims = tie.run(load(root), TT, worker)
    assert sims == 1
    assert res["leakage_w"] == pytest.approx(-2.5e-17)
    assert res["outputs_v"] == {"HI": pytest.approx(1.8), "LO": pytest.approx(2.1e-17)}
    assert "xdut vgnd vnb vpb vpwr p_hi p_lo sarco_b__conb_1" in worker.decks[0]
    assert "option gmin=1e-15" in worker.decks[0]


def test_run_without_a_level_fails(root):
    text = "\n".join(line for line in (CASES / "op.out").read_text().splitlines() if "lo_v" not in line)
    with pytest.raises(SimError, match="sarco_b__conb_1 at tt_025C_1v80, operating point: no value for lo_v"):
        tie.run(load(root), TT, StubWorker(text))


@pytest.mark.parametrize("pin, level, ok", [
    ("HI", 0.9 * 1.8 + 1e-4, True), ("HI", 0.9 * 1.8 - 1e-4, False),
    ("LO", 0.1 * 1.8 - 1e-4, True), ("LO", 0.1 * 1.8 + 1e-4, False),
])
def test_outputs_within_a_tenth_of_their_rail(root, pin, level, ok):
    raw = {("op", "leak_w"): 0.0, ("op", "hi_v"): 1.8, ("op", "lo_v"): 0.0, ("op", f"{pin.lower()}_v"): level}
    if ok:
        assert tie.results(load(root), TT, raw)["outputs_v"][pin] == level
    else:
        with pytest.raises(CharError, match=f"{pin} stands at"):
            tie.results(load(root), TT, raw)


# Liberty

@pytest.mark.parametrize("watts, text", [
    (FLOOR * 0.999, "0"), (-FLOOR * 0.999, "0"), (0.0, "0"), (FLOOR, "1e-06"), (2e-12, "0.002"),
])
def test_leakage_under_the_floor_is_written_as_zero(watts, text):
    assert liberty.tie_leakage(watts, "x:") == text


@pytest.mark.parametrize("watts, says", [
    (-FLOOR, "flows back into the supplies"), (math.nan, "no value"), (None, "no value"), (math.inf, "no value"),
])
def test_leakage_back_into_the_supplies_or_missing_fails(watts, says):
    with pytest.raises(CharError, match=f"x: cell_leakage_power: .*{says}"):
        liberty.tie_leakage(watts, "x:")


def test_writer_writes_constant_pins_and_no_arc(root):
    text = liberty.text("b", TT, [(load(root), results(root))], "test")
    cell = text[text.index('cell ("sarco_b__conb_1")'):]
    assert "cell_leakage_power : 0;" in cell and "area : 5.6304;" in cell
    assert 'function : "1";' in cell and 'function : "0";' in cell
    assert "timing ()" not in cell and "capacitance" not in cell and "leakage_power ()" not in cell


# Second calculation

def lib(root, res):
    path = root / "build" / "b" / "lib" / "sarco_b__tt_025C_1v80.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.text("b", TT, [(load(root), res)], "test"))


def test_second_calculation_leaves_out_the_channels(root):
    lib(root, results(root))
    worker = StubWorker((CASES / "check.out").read_text(), root)
    [row] = checks.tie_checks("b", TT, root, worker)
    assert row["ok"] and row["liberty"] == 0
    assert row["second"] == pytest.approx(1.8 * 3e-16 * 1e15)
    assert ".nodeset v(p_hi)=0 v(p_lo)=1.8" in worker.decks[0]
    assert "| 0 with the second under 1 fW | pass |" in checks.markdown("b", [row])


def test_second_calculation_just_over_the_floor_fails(root):
    lib(root, results(root))
    text = (CASES / "check.out").read_text().replace("[ibd] = 1.0e-16", f"[ibd] = {FLOOR / 1.8 - 1.9e-16:.6e}")
    [row] = checks.tie_checks("b", TT, root, StubWorker(text, root))
    assert row["second"] > FLOOR * 1e15 and not row["ok"]
    assert "| FAIL |" in checks.markdown("b", [row])


def test_second_calculation_refuses_the_wrong_state(root):
    lib(root, results(root))
    text = (CASES / "check.out").read_text().replace("v(p_hi) = 1.7999999950e+00", "v(p_hi) = 0.2")
    with pytest.raises(CharError, match="operating point from the other state: HI stays at 0.2 V"):
        checks.tie_checks("b", TT, root, StubWorker(text, root))


def test_second_calculation_refuses_a_missing_current(root):
    lib(root, results(root))
    text = "\n".join(line for line in (CASES / "check.out").read_text().splitlines() if "x1" not in line or "[ibs]" not in line)
    with pytest.raises(CharError, match=r"printed no ibs of m\.xdut\.x1"):
        checks.tie_checks("b", TT, root, StubWorker(text, root))


def test_second_calculation_needs_the_liberty_figure(root):
    lib(root, results(root))
    path = root / "build" / "b" / "lib" / "sarco_b__tt_025C_1v80.lib"
    path.write_text(path.read_text().replace("        cell_leakage_power : 0;\n", ""))
    with pytest.raises(CharError, match="sarco_b__conb_1 has no cell_leakage_power"):
        checks.tie_checks("b", TT, root, StubWorker((CASES / "check.out").read_text(), root))


@pytest.mark.parametrize("scale, ok", [(1.09, True), (1.11, False), (1 / 1.11, False)])
def test_a_leakage_figure_over_the_floor_is_held_to_the_bound(scale, ok):
    row = checks.tie_row("x", "tt", "DC", 2e-12, 2e-12 * scale)
    assert row["ok"] == ok and row["unit"] == "fW"


# Verilog

PINS = {"HI": {"direction": "output", "function": "1"}, "LO": {"direction": "output", "function": "0"}}
PORTS = ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


def test_model_assigns_constants_without_specify():
    text = verilog.model("sarco_b__conb_1", PORTS, PINS, "cells/conb_1/cell.toml")
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text and "specify" not in text
    assert verilog.expression("!1 & A1", "t") == "~1'b1 & A1"


def test_writer_gives_a_tie_no_specify_block(tmp_path):
    (tmp_path / "cells" / "conb_1").mkdir(parents=True)
    shutil.copy(CASES / "cell.toml", tmp_path / "cells" / "conb_1" / "cell.toml")
    (tmp_path / "build" / "cdl").mkdir(parents=True)
    (tmp_path / "build" / "cdl" / "sarco_b__conb_1.cdl").write_text(
        ".SUBCKT sarco_b__conb_1\n+ VGND VNB VPB VPWR HI LO\n.ENDS\n")
    # The Liberty named is never read for a cell without inputs
    verilog.write(tmp_path, "b", "conb_1", tmp_path / "out", tmp_path / "no_such.lib")
    text = (tmp_path / "out" / "b" / "verilog" / "sarco_b__conb_1.v").read_text()
    assert "module sarco_b__conb_1 (VGND, VNB, VPB, VPWR, HI, LO);" in text and "specify" not in text


def test_model_refuses_a_verilog_literal_as_function():
    with pytest.raises(SarcoError, match="a character the writer does not know"):
        verilog.model("x", PORTS, PINS | {"HI": {"direction": "output", "function": "1'b1"}}, "t")
