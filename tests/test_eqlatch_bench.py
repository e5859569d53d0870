# ==============================================================================
# test_eqlatch_bench.py
# Tests of the latch bench's logic, without ngspice
# ==============================================================================

from pathlib import Path

import pytest

from benches import eqlatch as eb
from sim import latch, spice
from sim.spice import SimError

CASES = Path(__file__).resolve().parent / "cases" / "eqlatch"
FF = 1e-15


def caps(name):
    path = CASES / name
    return latch.node_caps(spice.read_subckt(path), path)


def test_numbers_in_both_of_magics_forms():
    assert spice.spice_number("2.551e-17") == pytest.approx(2.551e-17)
    assert spice.spice_number("0.05405f") == pytest.approx(5.405e-17)
    assert spice.spice_number("54fF") == pytest.approx(5.4e-14)
    assert spice.spice_number("1meg") == pytest.approx(1e6)
    assert spice.spice_number("1e-15F") == pytest.approx(1e-30)   # F is femto, as in ngspice
    for bad in ("0.41q", "abc", "1.2.3", ""):
        with pytest.raises(SimError, match="not a number"):
            spice.spice_number(bad)


def test_node_capacitance_counts_coupling_on_both_sides():
    # V1: Cw0 (to V2) 0.05 + Cw1 0.4 + Cw2 0.12 + C5 0.03 + C7 0.02 = 0.62 fF
    # V2: Cw0 (to V1) 0.05 + Cw3 0.41 + Cw4 0.12 (continued line) + C6 (as v2) 0.03 + C8 0.02
    c1, c2 = caps("extracted.spice")
    assert c1 == pytest.approx(0.62 * FF)
    assert c2 == pytest.approx(0.63 * FF)
    dc, pct = latch.mismatch(c1, c2)
    assert dc == pytest.approx(0.01 * FF)
    assert pct == pytest.approx(0.01 / 0.62 * 100)


def test_mismatch_either_way_round():
    # the same |dC| on the larger and on the smaller side of C(V1)
    dc_up, pct_up = latch.mismatch(10 * FF, 10.1 * FF)
    dc_down, pct_down = latch.mismatch(10 * FF, 9.9 * FF)
    assert pct_up == pytest.approx(1.0)
    assert pct_down == pytest.approx(1.0)
    assert dc_up == pytest.approx(0.1 * FF)
    assert dc_down == pytest.approx(-0.1 * FF)
    # the specification's percentage is of C(V1)
    assert latch.mismatch(12 * FF, 10 * FF)[1] == pytest.approx(2 / 12 * 100)


def test_schematic_has_no_capacitance_figures():
    assert caps("schematic.spice") is None


def test_missing_node_fails():
    with pytest.raises(SimError, match="no net V2"):
        caps("no_v2.spice")


def test_garbled_capacitor_fails():
    with pytest.raises(SimError, match=r"garbled.spice:\d+: can't read the capacitor's "
                                       r"value '0.41q'"):
        caps("garbled.spice")


def test_capacitor_without_value_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt c EQ VGND VNB VPB VPWR Q\nX0 V1 V2 VGND VNB n\nC0 V1 V2\n.ends\n")
    with pytest.raises(SimError, match="without two nets and a value"):
        latch.node_caps(spice.read_subckt(path), path)


def test_rc_pieces_fail(tmp_path):
    path = tmp_path / "rc.spice"
    path.write_text(".subckt c EQ VGND VNB VPB VPWR Q\nX0 V1 V2 VGND VNB n\n"
                    "C0 V1 V2 1f\nC1 V1__1 VGND 1f\nC2 V2 VGND 1f\n.ends\n")
    with pytest.raises(SimError, match="rc extraction"):
        latch.node_caps(spice.read_subckt(path), path)


