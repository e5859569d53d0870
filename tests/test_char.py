# ==============================================================================
# test_char.py
# Characterisation on small cases, no ngspice
# ==============================================================================
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from char import cells, checks, latch, liberty, logic, plan
from char.plan import CharError
from pool import driver
from sim import spice
from sim.spice import SimError

CASES = Path(__file__).resolve().parent / "cases" / "char"
TT = ("tt_025C_1v80", "tt", 1.8, 25.0)


@pytest.fixture
def root(tmp_path):
    """A project root with inv_1's cell.toml and LEF, and library b's configuration, no netlist."""
    (tmp_path / "cells" / "inv_1").mkdir(parents=True)
    shutil.copy(CASES / "cell.toml", tmp_path / "cells" / "inv_1" / "cell.toml")
    (tmp_path / "build" / "b" / "lef").mkdir(parents=True)
    shutil.copy(CASES / "inv_1.lef", tmp_path / "build" / "b" / "lef" / "sarco_b__inv_1.lef")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sarco_b.toml").write_text('[library]\ncells = ["sarco_b__inv_1"]\n')
    (tmp_path / "signoff" / "sarco_b.limits.toml").write_text(
        '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    kit = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    shutil.copy(CASES / "sky130.lib.spice", kit / "sky130.lib.spice")
    return tmp_path


def with_netlist(root):
    (root / "build" / "extracted").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "inv_1.spice", root / "build" / "extracted" / "sarco_b__inv_1.spice")
    return cells.load("sarco_b__inv_1", "b", root)


# Reading ngspice's log

def test_failed_measure_names_cell_corner_and_point(root):
    cell = with_netlist(root)
    described = {pid: what for pid, what, *_ in logic.points(cell)}
    text = (CASES / "meas_failed.out").read_text()
    with pytest.raises(SimError, match=r"sarco_b__inv_1 at tt_025C_1v80, A to Y \(no side input\) at "
                                       r"transition 0\.07 ns, load 0\.009 pF: measure d1 failed"):
        spice.parse(text, logic.wanted(cell), "sarco_b__inv_1 at tt_025C_1v80", described)


def test_empty_value_names_the_point_and_figure(root):
    cell = with_netlist(root)
    described = {pid: what for pid, what, *_ in logic.points(cell)}
    with pytest.raises(SimError, match=r"sarco_b__inv_1 at tt_025C_1v80, A to Y \(no side input\) at "
                                       r"transition 0\.03 ns, load 0\.02 pF: no value for d1"):
        spice.parse((CASES / "empty_value.out").read_text(), [("a0s0i1j4", "d1")],
                    "sarco_b__inv_1 at tt_025C_1v80", described)


def test_voided_run_names_the_point(root):
    cell = with_netlist(root)
    described = {pid: what for pid, what, *_ in logic.points(cell)}
    with pytest.raises(SimError, match=r"transition 0\.9 ns, load 0\.09 pF: ngspice: .*Timestep too small"):
        spice.parse((CASES / "voided.out").read_text(), [], "sarco_b__inv_1 at tt_025C_1v80", described)


def test_log_values_are_read_by_point():
    text = "point: p1\nraw: p1 d1 = 1.5E-11\nraw: p1 lo1 = 2e-12\n"
    assert spice.parse(text, [("p1", "d1"), ("p1", "lo1")], "x", {}) == {("p1", "d1"): 1.5e-11,
                                                                        ("p1", "lo1"): 2e-12}


def test_template_placeholder_left_over_fails():
    with pytest.raises(SimError, match="no value for @load_ff@"):
        spice.fill("alterparam load_ff = @load_ff@\n", {}, "logic.sp")


# The slowest side state

def test_slowest_side_state_either_order():
    assert cells.slowest({"!B": 1e-10, "B": 2e-10}, "x") == ("B", 2e-10)
    assert cells.slowest({"B": 2e-10, "!B": 1e-10}, "x") == ("B", 2e-10)
    assert cells.slowest({"B": 1e-10, "!B": 2e-10}, "x") == ("!B", 2e-10)


