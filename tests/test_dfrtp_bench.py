# ==============================================================================
# test_dfrtp_bench.py
# Tests of the flop testbench's logic, without ngspice
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from benches import dfrtp as db
from sim import spice
from sim.spice import SimError

PS, FF, US = 1e-12, 1e-15, 1e-6
CORNER = ("tt_025C_1v80", "tt", 1.8, 25.0)
CASES = Path(__file__).resolve().parent / "cases" / "dfrtp_meta"
EXTRACTED = CASES / "extracted.spice"
LOOP = {"forward": [("x1", "sky130_fd_pr__nfet_01v8"), ("x2", "sky130_fd_pr__pfet_01v8_hvt")],
        "feedback": [("x3", "sky130_fd_pr__nfet_01v8"), ("x4", "sky130_fd_pr__pfet_01v8_hvt")]}


def test_tau_fit_recovers_the_slope():
    points = [(10 ** -(k / 2), 300 * PS - 40 * PS * math.log(10 ** -(k / 2) * PS)) for k in range(19)]
    tau, t0, rms, n = db.tau_fit(points, 1e-9, 1e-4)
    assert tau == pytest.approx(40 * PS)
    assert rms < 1e-6 * PS
    assert n == 11


def test_tau_fit_needs_three_points():
    with pytest.raises(SimError, match="only 2 CLK-to-Q points"):
        db.tau_fit([(1e-3, 1e-10), (1e-4, 2e-10), (1.0, 3e-10)], 1e-4, 1e-3)


def test_symmetric_loop_gives_c_plus_two_cc_over_gm_less_g():
    # Each node: 3 fF to ground, 1 fF to the other node, 100 uS in, 5 uS out
    w = 2 * math.pi * 1e6
    cg, cc, gm, g = 3 * FF, 1 * FF, 100 * US, 5 * US
    y = {"11": (g, w * (cg + cc)), "22": (g, w * (cg + cc)), "12": (gm, -w * cc), "21": (gm, -w * cc)}
    loop = db.loop_tau(y, 1e6)
    assert loop["tau_s"] == pytest.approx((cg + 2 * cc) / (gm - g))
    assert loop["c_c_f"] == pytest.approx(cc)


def test_loop_without_gain_fails():
    y = {"11": (200 * US, 0.0), "22": (200 * US, 0.0), "12": (100 * US, 0.0), "21": (100 * US, 0.0)}
    with pytest.raises(SimError, match="does not regenerate"):
        db.loop_tau(y, 1e6)


def test_cgm_tau_is_the_geometric_mean():
    assert db.cgm_tau(4 * FF, 9 * FF, 100 * US, 100 * US) == pytest.approx(60 * PS)
    with pytest.raises(SimError, match="positive"):
        db.cgm_tau(4 * FF, 9 * FF, -1 * US, 100 * US)


@pytest.mark.parametrize("settings, deck", [(db.SETTINGS, "dfrtp.sp"), (db.META, "meta.sp")])
def test_decks_fill_completely(tmp_path, settings, deck):
    values = db.values(settings, CORNER, ".lib models.spice tt", Path("dut.cdl"), "sarco_a__rng_dfrtp_1", LOOP)
    db.write_decks(tmp_path, (deck,), values)
    for name in (deck, "timing.sp"):
        text = (tmp_path / name).read_text()
        assert "@" not in text.replace("@m.xop", "")
        assert text.startswith("* dfrtp")
    text = (tmp_path / deck).read_text()
    assert "set num_threads=1" in text
    assert "@m.xop.x1.msky130_fd_pr__nfet_01v8[gm] + @m.xop.x2.msky130_fd_pr__pfet_01v8_hvt[gm]" in text
    assert f"while x_k lt {settings['n_meta']}\n" in text
    assert values["edge_ps"] * 2 * math.atanh(0.6) == pytest.approx(db.SETTINGS["slew_ps"])


CDL = """* header
.SUBCKT sarco_b__rng_dfrtp_1
+ CLK D RESET_B VGND VNB VPB VPWR Q
xmnm
+ MB M MN VNB
+ sky130_fd_pr__nfet_01v8
+ w='0.65' l='0.15'
xmpm MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w='1.0' l='0.15'
xmnfd MFN MB VGND VNB sky130_fd_pr__nfet_01v8 w='0.65' l='0.15'
xmpfd MFP MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w='1.0' l='0.15'
xmnsd SIN MB VGND VNB sky130_fd_pr__nfet_01v8 w='0.42' l='0.15'
xmpmr MB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w='0.42' l='0.15'
.ENDS
"""


