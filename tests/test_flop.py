# ==============================================================================
# test_flop.py
# Capture flop characterisation, Liberty and Verilog, no ngspice
# ==============================================================================
import copy
import math
import shutil
from pathlib import Path

import pytest

from char import cells, flop, liberty, plan
from char.plan import CharError
from sarco import libread, verilog
from sarco.errors import SarcoError

CASES = Path(__file__).resolve().parent / "cases"
TT = ("tt_025C_1v80", "tt", 1.8, 25.0)
FF = {"state": "IQ", "state_n": "IQ_N", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
PINS = {"CLK": {"direction": "input"}, "D": {"direction": "input"}, "RESET_B": {"direction": "input"},
        "Q": {"direction": "output", "function": "IQ"}}
PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def boundary_at(edge_ns, calls=None):
    def test(x):
        if calls is not None:
            calls.append(x)
        return x >= edge_ns
    return test


@pytest.mark.parametrize("edge, guess", [(0.0321, 0.05), (0.0321, -0.3), (-0.0618, 0.05), (0.1925, 0.0)])
def test_search_finds_the_boundary_from_either_side(edge, guess):
    value, runs = flop.least(boundary_at(edge), guess, (-1.0, 1.2), "case")
    assert edge <= value <= edge + plan.SEARCH_RESOLUTION_PS * 1e-3
    assert runs <= plan.SEARCH_STEPS_MAX


def test_search_states_the_working_side():
    value, _ = flop.least(boundary_at(0.05), 0.0, (-1.0, 1.2), "case")
    assert boundary_at(0.05)(value)


def test_search_still_failing_at_its_upper_limit_fails():
    with pytest.raises(CharError, match="still fails at 1.2 ns"):
        flop.least(boundary_at(1.2 + 1e-6), 0.0, (-1.0, 1.2), "case")


def test_search_just_inside_its_upper_limit_passes():
    value, _ = flop.least(boundary_at(1.2), 0.0, (-1.0, 1.2), "case")
    assert value == pytest.approx(1.2)


def test_search_working_at_its_floor_fails_unless_the_floor_is_allowed():
    with pytest.raises(CharError, match="still works at -1 ns"):
        flop.least(boundary_at(-5.0), 0.0, (-1.0, 1.2), "case")
    assert flop.least(boundary_at(-5.0), 0.0, (0.1, 1.2), "case", floor_ok=True)[0] == 0.1


def test_search_is_bounded_by_a_count(monkeypatch):
    # from 0 the steps out reach 0.496 ns on the sixth run, and the bisection takes ten more
    calls = []
    value, runs = flop.least(boundary_at(0.45, calls), 0.0, (-1.0, 1.2), "case")
    assert runs == len(calls)
    monkeypatch.setattr(plan, "SEARCH_STEPS_MAX", runs)
    assert flop.least(boundary_at(0.45), 0.0, (-1.0, 1.2), "case")[0] == value
    monkeypatch.setattr(plan, "SEARCH_STEPS_MAX", runs - 1)
    with pytest.raises(CharError, match="within"):
        flop.least(boundary_at(0.45), 0.0, (-1.0, 1.2), "case")


def test_search_from_a_neighbour_takes_fewer_runs():
    far, near = [], []
    flop.least(boundary_at(0.0734, far), 0.0, (-1.0, 1.2), "case")
    flop.least(boundary_at(0.0734, near), 0.071, (-1.0, 1.2), "case", step_ps=plan.SEARCH_NEAR_STEP_PS)
    assert len(near) < len(far)


# ------------------------------------------------------------------------------
# Waveforms and runs
# ------------------------------------------------------------------------------

def test_wave_rail_to_rail_in_transition_over_0_6():
    wave = flop.Wave(0).then(1.0, 0.06)
    points = [float(v) for v in wave.pwl(1.8, "CLK").split()]
    times, volts = points[0::2], points[1::2]
    assert times[1] == pytest.approx(0.95e-9) and times[2] == pytest.approx(1.05e-9)
    assert volts[:4] == [0, 0, 1.8, 1.8]
    assert wave.level(0.9) == 0 and wave.level(1.1) == 1


def test_wave_with_overlapping_edges_fails():
    with pytest.raises(CharError, match="starts before the one before it ends"):
        flop.Wave(0).then(1.0, 0.3).then(1.2, 0.3).pwl(1.8, "CLK")


def test_wave_with_touching_edges_fails():
    ramp = flop.ramp_ns(0.3)
    with pytest.raises(CharError):
        flop.Wave(0).then(1.0, 0.3).then(1.0 + ramp, 0.3).pwl(1.8, "CLK")
    flop.Wave(0).then(1.0, 0.3).then(1.0 + ramp + 0.001, 0.3).pwl(1.8, "CLK")


@pytest.fixture
def cell():
    return cells.Cell("sarco_b__rng_dfrtp_1", "rng_dfrtp_1", "flop", dict(PINS), ff=dict(FF))


@pytest.mark.parametrize("kind", flop.KINDS)
@pytest.mark.parametrize("x", [-0.2, 0.0, 0.3])
def test_constraint_runs_are_drawable_and_start_settled(cell, kind, x):
    for sc in plan.FLOP_CONSTRAINT_SLEWS_NS:
        for sk in plan.FLOP_CONSTRAINT_SLEWS_NS:
            run, t_clk, wanted = flop.constraint_run(cell, kind, x, sc, sk, ref_ns=0.5)
            for pin, wave in (("CLK", run.clk), ("D", run.d), ("RESET_B", run.reset_b)):
                wave.pwl(1.8, pin)
            assert run.clk.level(t_clk - flop.ramp_ns(sc) / 2) == 0 and run.clk.level(t_clk + flop.ramp_ns(sc)) == 1
            assert 0 < run.ready_ns < t_clk and run.stop_ns > t_clk
            assert wanted in ("rise", "fall", "low")


@pytest.mark.parametrize("kind, x, at, level", [
    ("setup_rise", 0.1, -0.1, 1), ("setup_fall", 0.1, -0.1, 0), ("hold_rise", 0.05, 0.05, 1),
    ("hold_fall", 0.05, 0.05, 0), ("hold_rise", -0.05, -0.05, 1), ("recovery", 0.1, -0.1, 1),
    ("removal", 0.2, 0.2, 1)])
def test_constraint_runs_move_the_constrained_pin_by_the_separation(cell, kind, x, at, level):
    run, t_clk, _ = flop.constraint_run(cell, kind, x, 0.01, 0.01, ref_ns=0.5)
    wave = run.reset_b if kind in ("recovery", "removal") else run.d
    assert wave.level(t_clk + at - 0.001) != level and wave.level(t_clk + at + 0.001) == level


def test_reference_runs_keep_the_constrained_edge_far(cell):
    run, t_clk, _ = flop.constraint_run(cell, "setup_rise", 0.0, 0.15, 0.15)
    assert run.d.edges[-1][0] == pytest.approx(t_clk - plan.FAR_NS)
    run, t_clk, _ = flop.constraint_run(cell, "hold_fall", 0.0, 0.15, 0.15)
    assert all(t < t_clk for t, _ in run.d.edges)


def test_trial_stops_after_the_push_out_and_a_late_change(cell):
    run, t_clk, _ = flop.constraint_run(cell, "hold_rise", 0.4, 0.01, 0.01, ref_ns=0.5)
    assert run.stop_ns == pytest.approx(t_clk + 0.4 + flop.ramp_ns(0.01) / 2 + 0.5 + flop.LATE_NS)
    run, t_clk, _ = flop.constraint_run(cell, "setup_rise", 0.1, 0.01, 0.01, ref_ns=0.5)
    assert run.stop_ns == pytest.approx(t_clk + flop.ramp_ns(0.01) / 2 + 0.5 + flop.LATE_NS)
    # a push-out past the late window still stops after it
    run, t_clk, _ = flop.constraint_run(cell, "setup_rise", 0.1, 0.01, 0.01, ref_ns=5.0)
    assert run.stop_ns == pytest.approx(t_clk + flop.ramp_ns(0.01) / 2 + 5.0 + flop.LATE_NS)


@pytest.mark.parametrize("kind", flop.PULSES)
def test_pulse_runs_have_the_width_asked(cell, kind):
    run, t, wanted = flop.pulse_run(cell, kind, 0.3, 0.15, clk_high=True, ref_ns=0.5)
    wave = run.reset_b if kind == "reset_low" else run.clk
    edges = [e for e, _ in wave.edges if e >= t - 0.3 - 1e-9]
    assert edges[:2] == pytest.approx([t - 0.3, t] if kind == "clk_low" else [t, t + 0.3])


# ------------------------------------------------------------------------------
# Leakage states
# ------------------------------------------------------------------------------

def test_leakage_states_are_the_twelve_reachable_ones():
    states = flop.leak_states()
    assert len(states) == 12 and len({w for w, _, _ in states}) == 12
    assert all(q == 0 for _, levels, q in states if not levels["RESET_B"])


@pytest.mark.parametrize("levels, q, m, s", [
    ({"CLK": 0, "D": 1, "RESET_B": 1}, 0, 1, 0), ({"CLK": 1, "D": 0, "RESET_B": 1}, 1, 1, 1),
    ({"CLK": 1, "D": 1, "RESET_B": 0}, 0, 0, 0), ({"CLK": 0, "D": 1, "RESET_B": 0}, 0, 1, 0)])
def test_storage_levels_follow_the_clock(levels, q, m, s):
    assert flop.storage(levels, q) == {"m": m, "s": s}


def test_dut_brings_out_m_and_s(tmp_path):
    net = tmp_path / "flop.spice"
    net.write_text(".subckt sarco_b__rng_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n"
                   "X0 m clkn D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                   "X1 s clkp sin VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    c = cells.Cell("sarco_b__rng_dfrtp_1", "rng_dfrtp_1", "flop", dict(PINS), netlist=net, ff=dict(FF))
    line = flop.dut(c, tmp_path / "dut.spice")
    assert line == "xdut p_clk p_d p_reset_b vgnd vnb vpb vpwr p_q p_m p_s flop_dut"
    assert ".subckt flop_dut CLK D RESET_B VGND VNB VPB VPWR Q m s" in (tmp_path / "dut.spice").read_text()


def test_dut_without_a_storage_net_fails(tmp_path):
    net = tmp_path / "flop.spice"
    net.write_text(".subckt sarco_b__rng_dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n"
                   "X0 m clkn D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    c = cells.Cell("sarco_b__rng_dfrtp_1", "rng_dfrtp_1", "flop", dict(PINS), netlist=net, ff=dict(FF))
    with pytest.raises(CharError, match="no net s"):
        flop.dut(c, tmp_path / "dut.spice")


# ------------------------------------------------------------------------------
# cell.toml
# ------------------------------------------------------------------------------

@pytest.fixture
def root(tmp_path):
    (tmp_path / "cells" / "rng_dfrtp_1").mkdir(parents=True)
    (tmp_path / "build" / "b" / "lef").mkdir(parents=True)
    shutil.copy(CASES / "char" / "inv_1.lef", tmp_path / "build" / "b" / "lef" / "sarco_b__rng_dfrtp_1.lef")
    return tmp_path


FF_TEXT = '[ff]\nstate = "IQ"\nstate_n = "IQ_N"\nclocked_on = "CLK"\nnext_state = "D"\nclear = "!RESET_B"\n'
PIN_TEXT = ('[pins]\nCLK = { direction = "input" }\nD = { direction = "input" }\n'
            'RESET_B = { direction = "input" }\nQ = { direction = "output", function = "IQ" }\n')


def test_cell_toml_with_ff_is_a_flop(root):
    (root / "cells" / "rng_dfrtp_1" / "cell.toml").write_text(PIN_TEXT + FF_TEXT)
    c = cells.load("sarco_b__rng_dfrtp_1", "b", root, need_netlist=False)
    assert c.kind == "flop" and c.ff["clear"] == "!RESET_B"


@pytest.mark.parametrize("text, says", [
    (PIN_TEXT + FF_TEXT.replace('clear = "!RESET_B"\n', ''), "must give exactly"),
    (PIN_TEXT + FF_TEXT + 'preset = "!SET_B"\n', "must give exactly"),
    (PIN_TEXT.replace('function = "IQ"', 'function = "D"') + FF_TEXT, "must have function 'IQ'"),
    (PIN_TEXT + FF_TEXT.replace('next_state = "D"', 'next_state = ""'), "must give exactly"),
])
def test_garbled_ff_fails(root, text, says):
    (root / "cells" / "rng_dfrtp_1" / "cell.toml").write_text(text)
    with pytest.raises(CharError, match=says):
        cells.load("sarco_b__rng_dfrtp_1", "b", root, need_netlist=False)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def result():
    slews, loads = list(plan.LOGIC_SLEWS_NS), list(plan.LOGIC_LOADS_PF["rng_dfrtp_1"])
    cs = list(plan.FLOP_CONSTRAINT_SLEWS_NS)
    grid = lambda v: [[v * (1 + 0.1 * i + 0.01 * j) for j in range(len(loads))] for i in range(len(slews))]
    small = lambda v: [[v + 0.001 * (i - j) for j in range(len(cs))] for i in range(len(cs))]
    return {
        "slews_ns": slews, "loads_pf": loads, "constraint_slews_ns": cs,
        "clock_arc": {"cell_rise": grid(470e-12), "cell_fall": grid(460e-12), "rise_transition": grid(60e-12),
                      "fall_transition": grid(40e-12), "rise_power": grid(12e-15), "fall_power": grid(14e-15)},
        "clear_arc": {"cell_fall": grid(250e-12), "fall_transition": grid(40e-12), "fall_power": grid(9e-15)},
        "constraints_ns": {"setup_rise": small(0.032), "setup_fall": small(0.073), "hold_rise": small(0.057),
                           "hold_fall": small(-0.034), "recovery": small(-0.062), "removal": small(0.19)},
        "pulses_ns": {"clk_high": [0.12, 0.15, 0.4], "clk_low": [0.1, 0.13, 0.35], "reset_low": [0.2, 0.22, 0.5]},
        "pins": {p: {"rise_capacitance_f": 2e-15, "fall_capacitance_f": 2.1e-15} for p in ("CLK", "D", "RESET_B")},
        "leakage_w": {w: 15e-12 for w, _, _ in flop.leak_states()},
        "own_energy_j": {"CLK": {"slews_ns": slews, "rise": [5e-15] * 7, "fall": [4e-15] * 7},
                         "RESET_B": {"slews_ns": slews, "rise": [1e-15] * 7, "fall": [0.5e-15] * 7},
                         "D": {"!CLK": {"rise_j": -0.2e-15, "fall_j": 22.7e-15}, "CLK": {"rise_j": -2.5e-15, "fall_j": 2.5e-15}}},
    }


def flop_cell():
    return cells.Cell("sarco_b__rng_dfrtp_1", "rng_dfrtp_1", "flop", dict(PINS), area_um2=41.3, ff=dict(FF))


def write(tmp_path, res):
    text = liberty.text("b", TT, [(flop_cell(), res)], "build/extracted/{sarco_b__rng_dfrtp_1}.spice")
    path = tmp_path / "flop.lib"
    path.write_text(text)
    return path


def test_liberty_flop_has_its_ff_group_arcs_and_checks(tmp_path):
    lib = libread.read(write(tmp_path, result()))
    c = lib.find("cell", "sarco_b__rng_dfrtp_1")[0]
    ff = c.find("ff")[0]
    assert ff.args == ["IQ", "IQ_N"] and ff.attrs["clear"] == "!RESET_B"
    kinds = {(p.args[0], t.attrs["timing_type"]) for p in c.find("pin") for t in p.find("timing")}
    assert kinds == {("CLK", "min_pulse_width"), ("D", "setup_rising"), ("D", "hold_rising"), ("Q", "rising_edge"),
                     ("Q", "clear"), ("RESET_B", "recovery_rising"), ("RESET_B", "removal_rising"),
                     ("RESET_B", "min_pulse_width")}
    assert len(c.find("leakage_power")) == 12


def test_liberty_flop_keeps_negative_constraints(tmp_path):
    text = write(tmp_path, result()).read_text()
    assert '"-0.062, -0.063, -0.064"' in text


def test_liberty_input_energy_is_half_of_rise_plus_fall(tmp_path):
    text = write(tmp_path, result()).read_text()
    assert 'rise_power ("scalar") { values ("0.01125"); }' in text     # (-0.2 + 22.7) / 2 fJ in pJ


@pytest.mark.parametrize("damage, says", [
    (lambda r: r["constraints_ns"]["hold_rise"][1].pop(), "hold_rising rise_constraint"),
    (lambda r: r["pulses_ns"]["clk_low"].__setitem__(0, math.nan), "min_pulse_width fall_constraint"),
    (lambda r: r["clock_arc"]["rise_power"][2].__setitem__(3, 0.0), "rise_power.*zero"),
    (lambda r: r["clear_arc"]["cell_fall"].pop(), "RESET_B to Q cell_fall"),
    (lambda r: r["pins"].pop("D"), "pin D capacitance"),
])
def test_liberty_flop_refuses_a_bad_result(tmp_path, damage, says):
    res = copy.deepcopy(result())
    damage(res)
    with pytest.raises(CharError, match=says):
        write(tmp_path, res)


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

def test_verilog_flop_model_and_checks(tmp_path):
    path = write(tmp_path, result())
    spec = verilog.specify_block(libread.read(path), path, "sarco_b__rng_dfrtp_1", PINS, FF)
    text = verilog.model("sarco_b__rng_dfrtp_1", PORTS, PINS, "cells/rng_dfrtp_1/cell.toml", spec, FF)
    assert "always @(posedge CLK or negedge RESET_B)" in text
    assert "if (!RESET_B) iq <= 1'b0;" in text and "else iq <= D;" in text
    # the entries nearest 0.1 ns: index 0.15 on each axis, the middle of the 3 x 3 tables
    assert "$setuphold(posedge CLK, posedge D, 0.032, 0.057);" in text
    assert "$setuphold(posedge CLK, negedge D, 0.073, -0.034);" in text
    assert "$recrem(posedge RESET_B, posedge CLK, -0.062, 0.19);" in text
    assert "$width(posedge CLK, 0.15);" in text
    assert "$width(negedge CLK, 0.13);" in text
    assert "$width(negedge RESET_B, 0.22);" in text
    assert "(posedge CLK => (Q : D)) = (" in text and "(negedge RESET_B => (Q : 1'b0)) = (" in text


def test_verilog_flop_without_a_check_fails(tmp_path):
    path = write(tmp_path, result())
    text = path.read_text().replace('timing_type : "removal_rising";', 'timing_type : "non_seq_hold_rising";')
    path.write_text(text)
    with pytest.raises(SarcoError, match="lacks RESET_B removal_rising rise_constraint"):
        verilog.specify_block(libread.read(path), path, "sarco_b__rng_dfrtp_1", PINS, FF)


@pytest.mark.parametrize("ff, says", [
    (dict(FF, clear="RESET_B & CLK"), "not one pin or its inverse"),
    (dict(FF, next_state="E"), "not an input pin"),
    (dict(FF, state="IQX"), "not the \\[ff\\] state"),
])
def test_verilog_flop_refuses_a_garbled_ff(ff, says):
    with pytest.raises(SarcoError, match=says):
        verilog.model("sarco_b__rng_dfrtp_1", PORTS, PINS, "cells/rng_dfrtp_1/cell.toml", None, ff)


# ------------------------------------------------------------------------------
# LEF pin direction
# ------------------------------------------------------------------------------

def test_lef_direction_by_what_drives_the_pin():
    from sarco import lef, netlist
    dev = lambda name, d, g, s: netlist.Device(name, "sky130_fd_pr__nfet_01v8", d, g, s, "VNB", 84, 30, 1)
    nl = netlist.Netlist("x", ["CLK", "D", "VGND", "Q"], {
        "mntg": dev("mntg", "M", "CLKN", "D"), "mnck1": dev("mnck1", "CLKN", "CLK", "VGND"),
        "mnq": dev("mnq", "Q", "SB", "VGND"), "mns": dev("mns", "SB", "S", "SN")}, None)
    assert [lef.direction(p, nl) for p in ("CLK", "D", "Q")] == ["INPUT", "INPUT", "OUTPUT"]
    # a stack's middle node is not driven from a rail, its top is
    assert lef.direction("SB", nl) == "INPUT" and lef.direction("SN", nl) == "INPUT"
    assert lef.direction("Q", None) == "INOUT"


# ------------------------------------------------------------------------------
# A run that ngspice stops at its very end
# ------------------------------------------------------------------------------

class StopsOnce:
    """A session whose first transient stops with 'Timestep too small' at a given time."""

    def __init__(self, at_s):
        self.at_s, self.stops = at_s, []

    def send(self, commands):
        return []

    def tran(self, step, stop, tmax):
        from sim.spice import SimError
        self.stops.append(stop)
        if len(self.stops) == 1:
            raise SimError(f"ngspice: doAnalyses: TRAN:  Timestep too small; time = {self.at_s:.4g}, "
                           "timestep = 2.5e-24: trouble with node \"vload#branch\"")


def test_run_stopped_at_its_end_is_taken_once_more_a_little_longer(cell):
    session = StopsOnce(5.785e-9)
    bench = flop.Bench(cell, TT, session)
    bench.transient(flop.Run(flop.Wave(0), flop.Wave(0), flop.Wave(0), 0.0005, 5.785))
    assert session.stops == pytest.approx([5.785e-9, 5.785e-9 + 1.3e-12])


def test_run_stopped_before_its_end_fails(cell):
    bench = flop.Bench(cell, TT, StopsOnce(4.1e-9))
    with pytest.raises(CharError, match="Timestep too small; time = 4.1e-09"):
        bench.transient(flop.Run(flop.Wave(0), flop.Wave(0), flop.Wave(0), 0.0005, 5.785))


# ------------------------------------------------------------------------------
# Worst side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high, low, slowest", [(250e-12, 240e-12, "CLK"), (240e-12, 250e-12, "!CLK")])
def test_clear_delay_takes_the_slower_clk_state_in_either_order(high, low, slowest):
    assert flop.slowest_state({"CLK": {"delay_s": high}, "!CLK": {"delay_s": low}}) == slowest
    assert flop.slowest_state({"!CLK": {"delay_s": low}, "CLK": {"delay_s": high}}) == slowest


@pytest.mark.parametrize("sides", [{False: 0.227, True: 0.325}, {True: 0.325, False: 0.227}])
def test_reset_pulse_takes_the_wider_clk_state_in_either_order(sides):
    assert flop.widest(sides) == 0.325


def test_reset_pulse_without_a_state_fails():
    with pytest.raises(CharError, match="no side state"):
        flop.widest({})


# ------------------------------------------------------------------------------
# Second calculations
# ------------------------------------------------------------------------------

def ramp_wave(t_cross_ns, rising, stop_ns, vdd=1.8, peak=None):
    """time and v(p_q) of a Q that crosses VPWR/2 once at t_cross (20 ps edge), or a bump to peak."""
    import numpy as np
    t = np.linspace(0, stop_ns * 1e-9, 4001)
    if peak is not None:
        q = peak * vdd * np.exp(-((t - t_cross_ns * 1e-9) / 50e-12) ** 2)
    else:
        share = np.clip((t - t_cross_ns * 1e-9) / 20e-12 + 0.5, 0, 1)
        q = vdd * (share if rising else 1 - share)
    return {"time": t, "v(p_q)": q}


def test_second_outcome_reads_the_delay_from_the_waveform():
    from char import checks
    run = flop.Run(flop.Wave(0), flop.Wave(0), flop.Wave(0), 0.0005, 4.0)
    works, delay, _ = checks.flop_outcome(ramp_wave(2.47, True, 4.0), run, 2.0, "rise", 1.8, "case")
    assert works and delay == pytest.approx(0.47e-9, abs=2e-12)
    works, _, _ = checks.flop_outcome(ramp_wave(2.47, False, 4.0), run, 2.0, "rise", 1.8, "case")
    assert not works


@pytest.mark.parametrize("peak, works", [(0.099, True), (0.101, False)])
def test_second_outcome_removal_glitch_just_either_side_of_the_limit(peak, works):
    from char import checks
    run = flop.Run(flop.Wave(0), flop.Wave(0), flop.Wave(0), 0.0005, 4.0)
    assert checks.flop_outcome(ramp_wave(2.5, True, 4.0, peak=peak), run, 2.0, "low", 1.8, "case")[0] is works


def test_second_outcome_of_a_short_run_fails():
    from char import checks
    run = flop.Run(flop.Wave(0), flop.Wave(0), flop.Wave(0), 0.0005, 5.0)
    with pytest.raises(CharError, match="stopped at 4 ns"):
        checks.flop_outcome(ramp_wave(2.47, True, 4.0), run, 2.0, "rise", 1.8, "case")


def test_second_entry_without_its_table_fails(tmp_path):
    from char import checks
    path = write(tmp_path, result())
    lcell = libread.read(path).find("cell", "sarco_b__rng_dfrtp_1")[0]
    assert checks.flop_entry(lcell, "D", "setup_rising", "rise_constraint", 1, path) == pytest.approx(0.032)
    assert checks.flop_entry(lcell, "CLK", "min_pulse_width", "rise_constraint", 1, path) == pytest.approx(0.15)
    with pytest.raises(CharError, match="0 recovery_rising groups with fall_constraint on RESET_B"):
        checks.flop_entry(lcell, "RESET_B", "recovery_rising", "fall_constraint", 1, path)


# ------------------------------------------------------------------------------
# One-axis tables
# ------------------------------------------------------------------------------

def one_axis(tmp_path, values):
    path = tmp_path / "w.lib"
    path.write_text('library (x) { cell (c) { pin (CLK) { timing () { rise_constraint ("width_3") {\n'
                    f'  index_1 ("0.01, 0.15, 0.9");\n  values ("{values}");\n}} }} }} }} }}\n')
    group = libread.read(path).find("cell")[0].find("pin")[0].find("timing")[0].find("rise_constraint")[0]
    return path, group


def test_one_axis_table_reads_as_a_column(tmp_path):
    path, group = one_axis(tmp_path, "0.26, 0.27, 1.5")
    assert libread.table(group, path, "case") == ([0.01, 0.15, 0.9], [0.0], [[0.26], [0.27], [1.5]])
    assert verilog.constraint_value(group, path, "case") == (0.27, (0.15,))


@pytest.mark.parametrize("values", ["0.26, 0.27", "0.26, 0.27, 1.5, 2.0", "0.26, x, 1.5"])
def test_one_axis_table_of_the_wrong_size_or_garbled_fails(tmp_path, values):
    path, group = one_axis(tmp_path, values)
    with pytest.raises(SarcoError, match="case"):
        libread.table(group, path, "case")


@pytest.mark.parametrize("kind, old", [("setup_rise", 0), ("setup_fall", 1), ("hold_rise", 1), ("hold_fall", 0)])
def test_setup_and_hold_start_from_a_captured_state(cell, kind, old):
    run, t_clk, _ = flop.constraint_run(cell, kind, 0.05, 0.01, 0.01, ref_ns=0.5)
    rises = [t for t, _ in run.clk.edges][::2]
    assert len(run.clk.edges) == 3 and rises[-1] == pytest.approx(t_clk)
    first, first_fall = run.clk.edges[0][0], run.clk.edges[1][0]
    assert run.reset_b.level(first - 0.01) == 1
    assert run.d.level(first - 0.01) == old and run.d.level(first_fall + 0.01) == old