def test_slowest_side_state_refuses_a_missing_value():
    with pytest.raises(CharError, match="no value for side state B"):
        cells.slowest({"!B": 1e-10, "B": math.nan}, "inv: cell_rise")
    with pytest.raises(CharError, match="no value for side state !B"):
        cells.slowest({"!B": None, "B": 1e-10}, "inv: cell_rise")


def xor_cell(monkeypatch):
    monkeypatch.setattr(plan, "LOGIC_SLEWS_NS", (0.01, 0.1))
    monkeypatch.setitem(plan.LOGIC_LOADS_PF, "xor2_1", (0.001, 0.01))
    monkeypatch.setitem(plan.SETTLE_PS_PER_FF, "xor2_1", 30.0)
    import tomllib
    pins = tomllib.loads((CASES / "xor2.toml").read_text())["pins"]
    return cells.Cell("sarco_b__xor2_1", "xor2_1", "logic", pins,
                      ports=["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"], area_um2=7.5)


def fake_raw(cell, delays):
    """Raw figures as the logic deck prints them; delays[(side index, edge)] in seconds."""
    raw, vdd = {}, TT[2]
    for pid, _, a, s, pin, side, slew, load, _ in logic.points(cell):
        fn = cell.pins["X"]["function"]
        up = cells.evaluate(fn, side | {pin: 1}) > cells.evaluate(fn, side | {pin: 0})
        ramp = slew * plan.RAMP_PER_SLEW * 1e-9
        t1 = plan.T_START_NS * 1e-9
        t2 = t1 + ramp + logic.window_ns(cell, slew, load) * 1e-9
        for k, start in ((1, t1), (2, t2)):
            rising = up if k == 1 else not up
            d = start + ramp / 2 + delays[(s, "rise" if rising else "fall")]
            raw |= {(pid, f"d{k}"): d, (pid, f"lo{k}"): d - 1e-11, (pid, f"hi{k}"): d + 1e-11,
                    (pid, f"end{k}"): vdd if rising else 0.0, (pid, f"qp{k}"): -2e-15, (pid, f"ip{k}"): 0.0,
                    (pid, f"qb{k}"): 0.0, (pid, f"ib{k}"): 0.0, (pid, f"ql{k}"): 1e-15 if rising else -1e-15,
                    (pid, f"qi{k}"): -2e-15 if k == 1 else 2e-15, (pid, f"ii{k}"): 0.0}
    for sid, levels in logic.states(cell):
        raw[(sid, "out_v")] = cells.evaluate(cell.pins["X"]["function"], levels) * vdd
        raw[(sid, "leak_w")] = 1e-12
    return raw


@pytest.mark.parametrize("slow", [0, 1])
def test_table_takes_the_slowest_side_state_in_both_orders(monkeypatch, slow):
    cell = xor_cell(monkeypatch)
    arcs = cells.arcs(cell)
    assert [(out, pin, sense, len(sides)) for out, pin, sense, sides in arcs] == [
        ("X", "A", "non_unate", 2), ("X", "B", "non_unate", 2)]
    delays = {(s, e): (150e-12 if s == slow else 100e-12) for s in (0, 1) for e in ("rise", "fall")}
    res = logic.results(cell, TT, fake_raw(cell, delays))
    for table in res["arcs"]:
        for kind in ("cell_rise", "cell_fall"):
            assert all(v == pytest.approx(150e-12) for r in table[kind] for v in r)


# The Liberty writer

def xor_results(monkeypatch):
    cell = xor_cell(monkeypatch)
    delays = {(s, e): 1e-10 for s in (0, 1) for e in ("rise", "fall")}
    return cell, logic.results(cell, TT, fake_raw(cell, delays))


def test_writer_writes_a_whole_cell(monkeypatch):
    cell, res = xor_results(monkeypatch)
    text = liberty.text("b", TT, [(cell, res)], "test")
    assert 'cell ("sarco_b__xor2_1")' in text and 'timing_sense : "non_unate"' in text
    assert "area : 7.5;" in text
    assert text.count("cell_rise (") == 2 and text.count("rise_power (") == 2


@pytest.mark.parametrize("bad, says", [(-1e-12, "is negative"), (0.0, "is zero"), (None, "no value"),
                                       (math.nan, "is not a number")])