def test_loop_devices_of_the_schematic(tmp_path):
    cdl = tmp_path / "flop.cdl"
    cdl.write_text(CDL)
    sub = db.read_cell(cdl)
    assert sub[0] == "sarco_b__rng_dfrtp_1"
    assert db.loop_devices(sub) == {
        "forward": [("xmnm", "sky130_fd_pr__nfet_01v8"), ("xmpm", "sky130_fd_pr__pfet_01v8_hvt")],
        "feedback": [("xmnfd", "sky130_fd_pr__nfet_01v8"), ("xmpfd", "sky130_fd_pr__pfet_01v8_hvt")],
    }


def test_loop_devices_of_an_extraction_by_net():
    # X15 has its source on mb, X25 its drain on VPWR
    loop = db.loop_devices(db.read_cell(EXTRACTED))
    assert loop == {
        "forward": [("x3", "sky130_fd_pr__pfet_01v8_hvt"), ("x15", "sky130_fd_pr__nfet_01v8")],
        "feedback": [("x25", "sky130_fd_pr__pfet_01v8_hvt"), ("x27", "sky130_fd_pr__nfet_01v8")],
    }


@pytest.mark.parametrize("line, group", [("X27 mfn mb VGND", "feedback"), ("X3 VPWR m mb", "forward")])
def test_netlist_without_a_loop_device_fails(tmp_path, line, group):
    text = EXTRACTED.read_text()
    assert line in text
    netlist = tmp_path / "cells.spice"
    netlist.write_text(re.sub(rf"^{line}.*\n", "", text, flags=re.M))
    with pytest.raises(SimError, match=f"master loop's {group} pair .* needs an nfet and a pfet"):
        db.loop_devices(db.read_cell(netlist), netlist)


def test_netlist_without_the_loop_nets_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(re.sub(r"\bmb\b", "x1_mb", EXTRACTED.read_text()))
    with pytest.raises(SimError, match="no net MB"):
        db.loop_devices(db.read_cell(netlist), netlist)


def test_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.read_text().replace("CLK D RESET_B", "D CLK RESET_B", 1))
    with pytest.raises(SimError, match="the bench wires CLK D RESET_B"):
        db.read_cell(netlist)


def test_two_subcircuits_need_a_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.read_text() + ".subckt other a\n.ends\n")
    with pytest.raises(SimError, match="2 subcircuits"):
        db.read_cell(netlist)
    assert db.read_cell(netlist, "sarco_b__rng_dfrtp_1")[0] == "sarco_b__rng_dfrtp_1"


def test_fill_refuses_a_missing_value():
    with pytest.raises(SimError, match="no value for @vdd_v@"):
        spice.fill(".param v=@vdd_v@", {}, "deck")


def log_text(short_runs=0):
    lines = [f"{name:20s}=  1.000000e-10" for name in db.FUNCTION]
    lines += [f"raw: {name} = 1E-10" for name in db.RAW if name != "short_runs"]
    lines.append(f"raw: short_runs = {short_runs}")
    return "\n".join(lines) + "\n"


def test_log_gives_every_measure():
    found = db.parse_log(log_text())
    assert set(db.FUNCTION) | set(db.RAW) <= set(found)


def test_log_with_an_error_line_or_a_short_run_fails():
    with pytest.raises(SimError, match="ngspice: Error"):
        db.parse_log(log_text() + "Error: measure  m_tq  when(WHEN) : out of interval\n")
    with pytest.raises(SimError, match="stopped before their end"):
        db.parse_log(log_text(short_runs=2))
    with pytest.raises(SimError, match="no value for f_q_cap1_v"):
        db.parse_log(re.sub(r"^f_q_cap1_v.*\n", "", log_text(), flags=re.M))


def test_log_with_a_garbled_measure_fails():
    with pytest.raises(SimError, match="f_q_cap1_v = 'x1' is not a number"):
        db.parse_log(re.sub(r"^f_q_cap1_v.*$", "f_q_cap1_v          =  x1", log_text(), flags=re.M))
    with pytest.raises(SimError, match="f_q_cap1_v = nan"):
        db.parse_log(re.sub(r"^f_q_cap1_v.*$", "f_q_cap1_v          =  nan", log_text(), flags=re.M))