def test_offset_transform_finds_the_four_core_devices():
    sub = spice.read_subckt(CASES / "extracted.spice")
    core = latch.core_devices(sub)
    assert sorted(sub[2][i][1][0] for i, _ in core) == ["X0", "X1", "X2", "X3"]
    text = latch.offset_subckt(sub)
    lines = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert text.splitlines()[0] == (".subckt eqlatch_dut EQ VGND VNB VPB VPWR Q V1 V2 G1 G2")
    # inverter 1 (gate was V2, drives V1) gets G1; inverter 2 gets G2; nothing else moves
    assert lines["X0"][1:5] == ["V1", "G1", "VGND", "VNB"]
    assert lines["X1"][1:5] == ["VPWR", "G1", "V1", "VPB"]
    assert lines["X2"][1:5] == ["VGND", "G2", "V2", "VNB"]
    assert lines["X3"][1:5] == ["V2", "G2", "VPWR", "VPB"]
    assert lines["X4"][1:5] == ["V2", "EQ", "V1", "VNB"]
    assert lines["X5"][2] == "V1" and lines["X7"][2] == "V2"
    assert sum(1 for w in text.split() if w.startswith("C")) == 11
    assert eb.instance(sub) == "xdut eq 0 0 vpwr vpwr q v1 v2 g1 g2 eqlatch_dut"


def test_offset_transform_takes_folded_fingers():
    sub = spice.read_subckt(CASES / "folded_core.spice")
    core = dict((sub[2][i][1][0], gate) for i, gate in latch.core_devices(sub))
    assert core == {"X0": "v2", "X1": "v2", "X11": "v2", "X2": "v1", "X3": "v1", "X13": "v1"}
    lines = {line.split()[0]: line.split() for line in latch.offset_subckt(sub).splitlines()[1:-1]}
    assert lines["X11"][2] == "G1" and lines["X13"][2] == "G2"


@pytest.mark.parametrize("name, count", [("five_core.spice", 5), ("three_core.spice", 3)])
def test_offset_transform_fails_on_another_count(name, count):
    sub = spice.read_subckt(CASES / name)
    with pytest.raises(SimError, match=f"{count} core devices"):
        latch.offset_subckt(sub)


def test_complete_log_parses():
    raw = spice.raw_values((CASES / "complete.out").read_text(), eb.RAW)
    assert raw["vs_v"] == pytest.approx(0.807287)
    assert raw["t_settle_a_s"] == pytest.approx(3.62265e-9)


def test_failed_measure_fails():
    with pytest.raises(SimError, match="ngspice: Error: measure  m_t_settle"):
        spice.raw_values((CASES / "meas_failed.out").read_text(), eb.RAW)


def test_missing_value_fails():
    with pytest.raises(SimError, match="no value for vd_eq_v, q_pos_v, q_neg_v, trip_v"):
        spice.raw_values((CASES / "no_value.out").read_text(), eb.RAW)


def test_eq2_at_a_hand_computed_point():
    # 1/2 * 1 fF / (4 fF + 1 fF) * (0.80 V - 0.85 V) = -5 mV
    assert latch.eq2(1 * FF, 4 * FF, 1 * FF, 0.80, 0.85) == pytest.approx(-5e-3)
    # dC of the other sign, or V_out0 on the other side of V_S, flips it
    assert latch.eq2(-1 * FF, 4 * FF, 1 * FF, 0.80, 0.85) == pytest.approx(5e-3)
    assert latch.eq2(1 * FF, 4 * FF, 1 * FF, 0.90, 0.85) == pytest.approx(5e-3)


def test_figures_signs_and_units():
    raw = spice.raw_values((CASES / "complete.out").read_text(), eb.RAW)
    out = eb.figures(raw, (0.62 * FF, 0.63 * FF), eb.SETTINGS, 1.8)
    c = (6.90911e-15 - 9.88537e-16)
    assert out["cnode_ff"] == pytest.approx(c / FF)
    assert out["dc_ff"] == pytest.approx(0.01)
    assert out["voff_eq2_uv"] == pytest.approx(
        0.5 * 0.01 * FF / 6.90911e-15 * (0.736363 - 0.807287) * 1e6)
    # ctest on V2 moved the trip to -3519 uV: it acts on the latch as +3519 uV would
    assert out["voff_bal_uv"] == pytest.approx(3519.01 + 0.00476837, rel=1e-6)
    assert out["eq2_ratio"] == pytest.approx(out["voff_bal_uv"] / out["voff_eq2_test_uv"])
    # Q follows V1: +50 mV left Q at 0, -50 mV at vdd
    assert raw["q_pos_v"] < 0.1 and raw["q_neg_v"] > 1.7
    assert out["pos_ok"] == 1 and out["neg_ok"] == 1
    assert out["eq_min_ns"] == pytest.approx(3.62265 - 0.52)