def test_writer_refuses_a_hole_naming_cell_and_table(monkeypatch, bad, says):
    cell, res = xor_results(monkeypatch)
    res["arcs"][1]["fall_transition"][1][0] = bad
    with pytest.raises(CharError, match=rf"sarco_b__xor2_1 at tt_025C_1v80: B to X fall_transition at "
                                        rf"index_1 0\.1, index_2 0\.001: .*{says}"):
        liberty.text("b", TT, [(cell, res)], "test")


def test_writer_refuses_a_missing_capacitance(monkeypatch):
    cell, res = xor_results(monkeypatch)
    del res["pins"]["B"]["rise_capacitance_f"]
    with pytest.raises(CharError, match="sarco_b__xor2_1 at tt_025C_1v80: pin B capacitance: no value"):
        liberty.text("b", TT, [(cell, res)], "test")


def test_writer_refuses_a_zero_leakage(monkeypatch):
    cell, res = xor_results(monkeypatch)
    res["leakage_w"]["A&B"] = 0.0
    with pytest.raises(CharError, match="sarco_b__xor2_1 at tt_025C_1v80: leakage_power when A&B: 0 is zero"):
        liberty.text("b", TT, [(cell, res)], "test")


# Missing inputs

def test_missing_netlist_fails_clearly(root):
    with pytest.raises(CharError, match=r"sarco_b__inv_1: no extracted netlist build/extracted/sarco_b__inv_1\.spice "
                                        r"\(run signoff extract signoff/sarco_b\.toml sarco_b__inv_1\)"):
        cells.load("sarco_b__inv_1", "b", root)


def test_corner_without_models_fails_clearly(root):
    assert spice.models("tt", pdk_root=root / "pdk").endswith("sky130.lib.spice tt")
    with pytest.raises(SimError, match=r"has no section 'ss': no models for this corner"):
        spice.models("ss", pdk_root=root / "pdk")
    with pytest.raises(SimError, match=r"no model library .*nokit"):
        spice.models("tt", pdk_root=root / "nokit")
    with pytest.raises(SimError, match="PDK_ROOT is not set"):
        spice.models("tt", pdk_root="")


def test_driver_writes_no_liberty_on_a_missing_netlist(root, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(root / "pdk"))
    stale = root / "build" / "b" / "lib" / "sarco_b__tt_025C_1v80.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (old) { }\n")
    assert driver.main(["-T", "b", "--root", str(root)]) == 1
    err = capsys.readouterr().err
    assert "no extracted netlist" in err and "no Liberty written" in err
    assert not list((root / "build" / "b" / "lib").glob("*.lib*"))


def test_driver_fails_on_a_corner_without_models(root, monkeypatch, capsys):
    with_netlist(root)
    monkeypatch.setenv("PDK_ROOT", str(root / "pdk"))
    (root / "signoff" / "sarco_b.limits.toml").write_text(
        '[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n')
    assert driver.main(["-T", "b", "--root", str(root)]) == 1
    assert "has no section 'ss'" in capsys.readouterr().err
    assert not (root / "build" / "b" / "lib").exists()


def test_netlist_ports_must_match_the_cell(root):
    with_netlist(root)
    (root / "cells" / "inv_1" / "cell.toml").write_text('[pins]\nA = { direction = "input" }\n'
                                                        'Z = { direction = "output", function = "!A" }\n')
    with pytest.raises(CharError, match="netlist ports A VGND VNB VPB VPWR Y against cell.toml pins A Z"):
        cells.load("sarco_b__inv_1", "b", root)


def test_area_is_the_lefs_size(root):
    assert with_netlist(root).area_um2 == pytest.approx(1.38 * 4.08)


# Second calculations on stored cases

def test_energy_by_hand_on_a_stored_waveform():
    w = checks.waves(CASES / "check_waves.txt")
    energy, rise_q, fall_q = checks.energy_by_hand(w, 1.8, 9e-15, 4.9e-9)
    assert rise_q == pytest.approx(19.2e-15, rel=1e-6)     # the output rose in the second half
    assert fall_q == pytest.approx(1e-15, rel=1e-6)
    assert energy == pytest.approx(1.8 * 20.2e-15 - 9e-15 * 1.8 ** 2, rel=1e-6)


