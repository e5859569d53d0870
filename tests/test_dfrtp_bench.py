# ==============================================================================
# test_dfrtp_bench.py
# Tests of the flop testbench's logic, without ngspice
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from benches import dfrtp as db

PS, FF, US = 1e-12, 1e-15, 1e-6
CORNER = ("tt_025C_1v80", "tt", 1.8, 25.0)


def test_tau_fit_recovers_the_slope():
    points = [(10 ** -(k / 2), 300 * PS - 40 * PS * math.log(10 ** -(k / 2) * PS)) for k in range(19)]
    tau, t0, rms, n = db.tau_fit(points, 1e-9, 1e-4)
    assert tau == pytest.approx(40 * PS)
    assert rms < 1e-6 * PS
    assert n == 11


def test_tau_fit_needs_three_points():
    with pytest.raises(db.BenchError, match="only 2 CLK-to-Q points"):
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
    with pytest.raises(db.BenchError, match="does not regenerate"):
        db.loop_tau(y, 1e6)


def test_cgm_tau_is_the_geometric_mean():
    assert db.cgm_tau(4 * FF, 9 * FF, 100 * US, 100 * US) == pytest.approx(60 * PS)
    with pytest.raises(db.BenchError, match="positive"):
        db.cgm_tau(4 * FF, 9 * FF, -1 * US, 100 * US)


def test_both_decks_fill_completely():
    values = db.values(db.SETTINGS, CORNER, ".lib models.spice tt", Path("dut.cdl"), "sarco_a__rng_dfrtp_1")
    for deck in ("dfrtp.sp", "timing.sp"):
        text = db.fill((db.HERE / deck).read_text(), values, deck)
        assert "@" not in text.replace("@m.xop", "")
        assert text.startswith("* dfrtp")
    assert values["edge_ps"] * 2 * math.atanh(0.6) == pytest.approx(db.SETTINGS["slew_ps"])


def test_subckt_name_from_the_cdl(tmp_path):
    cdl = tmp_path / "flop.cdl"
    cdl.write_text("* header\n.SUBCKT sarco_b__rng_dfrtp_1\n+ CLK D RESET_B VGND VNB VPB VPWR Q\n.ENDS\n")
    assert db.subckt_name(cdl) == "sarco_b__rng_dfrtp_1"
    cdl.write_text(".subckt a x\n.ends\n.subckt b y\n.ends\n")
    with pytest.raises(db.BenchError, match="2 subcircuits"):
        db.subckt_name(cdl)


def test_fill_refuses_a_missing_value():
    with pytest.raises(db.BenchError, match="no value for @vdd_v@"):
        db.fill(".param v=@vdd_v@", {}, "deck")


def log_text(short_runs=0):
    lines = [f"{name:20s}=  1.000000e-10" for name in db.FUNCTION]
    lines += [f"raw: {name} = 1E-10" for name in db.RAW if name != "short_runs"]
    lines.append(f"raw: short_runs = {short_runs}")
    return "\n".join(lines) + "\n"


def test_log_gives_every_measure():
    found = db.parse_log(log_text())
    assert set(db.FUNCTION) | set(db.RAW) <= set(found)


def test_log_with_an_error_line_or_a_short_run_fails():
    with pytest.raises(db.BenchError, match="ngspice: Error"):
        db.parse_log(log_text() + "Error: measure  m_tq  when(WHEN) : out of interval\n")
    with pytest.raises(db.BenchError, match="stopped before their end"):
        db.parse_log(log_text(short_runs=2))
    with pytest.raises(db.BenchError, match="no value for f_q_cap1_v"):
        db.parse_log(re.sub(r"^f_q_cap1_v.*\n", "", log_text(), flags=re.M))


def test_log_with_a_garbled_measure_fails():
    with pytest.raises(db.BenchError, match="f_q_cap1_v = 'x1' is not a number"):
        db.parse_log(re.sub(r"^f_q_cap1_v.*$", "f_q_cap1_v          =  x1", log_text(), flags=re.M))
