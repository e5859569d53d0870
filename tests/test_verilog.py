# ==============================================================================
# test_verilog.py
# Tests of the Verilog writer
# ==============================================================================

import pytest

from conftest import CASES
from sarco import libread, verilog
from sarco.errors import SarcoError

LIB = CASES / "liberty"
PINS = {"A": {"direction": "input"}, "Y": {"direction": "output", "function": "!A"}}
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_specify_takes_the_named_entry_nearest_the_reference():
    lines = verilog.specify_block(libread.read(LIB / "small.lib"), LIB / "small.lib", "sarco_b__inv_1", PINS)
    text = "\n".join(lines)
    # index_1 nearest 0.1 ns is 0.1; index_2 nearest 0.005 pF is 0.005
    assert "(A -=> Y) = (0.0600, 0.0450);" in text
    assert "at input transition 0.1 ns, load 0.005 pF" in text


def test_model_with_specify():
    spec = verilog.specify_block(libread.read(LIB / "small.lib"), LIB / "small.lib", "sarco_b__inv_1", PINS)
    text = verilog.model("sarco_b__inv_1", PORTS, PINS, "cells/inv_1/cell.toml", spec)
    assert "assign Y = ~A;" in text and "specify" in text and text.rstrip().endswith("endmodule")


@pytest.mark.parametrize("case, says", [
    ("unbalanced.lib", "ends inside a group"),
    ("short_table.lib", "table of 2 rows for 3 x 2 indices"),
    ("zero_delay.lib", "a delay that is not positive"),
    ("no_such.lib", "Liberty missing"),
])
def test_bad_liberty_fails(case, says):
    with pytest.raises(SarcoError, match=says):
        verilog.specify_block(libread.read(LIB / case), LIB / case, "sarco_b__inv_1", PINS)


def test_unknown_cell_and_pin_fail():
    lib = libread.read(LIB / "small.lib")
    with pytest.raises(SarcoError, match="appears 0 times"):
        verilog.specify_block(lib, LIB / "small.lib", "sarco_b__nokit", PINS)
    with pytest.raises(SarcoError, match="has no pin Z"):
        verilog.specify_block(lib, LIB / "small.lib", "sarco_b__inv_1", {"Z": {"direction": "output"}})


def test_model_refuses_unknown_port_and_function_characters():
    with pytest.raises(SarcoError, match="port Y has no entry"):
        verilog.model("x", PORTS, {"A": {"direction": "input"}}, "t")
    with pytest.raises(SarcoError, match="a character the writer does not know"):
        verilog.model("x", PORTS, {"A": {"direction": "input"}, "Y": {"direction": "output", "function": "A+1"}}, "t")


LATCH_PINS = {"EQ": {"direction": "input"}, "Q": {"direction": "output", "random_after_fall_of": "EQ"}}


def test_latch_edges_become_edge_paths():
    lib = LIB / "latch.lib"
    text = "\n".join(verilog.specify_block(libread.read(lib), lib, "sarco_b__rng_eqlatch_1", LATCH_PINS))
    # nearest 0.1 ns is 0.05 (row 2), nearest 0.005 pF is 0.006 (column 3)
    assert "(negedge EQ => (Q : 1'b0)) = (1.5000, 1.5000);" in text
    assert "(posedge EQ => (Q : 1'b1)) = (0.9000, 0.9000);" in text


def test_latch_with_q_low_while_eq_high_takes_each_groups_own_edge():
    lib = LIB / "latch_q_low.lib"
    text = "\n".join(verilog.specify_block(libread.read(lib), lib, "sarco_b__rng_eqlatch_s", LATCH_PINS))
    assert "(negedge EQ => (Q : 1'b1)) = (1.5000, 1.5000);" in text
    assert "(posedge EQ => (Q : 1'b0)) = (0.9000, 0.9000);" in text


def test_edge_group_with_both_output_edges_fails():
    lib = LIB / "latch_both_edges.lib"
    with pytest.raises(SarcoError, match="holds cell_rise and cell_fall, not one edge"):
        verilog.specify_block(libread.read(lib), lib, "sarco_b__rng_eqlatch_1", LATCH_PINS)


def test_unknown_timing_type_fails():
    lib = LIB / "latch_bad_type.lib"
    with pytest.raises(SarcoError, match="known timing_sense and timing_type"):
        verilog.specify_block(libread.read(lib), lib, "sarco_b__rng_eqlatch_1", LATCH_PINS)


def test_committed_models_compile_with_their_specify_blocks(tmp_path):
    import shutil
    import subprocess
    from pathlib import Path

    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    views = sorted((Path(__file__).resolve().parents[1] / "verilog").glob("*/*.v"))
    assert views
    for view in views:
        run = subprocess.run([iverilog, "-gspecify", "-o", str(tmp_path / "model"), str(view)],
                             capture_output=True, text=True)
        assert run.returncode == 0, f"{view.name}: {run.stderr}"