def test_leakage_device_sum_on_a_stored_log():
    device = "m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt"
    total = checks.device_sum((CASES / "op.out").read_text(), [device])
    assert total == pytest.approx(4e-15 + 1.5e-12 + 2e-15, rel=1e-9)
    with pytest.raises(CharError, match="printed no id of m.xdut.x9"):
        checks.device_sum((CASES / "op.out").read_text(), ["m.xdut.x9"])


def test_a_device_with_its_own_parts_sums_those_alone():
    device = "m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt"
    log = (CASES / "op.out").read_text()
    assert checks.device_sum(log, [(device, ("igidl", "ibd"))]) == pytest.approx(1.5e-12 + 2e-15, rel=1e-9)
    assert checks.device_sum(log, [(device, checks.COMPONENTS)]) == checks.device_sum(log, [device])


def supply_case(lines):
    return ("dut", ["EQ", "VGND", "VNB", "VPB", "VPWR", "Q"], [(n, line.split()) for n, line in enumerate(lines, 1)])


def test_supply_pfets_take_an_equaliser_pfet_by_its_body_alone():
    sub = supply_case(["X1 v1 v2 VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5",
                       "X2 VPWR v1 v2 VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5",
                       "X3 v2 EQB v1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35",
                       "X4 v1 v2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5"])
    devices, prints = checks.supply_pfets(sub, "dut")
    assert devices == [("m.xdut.x1.msky130_fd_pr__pfet_01v8_lvt", checks.COMPONENTS),
                       ("m.xdut.x2.msky130_fd_pr__pfet_01v8_lvt", checks.COMPONENTS),
                       ("m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt", checks.BODY)]
    assert "id" not in checks.BODY and "print @m.xdut.x3.msky130_fd_pr__pfet_01v8_lvt[id]" in prints


def test_supply_pfets_without_a_pfet_on_vpwr_fail():
    sub = supply_case(["X3 v2 EQB v1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35",
                       "X4 v1 v2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5"])
    with pytest.raises(CharError, match="no pfet on VPWR"):
        checks.supply_pfets(sub, "dut")


def test_latch_hand_check_catches_a_factor_of_two(tmp_path):
    (tmp_path / "build" / "b" / "char").mkdir(parents=True)
    (tmp_path / "build" / "b" / "lib").mkdir(parents=True)
    shutil.copy(CASES / "latch.json", tmp_path / "build" / "b" / "char" / "sarco_b__rng_eqlatch_1.tt_025C_1v80.json")
    shutil.copy(CASES / "latch.lib", tmp_path / "build" / "b" / "lib" / "sarco_b__tt_025C_1v80.lib")
    rows = checks.latch_check("b", TT, tmp_path)
    # tau = (4.8 + 2 * 1.6) fF / (80 - 2) uS; dV_i = 50 uV * 80 / 78; dV_f = 0.6 V
    tau = 8.0e-15 / 78e-6
    hand = tau * math.log(0.6 / (50e-6 * 80 / 78) + 1)
    assert rows[0]["second"] == pytest.approx(hand * 1e12)
    assert not rows[0]["ok"]                               # the case's 2.1 ns is twice the hand figure
    text = checks.markdown("b", rows)
    assert "| FAIL |" in text and text.startswith("<!-- Generated by python -m char.checks")
    (tmp_path / "build" / "b" / "lib" / "sarco_b__tt_025C_1v80.lib").write_text(
        (CASES / "latch.lib").read_text().replace('values ("2.1, 2.2, 2.3"', 'values ("1.05, 2.2, 2.3"'))
    assert checks.latch_check("b", TT, tmp_path)[0]["ok"]