def test_log_of_the_regeneration_runs_needs_every_value():
    text = (CASES / "meta_tt.out").read_text()
    assert db.parse_log(text, db.RAW_META, ())["tcq_far_1"] == pytest.approx(485.999 * PS)
    with pytest.raises(SimError, match="no value for gm_fb_s"):
        db.parse_log(re.sub(r"^raw: gm_fb_s.*\n", "", text, flags=re.M), db.RAW_META, ())
    with pytest.raises(SimError, match="tcq_s_3 = '1.09245E-0x' is not a number"):
        db.parse_log(text.replace("1.09245E-09", "1.09245E-0x"), db.RAW_META, ())
    with pytest.raises(SimError, match="tcq_s_3 = nan"):
        db.parse_log(text.replace("1.09245E-09", "nan"), db.RAW_META, ())
    with pytest.raises(SimError, match="stopped before their end"):
        db.parse_log(text.replace("short_runs = 0", "short_runs = 1"), db.RAW_META, ())


# ------------------------------------------------------------------------------
# Signoff bench
# ------------------------------------------------------------------------------

def meta_raw(**changes):
    raw = db.parse_log((CASES / "meta_tt.out").read_text(), db.RAW_META, ())
    raw.update(changes)
    return raw


def test_recorded_corner_gives_the_figures():
    out = db.meta_figures(meta_raw(), db.META)
    assert out["tau_ps"] == pytest.approx(58.50, abs=0.01)
    assert out["tau_cgm_ps"] == pytest.approx(56.50, abs=0.01)
    assert out["t_w_ps"] == pytest.approx(201.3, abs=0.1)
    assert out["tcq_nom_ps"] == pytest.approx(486.0, abs=0.01)
    assert out["tau_fit_points"] == 5


def test_tau_agrees_with_c_over_gm_at_one_point():
    # Template B's extracted cell at tt: the two calculations within 25 %, so that a factor of 2 in
    # either fails, as it does when the loop's capacitances are doubled
    raw = meta_raw()
    out = db.meta_figures(raw, db.META)
    assert 0.8 < out["tau_ps"] / out["tau_cgm_ps"] < 1.25
    assert out["tau_ratio"] == pytest.approx(out["tau_ps"] / out["tau_cgm_ps"])
    doubled = meta_raw(**{f"y{k}_im": 2 * raw[f"y{k}_im"] for k in ("11", "21", "12", "22")})
    assert not 0.8 < db.meta_figures(doubled, db.META)["tau_ratio"] < 1.25


def test_window_at_a_hand_computed_point():
    # tau 40 ps, and the fit reaches the nominal 300 ps at dt = 25 ps: T_w = 2 * 25 ps = 50 ps
    tau, nominal = 40 * PS, 300 * PS
    t0 = nominal + tau * math.log(25 * PS)
    assert db.window(tau, t0, nominal) == pytest.approx(50 * PS)
    # The same through the bench's fit of five CLK-to-Q points
    changes = {"tcq_far_1": nominal}
    for j in range(5):
        d = 0.1 * 10 ** (-j / 2)
        changes.update({f"del_ps_{j}": d, f"tcq_s_{j}": t0 - tau * math.log(d * PS)})
    out = db.meta_figures(meta_raw(**changes), db.META)
    assert out["tau_ps"] == pytest.approx(40.0)
    assert out["t_w_ps"] == pytest.approx(50.0)


def test_bisection_steps_just_enough_and_one_short():
    db.check_settings(db.SETTINGS)
    db.check_settings(db.META)
    with pytest.raises(SimError, match="23 bisection steps"):
        db.check_settings(dict(db.META, n_meta=23))


@pytest.mark.parametrize("key, inside, bound", [("sep_meta_lo_ps", -149.99, -150.0), ("sep_meta_ps", 249.99, 250.0)])
def test_metastable_point_at_a_bound_fails(key, inside, bound):
    db.regeneration(meta_raw(**{key: inside}), db.META)
    with pytest.raises(SimError, match="not inside the bisection's bounds"):
        db.regeneration(meta_raw(**{key: bound}), db.META)


def test_scatter_just_inside_and_past_its_limit():
    db.check_scatter(50 * PS, 0.999 * PS, db.META)
    with pytest.raises(SimError, match="does not follow"):
        db.check_scatter(50 * PS, 1.001 * PS, db.META)