def test_no_equalisation_fails_plainly():
    """Where the operating point with EQ high splits V1 and V2, no decision means anything."""
    raw = spice.raw_values((CASES / "complete.out").read_text(), eb.RAW)
    raw["vd_eq_v"] = -0.0799
    with pytest.raises(SimError, match="EQ does not equalise: V1 - V2 = -79.9 mV"):
        eb.figures(raw, None, eb.SETTINGS, 1.8)


def test_equaliser_just_inside_and_past_its_limit():
    raw = spice.raw_values((CASES / "complete.out").read_text(), eb.RAW)
    raw["vd_eq_v"] = 4.99e-6
    eb.figures(raw, None, eb.SETTINGS, 1.8)
    raw["vd_eq_v"] = 5.0e-6
    with pytest.raises(SimError, match="EQ does not equalise"):
        eb.figures(raw, None, eb.SETTINGS, 1.8)


def test_slow_equaliser_is_printed_not_hidden(capsys):
    """A residual still over the limit at the end of the long EQ pulse leaves eq_min_ns unmeasured
    (no number stands in for it) and prints the residual, for the bench's own row to judge."""
    raw = spice.raw_values((CASES / "complete.out").read_text(), eb.RAW)
    raw["res_last_a_v"] = 33.9e-6
    del raw["t_settle_a_s"]
    out = eb.figures(raw, None, eb.SETTINGS, 1.8)
    assert "eq_min_ns" not in out and abs(out["eq_long_residual_uv"] - 33.9) < 1e-9
    assert "eq_min_ns is not measured" in capsys.readouterr().err