def test_latch_hand_check_reads_the_rise_of_a_q_low_latch(tmp_path):
    (tmp_path / "build" / "b" / "char").mkdir(parents=True)
    (tmp_path / "build" / "b" / "lib").mkdir(parents=True)
    stored = tmp_path / "build" / "b" / "char" / "sarco_b__rng_eqlatch_s.tt_025C_1v80.json"
    stored.write_text((CASES / "latch.json").read_text().replace('"q_eq": 1', '"q_eq": 0'))
    lib = (CASES.parent / "liberty" / "latch_q_low.lib").read_text()
    (tmp_path / "build" / "b" / "lib" / "sarco_b__tt_025C_1v80.lib").write_text(lib)
    rows = checks.latch_check("b", TT, tmp_path, "rng_eqlatch_s")
    assert rows[0]["figure"].startswith("EQ fall to Q rise delay") and rows[0]["liberty"] == pytest.approx(2100)
    stored.write_text((CASES / "latch.json").read_text().replace('"q_eq": 1,', ''))
    with pytest.raises(CharError, match="states no q_eq"):
        checks.latch_check("b", TT, tmp_path, "rng_eqlatch_s")


def test_hand_check_without_results_fails(tmp_path):
    with pytest.raises(CharError, match="no characterisation result"):
        checks.latch_check("b", TT, tmp_path)


# The latch's second simulation, on synthetic waveforms

VDD = 1.8
TIMES = {"t0": 0.2e-9, "stop": 8e-9, "rise": 4.0e-9, "rstop": 12e-9}


def ramp(t, t_start, t_end, v_start, v_end):
    return np.interp(t, [t_start, t_end], [v_start, v_end])


def synthetic_runs():
    """Decision and reset runs with edges, currents and charges whose figures are worked out here."""
    fall_t = np.linspace(0, 8e-9, 8001)
    fall = {"time": fall_t, "v(p_eq)": ramp(fall_t, 0.2e-9, 0.3e-9, VDD, 0), "v(p_q)": ramp(fall_t, 1.0e-9, 1.1e-9, VDD, 0),
            "i(vsup)": -(np.where(fall_t < 0.25e-9, 10e-6, 0) + np.where((fall_t >= 1.0e-9) & (fall_t < 1.1e-9), 50e-6, 0)),
            "i(veq)": np.where((fall_t >= 0.2e-9) & (fall_t < 0.3e-9), -18e-6, 0)}
    rise_t = np.linspace(0, 12e-9, 12001)
    rise = {"time": rise_t, "v(p_eq)": ramp(rise_t, 4.0e-9, 4.1e-9, 0, VDD), "v(p_q)": ramp(rise_t, 5.0e-9, 5.2e-9, 0, VDD),
            "i(vsup)": -(np.where(rise_t < 4.05e-9, 1e-9, 10e-6) + np.where((rise_t >= 5.0e-9) & (rise_t < 5.2e-9), 120e-6, 0)),
            "i(veq)": np.where((rise_t >= 4.0e-9) & (rise_t < 4.1e-9), 18e-6, 0)}
    return fall, rise


def test_latch_edges_on_synthetic_runs():
    fall, rise = synthetic_runs()
    got = checks.latch_edges(fall, rise, VDD, 6e-15, TIMES, "case")
    assert got["cell_fall"] == pytest.approx(0.8e-9, rel=1e-3)          # EQ at 0.25 ns, Q at 1.05 ns
    assert got["fall_transition"] == pytest.approx(60e-12, rel=1e-3)
    assert got["cell_rise"] == pytest.approx(1.05e-9, rel=1e-3)         # EQ at 4.05 ns, Q at 5.1 ns
    assert got["rise_transition"] == pytest.approx(120e-12, rel=1e-3)
    # fall: 1.8 V x (0.5 + 5) fC, less 18 uW over the 0.05 ns before EQ's 50 % point
    assert got["fall_power"] == pytest.approx(VDD * 5.5e-15 - 18e-6 * 0.05e-9, rel=1e-2)
    # rise: 1.8 V x (79.5 + 24) fC, less 18 uW over 7.95 ns, less 6 fF x 1.8 V squared
    assert got["rise_power"] == pytest.approx(VDD * 103.5e-15 - 18e-6 * 7.95e-9 - 6e-15 * VDD ** 2, rel=2e-2)
    assert got["fall_capacitance"] == pytest.approx(1e-15, rel=2e-2)
    assert got["rise_capacitance"] == pytest.approx(1e-15, rel=2e-2)


