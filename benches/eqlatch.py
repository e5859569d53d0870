# ==============================================================================
# eqlatch.py
# Bench of the entropy latch at one corner
# ==============================================================================

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "eqlatch" / "eqlatch.sp"

# signoff runs this file as a script, so the project's root goes on the path for sim
sys.path.insert(0, str(HERE.parent))
from sim import spice  # noqa: E402
from sim.latch import SETTINGS, core_devices, eq2, mismatch, node_caps, offset_subckt  # noqa: E402
from sim.spice import SimError, spice_number  # noqa: E402

# Figures of the model bench (--figures model)
MODEL_FIGURES = ("voff_eq2_uv", "trip_test_uv", "voff_bal_uv", "voff_eq2_test_uv", "eq2_ratio",
                 "voff_held_uv", "eq2_ratio_held")

# The request's device rule for a latch core: these models, at least this length
CORE_MODELS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
CORE_L_MIN_UM = 0.35

# Bench nets of the cell's ports
PORT_NETS = {"EQ": "eq", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": "q"}
RAW = (
    "vs_v", "ctot_f", "cc_f", "ac_v1", "ac_v2", "vout0_v", "vd_out0_v", "vd_eq_v", "q_pos_v", "q_neg_v",
    "trip_v", "trip_test_v", "trip_held_v", "trip_held_test_v", "undecided", "bad_bracket",
    "held_a_v", "res_a_v", "res_last_a_v", "held_b_v", "res_b_v", "res_last_b_v", "done",
)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instance(sub, name="eqlatch_dut"):
    """The deck's instance of the transformed cell."""
    nets = []
    for port in sub[1]:
        if port.upper() not in PORT_NETS:
            raise SimError(f".subckt {sub[0]}: port {port} is not one of "
                           f"{' '.join(PORT_NETS)}")
        nets.append(PORT_NETS[port.upper()])
    return f"xdut {' '.join(nets)} v1 v2 g1 g2 {name}"


def derived(s, vdd):
    """The template's fill: the settings and the SI values the control block needs."""
    t_out0 = (s["t_fall_ns"] * 1e3 + s["tf_ps"] + s["t_out0_ps"]) * 1e-12
    t_rise_end = (s["t_rise_ns"] * 1e3 + s["tr_ps"]) * 1e-12
    d = dict(s)
    d.update({
        "vdd_v": vdd, "decided_v": s["decided_mv"] * 1e-3,
        "t_fall_s": s["t_fall_ns"] * 1e-9, "tf_s": s["tf_ps"] * 1e-12, "tr_s": s["tr_ps"] * 1e-12,
        "t_out0_s": t_out0, "t_held_s": t_out0,
        "t_decide_s": s["t_decide_ns"] * 1e-9, "tstop_s": s["tstop_ns"] * 1e-9,
        "tmax_s": s["tmax_ps"] * 1e-12,
        "vos_big_half_v": s["vos_big_mv"] * 1e-3 / 2,
        "bis_lo_v": s["bis_lo_mv"] * 1e-3, "bis_hi_v": s["bis_hi_mv"] * 1e-3,
        "ctest_f": s["ctest_ff"] * 1e-15,
        "t_rel_s": s["t_rel_ns"] * 1e-9, "t_rise_s": s["t_rise_ns"] * 1e-9,
        "t_rise_end_s": t_rise_end,
        "t_eq_end_s": t_rise_end + s["eq_high_ns"] * 1e-9,
        "tstop_res_s": t_rise_end + s["eq_long_ns"] * 1e-9,
        "t_res_last_s": t_rise_end + s["eq_long_ns"] * 1e-9 - 1e-11,
        "res_max_v": s["res_max_uv"] * 1e-6,
        "dc_coarse_v": s["dc_coarse_mv"] * 1e-3, "dc_span_v": s["dc_span_mv"] * 1e-3,
        "dc_fine_v": s["dc_fine_uv"] * 1e-6,
    })
    return d


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check(raw, s, vdd):
    """Fail on a run that can't give the figures; the equaliser first, since it explains most."""
    if abs(raw["ac_v1"] - 1) > 1e-5 or raw["ac_v2"] > 1e-5:
        raise SimError(f"the AC run did not hold the nodes: |v(V1)| = {raw['ac_v1']:g}, "
                       f"|v(V2)| = {raw['ac_v2']:g} for 1 V on V1")
    if not (raw["held_a_v"] > 0.9 * vdd and raw["held_b_v"] < -0.9 * vdd):
        raise SimError(f"a held state did not stay: V1 - V2 = {raw['held_a_v']:g} and "
                       f"{raw['held_b_v']:g} V when EQ rose")
    # Every EQ-start run begins at the operating point with EQ high; where that point is not
    # V1 = V2 the loop beats the equaliser, and no decision from it means anything.
    if abs(raw["vd_eq_v"]) >= s["res_max_uv"] * 1e-6:
        raise SimError(f"EQ does not equalise: V1 - V2 = {raw['vd_eq_v'] * 1e3:.4g} mV at the operating "
                       f"point with EQ high (limit {s['res_max_uv']:g} uV)")
    for side in "ab":
        settled = raw[f"res_last_{side}_v"] < s["res_max_uv"] * 1e-6
        if settled and f"t_settle_{side}_s" not in raw:
            raise SimError(f"ngspice log: no value for t_settle_{side}_s")
    if raw["undecided"] != 0:
        raise SimError(f"{raw['undecided']:g} bisection runs left |V1 - V2| under {s['decided_mv']:g} mV at "
                       f"t_decide: the latch had not decided")
    if raw["bad_bracket"] != 0:
        raise SimError(f"the bisection bounds {s['bis_lo_mv']:g} and {s['bis_hi_mv']:g} mV "
                       f"did not give opposite decisions")


def figures(raw, caps, s, vdd):
    """The bench's figures, in print order, from the raw values and the node capacitances."""
    check(raw, s, vdd)

    # C and Cc of eq. (2), from the AC run at V_S with EQ low
    c = raw["ctot_f"] - raw["cc_f"]
    cc = raw["cc_f"]
    vs, vout0 = raw["vs_v"], raw["vout0_v"]
    out = {}
    if caps is not None:
        c1, c2 = caps
        dc, pct = mismatch(c1, c2)
        out.update(c1_ff=c1 * 1e15, c2_ff=c2 * 1e15, dc_ff=dc * 1e15, dc_pct=pct)
    out.update(vs_v=vs, cnode_ff=c * 1e15, cc_ff=cc * 1e15, vout0_v=vout0)
    if caps is not None:
        out["voff_eq2_uv"] = eq2(dc, c, cc, vout0, vs) * 1e6
    # Q follows V1: a positive offset brings V1, and so Q, down
    out["pos_ok"] = int(raw["q_pos_v"] < 0.1 * vdd)
    out["neg_ok"] = int(raw["q_neg_v"] > 0.9 * vdd)

    # Trip offsets by bisection, without noise
    out["trip_uv"] = raw["trip_v"] * 1e6
    out["trip_test_uv"] = raw["trip_test_v"] * 1e6
    test = eq2(s["ctest_ff"] * 1e-15, c, cc, vout0, vs) * 1e6
    if test == 0:
        raise SimError("eq. (2) is 0 with dC = ctest (V_out0 = V_S): no ratio")
    # ctest on V2 moves the trip, and a static offset of -voff_bal balances it. eq2_ratio is +1
    # when eq. (2) agrees. In eq. (2)'s own model (I = -G_m (V_in - V_S) for each inverter, both
    # nodes starting at V_out0) dC > 0 with V_out0 > V_S lets V1 fall faster than V2, as a
    # positive offset does, so eq. (2) is the offset that the mismatch puts on the latch.
    out["voff_bal_uv"] = (raw["trip_v"] - raw["trip_test_v"]) * 1e6
    out["voff_eq2_test_uv"] = test
    out["eq2_ratio"] = out["voff_bal_uv"] / test
    # The same from a held start (V1 = V2 = V_out0, let go, no EQ edge)
    out["voff_held_uv"] = (raw["trip_held_v"] - raw["trip_held_test_v"]) * 1e6
    out["eq2_ratio_held"] = out["voff_held_uv"] / test

    # Equalisation from V1 high and from V1 low
    out["eq_residual_uv"] = max(raw["res_a_v"], raw["res_b_v"]) * 1e6
    out["eq_long_residual_uv"] = max(raw["res_last_a_v"], raw["res_last_b_v"]) * 1e6
    t_rise_end = s["t_rise_ns"] + s["tr_ps"] * 1e-3
    if "t_settle_a_s" in raw and "t_settle_b_s" in raw:
        out["eq_min_ns"] = max(raw["t_settle_a_s"], raw["t_settle_b_s"]) * 1e9 - t_rise_end
    else:
        # No number is printed, because it would claim a time that was not reached.
        print(f"eqlatch: the residual stays over {s['res_max_uv']:g} uV through the "
              f"{s['eq_long_ns']:g} ns EQ pulse, so eq_min_ns is not measured", file=sys.stderr)
    return out


def core_rule(sub):
    """Figures of the core devices against the device rule: how many are off the core models, and
    the least length in um. Each finger counts; a length that can't be read fails."""
    off, lengths = 0, []
    for i, _ in core_devices(sub):
        n, words = sub[2][i]
        models = [w.lower() for w in words[5:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if len(models) != 1 or "l" not in params:
            raise SimError(f".subckt {sub[0]}, line {n}: core device {words[0]} has no model and l= to read")
        kind = "p" if "pfet" in models[0] else "n"
        off += models[0] != CORE_MODELS[kind]
        lengths.append(spice_number(params["l"]))
    return {"core_off_model": off, "core_l_min_um": min(lengths)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description="Bench eqlatch: the entropy latch (rng_eqlatch_*) at one corner, on signoff's netlist.")
    ap.add_argument("--cell", help="the .subckt to test, when the netlist holds more than one")
    ap.add_argument("--figures", choices=("cell", "model", "devices"), default="cell",
                    help="cell: the latch's own figures; model: eq. (2) against its second simulation; "
                         "devices: the core's models and least length against the device rule")
    ap.add_argument("--decide-ns", type=float, default=SETTINGS["t_decide_ns"],
                    help="decisions and Q read this long after EQ starts to fall (a slower latch needs more)")
    ap.add_argument("--eq-long-ns", type=float, default=SETTINGS["eq_long_ns"],
                    help="the one long EQ pulse that eq_min_ns is read from (a slower erase needs more)")
    args = ap.parse_args(argv)
    settings = dict(SETTINGS)
    if not SETTINGS["eq_long_ns"] <= args.eq_long_ns <= 200:
        print(f"eqlatch: --eq-long-ns {args.eq_long_ns:g} is not from {SETTINGS['eq_long_ns']:g} to 200 ns",
              file=sys.stderr)
        return 2
    if not settings["t_fall_ns"] < args.decide_ns <= 100:
        print(f"eqlatch: --decide-ns {args.decide_ns:g} is not after EQ's fall and within 100 ns", file=sys.stderr)
        return 2
    settings.update(t_decide_ns=args.decide_ns, tstop_ns=args.decide_ns + 0.1, eq_long_ns=args.eq_long_ns)
    if args.figures == "devices":
        return devices(args.cell)
    try:
        env = spice.environment()
        spice.header_temp(env["HEADER"], env["TEMP"])
        sub = spice.read_subckt(env["NETLIST"], args.cell)
        caps = node_caps(sub, env["NETLIST"])
        work = Path(env["DIR"])
        (work / "eqlatch_dut.spice").write_text(
            f"* {sub[0]} with its core gates on G1, G2 (sim/latch.py)\n" + offset_subckt(sub))
        values = derived(settings, env["VDD"])
        values.update(corner=env["CORNER"], header=str(Path(env["HEADER"]).resolve()),
                      dut="eqlatch_dut.spice", instance=instance(sub))
        deck = work / "eqlatch.sp"
        deck.write_text(spice.fill(TEMPLATE.read_text(), values, TEMPLATE.name))
        raw = spice.raw_values(spice.batch(deck, work / "eqlatch.log"), RAW)
        out = figures(raw, caps, settings, env["VDD"])
    except SimError as e:
        print(f"eqlatch: {e}", file=sys.stderr)
        return 1
    if caps is None:
        print(f"eqlatch: {Path(env['NETLIST']).name} holds no capacitor (a schematic): c1_ff, "
              f"c2_ff, dc_ff, dc_pct and voff_eq2_uv are not printed", file=sys.stderr)
    s = settings
    print(f"# eqlatch {sub[0]} at {env['CORNER']}: offsets +-{s['vos_big_mv']:g} mV, ctest "
          f"{s['ctest_ff']:g} fF on V2, EQ fall {s['tf_ps']:g} ps, V_out0 {s['t_out0_ps']:g} ps "
          f"after EQ reaches 0 V, EQ high {s['eq_high_ns']:g} ns, residual limit "
          f"{s['res_max_uv']:g} uV, {s['n_bisect']} bisection steps, decisions read {s['t_decide_ns']:g} ns after EQ starts to fall")
    # The model check is a bench of its own, so that the cell's bench, which stands in for logic
    # and arcs, is judged by the cell's rows alone.
    for name, value in printed(out, args.figures).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def devices(cell):
    """The devices bench: no simulation, the netlist's core devices alone."""
    try:
        env = spice.environment()
        sub = spice.read_subckt(env["NETLIST"], cell)
        out = core_rule(sub)
    except SimError as e:
        print(f"eqlatch: {e}", file=sys.stderr)
        return 1
    print(f"# eqlatch {sub[0]} at {env['CORNER']}: core devices against {CORE_MODELS['n']}, "
          f"{CORE_MODELS['p']} and L >= {CORE_L_MIN_UM:g} um")
    print(f"core_off_model = {out['core_off_model']}")
    print(f"core_l_min_um = {out['core_l_min_um']:.6g}")
    return 0


def printed(out, which):
    """The figures of one bench: the model's (eq. (2)) or the cell's (all the others)."""
    return {name: value for name, value in out.items() if (name in MODEL_FIGURES) == (which == "model")}


if __name__ == "__main__":
    sys.exit(main())