@pytest.mark.parametrize("order", [1, -1])
def test_read_time_just_inside_and_past_its_limit(order):
    # The smallest separation, 1e-3 ps, sets the limit, in either order of the points
    s, tau = db.META, 100 * PS
    points = [(0.1, 0.0), (1e-3, 0.0)][::order]
    at_limit = db.read_delay(s) + tau * math.log(1e-3 / s["sep_margin"] * PS)
    db.check_read(points, tau, at_limit - 1 * PS, s)
    with pytest.raises(SimError, match="Q is read 2.99 ns after CLK"):
        db.check_read(points, tau, at_limit + 1 * PS, s)


def test_uncaptured_or_missing_point_fails():
    with pytest.raises(SimError, match="0.001 ps past the metastable point was not captured"):
        db.meta_figures(meta_raw(tcq_s_4=-1.0), db.META)
    raw = meta_raw()
    del raw["tcq_s_4"]
    with pytest.raises(SimError, match="no CLK-to-Q point 4"):
        db.meta_figures(raw, db.META)


def test_gm_of_an_unknown_device_fails():
    # ngspice prints 0 for a gm it can't find, after an error line
    text = (CASES / "meta_tt.out").read_text().replace(
        "raw: gm_fwd_s = 0.000143103",
        "Error: no such device or model name m.xop.x99.msky130_fd_pr__nfet_01v8\nraw: gm_fwd_s = 0")
    with pytest.raises(SimError, match="ngspice: Error: no such device"):
        db.parse_log(text, db.RAW_META, ())
    with pytest.raises(SimError, match="C / G_m needs positive values"):
        db.meta_figures(meta_raw(gm_fwd_s=0.0), db.META)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_1v80\n.lib models.spice tt\n.temp 25\n")
    for key, value in (("CORNER", "tt_025C_1v80"), ("VDD", "1.8"), ("TEMP", "25"), ("DIR", str(tmp_path)),
                       ("HEADER", str(header)), ("NETLIST", str(EXTRACTED))):
        monkeypatch.setenv("SIGNOFF_" + key, value)
    return tmp_path


def recorded(text=None):
    def run(deck, log):
        assert deck.name == "meta.sp" and deck.is_file()
        return text if text is not None else (CASES / "meta_tt.out").read_text()
    return run


def test_meta_bench_prints_its_figures(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(db.spice, "batch", recorded())
    assert db.main(["--figures", "meta"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    figures = dict(line.split(" = ") for line in lines)
    assert {"tau_ps", "t_w_ps", "tau_cgm_ps", "tau_ratio"} <= set(figures)
    assert float(figures["tau_ratio"]) == pytest.approx(58.50 / 56.50, abs=1e-3)
    deck = (signoff_env / "meta.sp").read_text()
    assert f'.include "{signoff_env / "header.spice"}"' in deck
    assert "@m.xop.x3.msky130_fd_pr__pfet_01v8_hvt[gm] + @m.xop.x15.msky130_fd_pr__nfet_01v8[gm]" in deck


@pytest.mark.parametrize("change, message", [
    (lambda env: env.delenv("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST is not set"),
    (lambda env: env.setenv("SIGNOFF_TEMP", "100"), r"\.temp \['25'\], the corner's is 100"),
])
def test_meta_bench_without_its_inputs_fails(signoff_env, monkeypatch, capsys, change, message):
    monkeypatch.setattr(db.spice, "batch", recorded())
    change(monkeypatch)
    assert db.main(["--figures", "meta"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_meta_bench_on_a_netlist_without_the_loop_fails(signoff_env, monkeypatch, capsys):
    netlist = signoff_env / "cells.spice"
    netlist.write_text(re.sub(r"^X25 .*\n", "", EXTRACTED.read_text(), flags=re.M))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(db.spice, "batch", recorded())
    assert db.main(["--figures", "meta"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "feedback pair" in captured.err


def test_meta_bench_with_a_garbled_value_prints_nothing(signoff_env, monkeypatch, capsys):
    text = (CASES / "meta_tt.out").read_text().replace("raw: gm_fwd_s = 0.000143103", "raw: gm_fwd_s = nan?")
    monkeypatch.setattr(db.spice, "batch", recorded(text))
    assert db.main(["--figures", "meta"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gm_fwd_s = 'nan?' is not a number" in captured.err