def q_low_runs():
    """The synthetic runs of a latch whose Q stands low while EQ is high: the decision raises Q."""
    fall, rise = synthetic_runs()
    fall["v(p_q)"] = VDD - fall["v(p_q)"]
    rise["v(p_q)"] = VDD - rise["v(p_q)"]
    return fall, rise


def test_latch_edges_of_a_q_low_latch():
    dec, rst = q_low_runs()
    got = checks.latch_edges(dec, rst, VDD, 6e-15, TIMES, "case", q_eq=0)
    assert got["cell_rise"] == pytest.approx(0.8e-9, rel=1e-3)          # EQ falls at 0.25 ns, Q rises at 1.05 ns
    assert got["rise_transition"] == pytest.approx(60e-12, rel=1e-3)
    assert got["cell_fall"] == pytest.approx(1.05e-9, rel=1e-3)         # EQ rises at 4.05 ns, Q falls at 5.1 ns
    assert got["fall_transition"] == pytest.approx(120e-12, rel=1e-3)
    # C_L vdd^2 now comes off the decision, Q's rise
    assert got["rise_power"] == pytest.approx(VDD * 5.5e-15 - 18e-6 * 0.05e-9 - 6e-15 * VDD ** 2, rel=2e-2)
    assert got["fall_power"] == pytest.approx(VDD * 103.5e-15 - 18e-6 * 7.95e-9, rel=2e-2)
    assert got["fall_capacitance"] == pytest.approx(1e-15, rel=2e-2)    # EQ's fall, in the decision run
    rows = checks.latch_rows("cell", "tt", "point", stated_from(got), got, LEAK_SECOND, q_eq=0)
    assert {r["figure"].split(",")[0] for r in rows} >= {"EQ fall to Q rise delay", "EQ rise to Q fall delay"}


def test_latch_edges_refuse_the_wrong_sense_either_way():
    dec, rst = q_low_runs()
    with pytest.raises(CharError, match="decision run: Q: never falls"):
        checks.latch_edges(dec, rst, VDD, 6e-15, TIMES, "case", q_eq=1)
    dec, rst = synthetic_runs()
    with pytest.raises(CharError, match="decision run: Q: never rises"):
        checks.latch_edges(dec, rst, VDD, 6e-15, TIMES, "case", q_eq=0)


def stated_from(second):
    return dict(second, **{"leak_EQ": 32e-6, "leak_!EQ": 0.15e-9})


LEAK_SECOND = {"EQ": 32e-6, "!EQ": 0.15e-9}


def test_latch_rows_pass_when_the_liberty_agrees():
    fall, rise = synthetic_runs()
    second = checks.latch_edges(fall, rise, VDD, 6e-15, TIMES, "case")
    rows = checks.latch_rows("cell", "tt", "point", stated_from(second), second, LEAK_SECOND)
    assert len(rows) == 10 and all(r["ok"] for r in rows)


def test_latch_rows_catch_a_2092_ns_transition():
    fall, rise = synthetic_runs()
    second = checks.latch_edges(fall, rise, VDD, 6e-15, TIMES, "case")
    stated = stated_from(second) | {"rise_transition": 2092.565e-9}
    bad = [r["figure"] for r in checks.latch_rows("cell", "tt", "point", stated, second, LEAK_SECOND) if not r["ok"]]
    assert bad == ["Q rise transition, against a second simulation read from its waveform"]


def test_latch_rows_catch_swapped_rise_and_fall_tables():
    fall, rise = synthetic_runs()
    second = checks.latch_edges(fall, rise, VDD, 6e-15, TIMES, "case")
    stated = stated_from(second)
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power")):
        stated[a], stated[b] = stated[b], stated[a]
    bad = {r["figure"].split(",")[0] for r in checks.latch_rows("cell", "tt", "point", stated, second, LEAK_SECOND)
           if not r["ok"]}
    assert bad == {"EQ fall to Q fall delay", "EQ rise to Q rise delay", "Q fall transition", "Q rise transition",
                   "internal energy"}


