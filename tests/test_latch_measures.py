# ==============================================================================
# test_latch_measures.py
# Latch run windows, equaliser limit and slew thresholds
# ==============================================================================
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from char import latch, plan
from char.plan import CharError

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
NETLIST = ROOT / "tests" / "cases" / "eqlatch" / "extracted.spice"
VDD = 1.8
CORNER = ("tt_025C_1v80", "tt", VDD, 25.0)


# Latch code with a planted fault

def patched(tmp_path, fault):
    """char/ copied under tmp_path with one fault's patch applied, imported as its own package."""
    shutil.copytree(ROOT / "char", tmp_path / "char", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / fault)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    name = f"char_{fault.split('.')[0]}"
    spec = importlib.util.spec_from_file_location(name, tmp_path / "char" / "__init__.py",
                                                  submodule_search_locations=[str(tmp_path / "char")])
    package = importlib.util.module_from_spec(spec)
    sys.modules[name] = package
    spec.loader.exec_module(package)
    return importlib.import_module(f"{name}.latch")


@pytest.fixture(params=["product", "latch_reset_stop_from_drop.patch", "latch_eq_residual_doubled.patch",
                        "latch_slew_low_40pct.patch"])
def code(request, tmp_path):
    """(latch module, fault): the product's, then each planted fault."""
    if request.param == "product":
        return latch, None
    return patched(tmp_path, request.param), request.param


def caught(check, module, fault, own):
    """The check passes on the product and fails with its own fault planted."""
    if fault == own:
        with pytest.raises((AssertionError, module.CharError, pytest.fail.Exception)):
            check(module)
    else:
        check(module)


# Reset run

def reset_window(module):
    # hand figures: EQ falls from T0 over 0.02 ns x 1/0.6, the offset drops 3 ns after EQ reaches
    # 0 V, EQ rises 1 ns later and the run lasts 6 ns after EQ reaches VPWR
    ramp = 0.02 / 0.6
    rise = 0.2 + ramp + 3.0 + 1.0
    assert module.timing(0.02)["rstop"] == pytest.approx(rise + ramp + 6.0)


def test_reset_run_ends_its_time_after_eq_reaches_vpwr(code):
    caught(reset_window, *code, "latch_reset_stop_from_drop.patch")


# EQ's residual

def raw_figures(module, vd_eq_v):
    """Every raw figure of a passing session, with V1 - V2 = vd_eq_v at the EQ-high point."""
    raw = {}
    for pid, _, i, j in module.points():
        t = module.timing(plan.LATCH_SLEWS_NS[i])
        run = {"trip_v": 1e-4, "widened": 0, "failed": 0, "undecided": 0, "runs": 12,
               "dec_q0": VDD, "dec_end": 0.0, "dec_vd": -0.5, "dec_charge": -10e-15,
               "dec_t50": (t["mid"] + 1.0) * 1e-9, "dec_t80": (t["mid"] + 0.97) * 1e-9,
               "dec_t20": (t["mid"] + 1.03) * 1e-9, "dec_td": (t["mid"] + 0.9) * 1e-9,
               "rst_q0": 0.0, "rst_end": VDD, "rst_charge": -30e-15, "rst_t50": (t["rise_mid"] + 0.5) * 1e-9,
               "rst_t80": (t["rise_mid"] + 0.55) * 1e-9, "rst_t20": (t["rise_mid"] + 0.45) * 1e-9}
        raw |= {(pid, name): value for name, value in run.items()}
    tail = {"cap": {"q_fall": -2e-15, "i_fall": 0.0, "q_rise": 2e-15, "i_rise": 0.0, "q_resolved": VDD},
            "op": {"vs_v": 0.8, "vd_eq_v": vd_eq_v, "gm_s": 6e-5, "gds_s": 3e-6, "eq_high_w": 1e-9},
            "ac": {"ctot_f": 8e-15, "cc_f": 1e-15, "v1": 1.0, "v2": 0.0},
            "erase_a": {"held_v": VDD, "last_v": 1e-7, "settle_s": 5e-9},
            "erase_b": {"held_v": -VDD, "last_v": 1e-7, "settle_s": 5e-9},
            "leak_eq": {"w": 1e-9}, "leak_a": {"w": 2e-10, "q_v": VDD}, "leak_b": {"w": 3e-10, "q_v": 0.0}}
    raw |= {(point, name): value for point, names in tail.items() for name, value in names.items()}
    return raw


def residual_limit(module):
    cell = SimpleNamespace(name="case", time_scale=1.0, q_eq=1)
    limit = 5e-6       # res_max_uv of the latch bench
    module.results(cell, CORNER, raw_figures(module, 0.99 * limit))
    with pytest.raises(module.CharError, match="EQ does not equalise"):
        module.results(cell, CORNER, raw_figures(module, -1.01 * limit))


def test_residual_just_past_its_limit_fails(code):
    caught(residual_limit, *code, "latch_eq_residual_doubled.patch")


# Slew thresholds

def thresholds(module, tmp_path):
    cell = SimpleNamespace(name="sarco_b__rng_eqlatch_1", netlist=NETLIST, time_scale=1.0, q_eq=1)
    _, common = module.common_values(cell, CORNER, "models.spice", tmp_path / "dut.spice")
    # the Liberty's slew_lower_threshold_pct and slew_upper_threshold_pct, 20 and 80
    assert common["v_lo"] == pytest.approx(0.2 * VDD)
    assert common["v_hi"] == pytest.approx(0.8 * VDD)


def test_transitions_read_at_the_liberty_thresholds(code, tmp_path):
    caught(lambda module: thresholds(module, tmp_path), *code, "latch_slew_low_40pct.patch")