@pytest.mark.parametrize("a, b", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_the_larger_residual_is_taken_in_both_orders(a, b):
    raw = spice.raw_values((CASES / "complete.out").read_text(), eb.RAW)
    raw["res_a_v"], raw["res_b_v"] = a, b
    assert abs(eb.figures(raw, None, eb.SETTINGS, 1.8)["eq_residual_uv"] - 3.0) < 1e-9


def test_wrong_forced_output_is_zero():
    raw = spice.raw_values((CASES / "complete.out").read_text(), eb.RAW)
    raw["q_pos_v"] = 0.9
    out = eb.figures(raw, None, eb.SETTINGS, 1.8)
    assert out["pos_ok"] == 0 and out["neg_ok"] == 1
    raw["q_pos_v"], raw["q_neg_v"] = 0.0, 0.9
    out = eb.figures(raw, None, eb.SETTINGS, 1.8)
    assert out["pos_ok"] == 1 and out["neg_ok"] == 0
    assert "dc_pct" not in out and "voff_eq2_uv" not in out


def test_template_is_filled_completely():
    values = eb.derived(eb.SETTINGS, 1.8)
    values.update(corner="tt_025C_1v80", header="header.spice", dut="eqlatch_dut.spice",
                  instance="xdut eq 0 0 vpwr vpwr q v1 v2 g1 g2 eqlatch_dut")
    deck = spice.fill(eb.TEMPLATE.read_text(), values, eb.TEMPLATE.name)
    assert "@" not in deck.replace("alter @", "")
    assert deck.splitlines()[0].startswith("* eqlatch")
    assert "set num_threads=1" in deck
    with pytest.raises(SimError, match="no value for @corner@"):
        spice.fill("* t @corner@\n", {}, eb.TEMPLATE.name)


def test_missing_environment_fails(monkeypatch):
    for key in ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv("SIGNOFF_" + key, raising=False)
    with pytest.raises(SimError, match="SIGNOFF_CORNER is not set"):
        spice.environment()


def test_the_two_benches_split_the_figures():
    raw = spice.raw_values((CASES / "complete.out").read_text(), eb.RAW)
    out = eb.figures(raw, (0.62 * FF, 0.63 * FF), eb.SETTINGS, 1.8)
    cell, model = eb.printed(out, "cell"), eb.printed(out, "model")
    assert set(cell) | set(model) == set(out) and not set(cell) & set(model)
    assert {"dc_pct", "pos_ok", "neg_ok", "eq_min_ns"} <= set(cell)
    assert {"eq2_ratio", "voff_bal_uv", "voff_eq2_uv"} <= set(model)


@pytest.mark.parametrize("decide_ns", ["0.2", "100.5"])
def test_decision_time_out_of_range_fails(decide_ns, capsys):
    assert eb.main(["--decide-ns", decide_ns]) == 2
    assert "--decide-ns" in capsys.readouterr().err


@pytest.mark.parametrize("eq_long_ns", ["9.9", "200.5"])
def test_long_eq_pulse_out_of_range_fails(eq_long_ns, capsys):
    assert eb.main(["--eq-long-ns", eq_long_ns]) == 2
    assert "--eq-long-ns" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# The devices bench: the request's device rule on the core
# ------------------------------------------------------------------------------
def core_case(tmp_path, edit):
    """The extracted case with one core device's line rewritten by edit(words)."""
    lines = (CASES / "extracted.spice").read_text().splitlines()
    out = []
    for line in lines:
        words = line.split()
        out.append(" ".join(edit(words)) if words and words[0] in ("X0", "X1", "X2", "X3") else line)
    path = tmp_path / "case.spice"
    path.write_text("\n".join(out) + "\n")
    return spice.read_subckt(path)


def test_lvt_core_at_the_least_length_passes():
    out = eb.core_rule(spice.read_subckt(CASES / "extracted.spice"))
    assert out == {"core_off_model": 0, "core_l_min_um": pytest.approx(0.35)}


def test_a_logic_core_counts_each_device_off_the_rule(tmp_path):
    def logic(words):
        return [w.replace("nfet_01v8_lvt", "nfet_01v8").replace("pfet_01v8_lvt", "pfet_01v8_hvt") for w in words]
    assert eb.core_rule(core_case(tmp_path, logic))["core_off_model"] == 4


@pytest.mark.parametrize("dev", ["X0", "X3"])
def test_one_device_off_the_rule_either_side(tmp_path, dev):
    def one(words):
        return [w.replace("_lvt", "") for w in words] if words[0] == dev else words
    assert eb.core_rule(core_case(tmp_path, one))["core_off_model"] == 1


@pytest.mark.parametrize("first, second", [("0.345", "0.5"), ("0.5", "0.345")])
def test_the_least_length_is_taken_in_both_orders(tmp_path, first, second):
    def lengths(words):
        length = first if words[0] == "X0" else second if words[0] == "X3" else "0.5"
        return [f"l={length}" if w.startswith("l=") else w for w in words]
    assert eb.core_rule(core_case(tmp_path, lengths))["core_l_min_um"] == pytest.approx(0.345)


def test_a_core_device_without_its_length_fails(tmp_path):
    def no_l(words):
        return [w for w in words if not w.startswith("l=")] if words[0] == "X1" else words
    with pytest.raises(SimError, match="X1 has no model and l="):
        eb.core_rule(core_case(tmp_path, no_l))


def test_a_garbled_length_fails(tmp_path):
    def garbled(words):
        return [("l=0.3.5" if w.startswith("l=") else w) for w in words] if words[0] == "X2" else words
    with pytest.raises(SimError, match="not a number"):
        eb.core_rule(core_case(tmp_path, garbled))


def test_devices_bench_without_its_netlist_fails(monkeypatch, tmp_path, capsys):
    for key, value in (("CORNER", "tt_025C_1v80"), ("VDD", "1.8"), ("TEMP", "25"), ("DIR", str(tmp_path)),
                       ("HEADER", str(CASES / "extracted.spice")), ("NETLIST", str(tmp_path / "none.spice"))):
        monkeypatch.setenv("SIGNOFF_" + key, value)
    assert eb.main(["--figures", "devices"]) == 1
    assert "no file" in capsys.readouterr().err


def test_devices_bench_prints_its_two_figures(monkeypatch, tmp_path, capsys):
    for key, value in (("CORNER", "tt_025C_1v80"), ("VDD", "1.8"), ("TEMP", "25"), ("DIR", str(tmp_path)),
                       ("HEADER", str(CASES / "extracted.spice")), ("NETLIST", str(CASES / "extracted.spice"))):
        monkeypatch.setenv("SIGNOFF_" + key, value)
    assert eb.main(["--figures", "devices"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1:] == ["core_off_model = 0", "core_l_min_um = 0.35"]