@pytest.mark.parametrize("scale", [1.11, 1 / 1.11])
def test_latch_rows_one_step_past_the_bound_fail_either_way(scale):
    fall, rise = synthetic_runs()
    second = checks.latch_edges(fall, rise, VDD, 6e-15, TIMES, "case")
    stated = {k: v * scale for k, v in stated_from(second).items()}
    rows = checks.latch_rows("cell", "tt", "point", stated, second, LEAK_SECOND)
    assert [r["ok"] for r in rows] == [False] * 6 + [True, True] + [False, False]   # capacitance holds 1.2x


def test_latch_edges_refuse_a_q_that_never_falls():
    fall, rise = synthetic_runs()
    fall["v(p_q)"] = np.full_like(fall["time"], VDD)
    with pytest.raises(CharError, match="decision run: Q: never falls"):
        checks.latch_edges(fall, rise, VDD, 6e-15, TIMES, "case")


def test_latch_edges_refuse_a_missing_vector_and_a_short_run():
    fall, rise = synthetic_runs()
    del rise["i(veq)"]
    with pytest.raises(CharError, match="reset run: no vector i\\(veq\\)"):
        checks.latch_edges(fall, rise, VDD, 6e-15, TIMES, "case")
    fall, rise = synthetic_runs()
    with pytest.raises(CharError, match="not over"):
        checks.latch_edges(fall, rise, VDD, 6e-15, TIMES | {"rstop": 13e-9}, "case")


@pytest.mark.parametrize("levels", [[0, 1, 0, 1], [1, 0, 1, 0]])
def test_crossing_takes_the_last_in_either_order(levels):
    t = np.arange(4.0)
    v = np.array(levels, dtype=float)
    last = 2.5 if levels[2] == 0 else 1.5
    assert checks.crossing(t, v, 0.5, "rise", -1, "case") == pytest.approx(last)


def test_liberty_latch_figures_each_edge_from_its_own_group():
    cell = checks.liberty_cell(CASES / "latch.lib", "sarco_b__rng_eqlatch_1")
    stated, slew, load = checks.latch_liberty(cell, CASES / "latch.lib", (1, 2))
    assert (slew, load) == (0.05, 0.006)
    assert stated["cell_fall"] == pytest.approx(1.5e-9) and stated["cell_rise"] == pytest.approx(0.9e-9)
    assert stated["rise_power"] == pytest.approx(5e-15) and stated["fall_capacitance"] == pytest.approx(1.2e-15)
    assert stated["leak_EQ"] == pytest.approx(32e-6) and stated["leak_!EQ"] == pytest.approx(0.15e-9)


@pytest.mark.parametrize("case, says", [("latch_swapped_types.lib", "not falling_edge"),
                                        ("latch_no_leakage.lib", "leakage when EQ and when !EQ"),
                                        ("no_such.lib", "Liberty missing")])
def test_liberty_latch_figures_refuse_a_bad_library(case, says):
    with pytest.raises(CharError, match=says):
        cell = checks.liberty_cell(CASES / case, "sarco_b__rng_eqlatch_1")
        checks.latch_liberty(cell, CASES / case, (1, 2))


def test_garbled_waveform_fails():
    with pytest.raises(CharError, match="not numbers"):
        checks.waves(CASES / "garbled_waves.txt")
    with pytest.raises(CharError, match="no waveform file"):
        checks.waves(CASES / "no_such_waves.txt")


@pytest.mark.parametrize("one, zero", [(1.3e-10, 1.2e-10), (1.2e-10, 1.3e-10)])
def test_leakage_when_eq_low_is_the_larger_held_state_in_either_order(one, zero):
    assert latch.worst_held(one, zero) == 1.3e-10


def test_latch_capacitance_just_past_its_bound_fails():
    fall, rise = synthetic_runs()
    second = checks.latch_edges(fall, rise, VDD, 6e-15, TIMES, "case")
    stated = stated_from(second) | {"fall_capacitance": second["fall_capacitance"] * 1.21,
                                    "rise_capacitance": second["rise_capacitance"] / 1.21}
    rows = checks.latch_rows("cell", "tt", "point", stated, second, LEAK_SECOND)
    assert [r["ok"] for r in rows] == [True] * 6 + [False, False] + [True, True]


@pytest.mark.parametrize("value, ok", [("1.0", True), ("10.0", True), ("0.99", False), ("10.01", False),
                                       ('"two"', False)])
def test_latch_time_scale_within_its_range(root, value, ok):
    spec = root / "cells" / "inv_1" / "cell.toml"
    spec.write_text(spec.read_text() + f"\n[latch]\ntime_scale = {value}\n")
    if ok:
        assert cells.load("sarco_b__inv_1", "b", root, need_netlist=False).time_scale == float(value)
    else:
        with pytest.raises(CharError, match="time_scale"):
            cells.load("sarco_b__inv_1", "b", root, need_netlist=False)


def test_latch_windows_stretch_with_the_scale():
    one, three = latch.timing(0.02), latch.timing(0.02, 3.0)
    assert three["ramp"] == one["ramp"] and three["mid"] == one["mid"]
    assert three["decide"] - (latch.T0_NS + one["ramp"]) == pytest.approx(3 * (one["decide"] - latch.T0_NS - one["ramp"]))
    assert three["rstop"] > one["rstop"]


def point_run(q_eq, vdd=1.8):
    """One table point's raw figures, Q leaving its EQ-high level in the decision run."""
    t = latch.timing(0.02)
    high, low = (vdd, 0.0) if q_eq else (0.0, vdd)
    return {"dec_q0": high, "dec_end": low, "dec_vd": -0.5 if q_eq else 0.5, "dec_charge": -10e-15,
            "dec_t50": (t["mid"] + 1.0) * 1e-9, "dec_t80": (t["mid"] + 0.97) * 1e-9, "dec_t20": (t["mid"] + 1.03) * 1e-9,
            "dec_td": (t["mid"] + 0.9) * 1e-9,
            "rst_q0": low, "rst_end": high, "rst_charge": -30e-15, "rst_t50": (t["rise_mid"] + 0.5) * 1e-9,
            "rst_t80": (t["rise_mid"] + 0.55) * 1e-9, "rst_t20": (t["rise_mid"] + 0.45) * 1e-9}


@pytest.mark.parametrize("q_eq", [1, 0])
def test_latch_point_edges_follow_q_with_eq_high(q_eq):
    t = {k: v * 1e-9 for k, v in latch.timing(0.02).items()}
    static = {"EQ": 0.0, "0": 1e-6, "1": 3e-6}
    got = latch.edges(point_run(q_eq), 0.02, 0.004, 1.8, static, "case", q_eq=q_eq)
    decide, reset = ("cell_fall", "cell_rise") if q_eq else ("cell_rise", "cell_fall")
    assert got[decide] == pytest.approx(1.0e-9) and got[reset] == pytest.approx(0.5e-9)
    held = static["0"] if q_eq else static["1"]
    load = 4e-15 * 1.8 ** 2
    dec_energy = 1.8 * 10e-15 - held * (t["stop"] - t["mid"]) - (0 if q_eq else load)
    rst_energy = 1.8 * 30e-15 - held * (t["rise_mid"] - t["rise"]) - (load if q_eq else 0)
    fall, rise = (dec_energy, rst_energy) if q_eq else (rst_energy, dec_energy)
    assert got["fall_power"] == pytest.approx(fall) and got["rise_power"] == pytest.approx(rise)
    assert got["td"] == pytest.approx(0.9e-9)


@pytest.mark.parametrize("q_eq", [1, 0])
def test_latch_point_in_the_other_sense_fails(q_eq):
    with pytest.raises(CharError, match="with EQ high; it must stand at"):
        latch.edges(point_run(1 - q_eq), 0.02, 0.004, 1.8, {"EQ": 0, "0": 0, "1": 0}, "case", q_eq=q_eq)


@pytest.mark.parametrize("value, ok", [("0", True), ("1", True), ("2", False), ("true", False), ('"low"', False)])
def test_latch_q_with_eq_high_is_0_or_1(root, value, ok):
    spec = root / "cells" / "inv_1" / "cell.toml"
    spec.write_text(spec.read_text() + f"\n[latch]\nq_with_eq_high = {value}\n")
    if ok:
        assert cells.load("sarco_b__inv_1", "b", root, need_netlist=False).q_eq == int(value)
    else:
        with pytest.raises(CharError, match="q_with_eq_high"):
            cells.load("sarco_b__inv_1", "b", root, need_netlist=False)
