"""The entropy latch at one corner (decks/latch.sp, one ngspice session): the EQ-to-Q arc, EQ's
capacitance, leakage, the EQ high time that erases the last bit, and the operating point and
capacitances that the hand check of the arc needs.

The arc (second review of the plan, case 2): at each table point the latch's own trip offset is
found by bisection, as benches/eqlatch.py finds it, and the arc is read from LATCH_DV_UV on each
side of it: Q rises from trip - dv, falls from trip + dv (Q follows V1, which a positive offset brings down). Q has no Boolean function; while EQ is
high it stands mid-rail (it is Q's inverter's answer to V_S), on one side of 50 % or the other by
corner, so one of its edges never crosses 50 %, and EQ's falling edge alone pushes Q past a
threshold (at ss Q rises past 80 % before EQ is half way down) long before the latch has decided.
Q holds its bit once the latch has decided and Q stands on its final side, so the delay runs from
EQ's 50 % point to the later of: the last time |V1 - V2| rises through vdd/3 (the bench's t_d), and
the last time Q passes the slew threshold on its final side (80 % rising, 20 % falling); where Q
already stands past that threshold when EQ falls (at ss, Q's second stage answers V_S low), the
delay is the decision time alone. The
transition is the 20-80 % time of a ramp with Q's steepest slope towards its final level after
EQ's 50 % point.
"""
import itertools

from . import plan
from .cells import bench
from .plan import CharError
from .session import DECKS, block, fill, parse

PORTS = {"EQ": "p_eq", "Q": "p_q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
POINT_FIGURES = ("trip_v", "widened", "failed", "undecided", "t_rise", "td_rise", "slope_rise", "q_rise_end",
                 "vd_rise", "t_fall", "td_fall", "slope_fall", "q_fall_end", "vd_fall", "runs")
TAIL = {"cap": ("q_fall", "i_fall", "q_rise", "i_rise", "q_resolved"),
        "op": ("vs_v", "vd_eq_v", "gm_s", "gds_s", "eq_high_w"),
        "ac": ("ctot_f", "cc_f", "v1", "v2"),
        "erase_a": ("held_v", "last_v"), "erase_b": ("held_v", "last_v"),
        "leak_eq": ("w",), "leak_a": ("w", "q_v"), "leak_b": ("w", "q_v")}
TAIL_RUNS = 8            # cap, op, ac, two erase runs, the leakage op and two leakage runs
T0_NS = 0.2              # EQ starts to fall
CAP_RESOLVE_NS = 5.0     # the capacitance run's offset is dropped this long after EQ reached 0 V
CAP_HIGH_NS = 8.0        # and EQ, risen, is read this long
LEAK_SETTLE_NS = 20.0    # a resolved state's current is read this long after the offset is dropped


def instance(sub):
    """The deck's instance of the transformed cell: the ports, then V1 V2 G1 G2."""
    nets = []
    for port in sub[1]:
        if port.upper() not in PORTS:
            raise CharError(f".subckt {sub[0]}: port {port} is not one of {' '.join(PORTS)}")
        nets.append(PORTS[port.upper()])
    return f"xdut {' '.join(nets)} v1 v2 g1 g2 eqlatch_dut"


def core_sums(sub):
    """ngspice expressions for G_m = g_mn + g_mp and g_o = g_dsn + g_dsp of inverter 1 (gate V2)."""
    gm, gds = [], []
    for i, gate in bench.core_devices(sub):
        if gate != "v2":
            continue
        words = sub[2][i][1]
        model = [w for w in words[1:] if "=" not in w][-1]
        device = f"m.xdut.{words[0].lower()}.m{model.lower()}"
        gm.append(f"@{device}[gm]")
        gds.append(f"@{device}[gds]")
    if len(gm) != 2:
        raise CharError(f".subckt {sub[0]}: inverter 1 has {len(gm)} devices, not 2")
    return "+".join(gm), "+".join(gds)


def timing(corner):
    """The stimulus times of the grid points (ns), by EQ's transition."""
    return {slew: {"ramp": slew * plan.RAMP_PER_SLEW,
                   "decide": T0_NS + slew * plan.RAMP_PER_SLEW + plan.LATCH_DECIDE_NS,
                   "stop": T0_NS + slew * plan.RAMP_PER_SLEW + plan.LATCH_RUN_NS}
            for slew in plan.LATCH_SLEWS_NS}


def points():
    """[(id, description, i, j)] of the table, in the order the session steps them."""
    return [(f"i{i}j{j}", f"EQ transition {s:g} ns, Q load {c:g} pF", i, j)
            for (i, s), (j, c) in itertools.product(enumerate(plan.LATCH_SLEWS_NS), enumerate(plan.LATCH_LOADS_PF))]


def deck(cell, corner, models, folder_dut):
    """The filled deck and its point descriptions; folder_dut is where the transformed cell goes."""
    name, process, vdd, temp = corner
    try:
        sub = bench.read_subckt(cell.netlist, cell.name)
        folder_dut.write_text(f"* {cell.name} with its core gates on G1, G2 (benches/eqlatch.py)\n"
                              + bench.offset_subckt(sub))
    except bench.BenchError as e:
        raise CharError(f"{cell.name}: {e}") from None
    gm, gds = core_sums(sub)
    s = bench.SETTINGS
    head, body, tail = block((DECKS / "latch.sp").read_text())
    t_mid, erase, t_end = block(tail, "* erase begin", "* erase end")
    t_mid2, leak, t_end2 = block(t_end, "* leak begin", "* leak end")
    times = timing(corner)
    cap_ramp = plan.CAP_SLEW_NS * plan.RAMP_PER_SLEW
    cap_drop = T0_NS + cap_ramp + CAP_RESOLVE_NS
    cap_rise = cap_drop + 1.0
    eq_rise_end = s["t_rise_ns"] + s["tr_ps"] * 1e-3
    common = {
        "cell": cell.name, "corner": name, "models": models, "dut": str(folder_dut), "temp_c": temp, "vdd_v": vdd,
        "ramp_per_slew": plan.RAMP_PER_SLEW, "instance": instance(sub), "options": plan.LATCH_OPTIONS,
        "r_on_ohm": s["r_on_ohm"], "r_off_ohm": s["r_off_ohm"],
        "t0_ns": T0_NS, "t0_s": T0_NS * 1e-9, "tmax_s": plan.LATCH_TMAX_PS * 1e-12, "tstep_s": plan.LATCH_TMAX_PS * 1e-12,
        "v_hi": vdd * plan.THRESHOLDS_PCT["slew_upper_threshold_pct"] / 100,
        "v_lo": vdd * plan.THRESHOLDS_PCT["slew_lower_threshold_pct"] / 100,
        "v_decided": vdd / 3,
        "bracket_v": plan.TRIP_BRACKET_UV * 1e-6, "widen_max": plan.TRIP_WIDEN_MAX,
        "resolution_v": plan.TRIP_RESOLUTION_UV * 1e-6, "steps_max": plan.TRIP_STEPS_MAX, "decided_v": s["decided_mv"] * 1e-3,
        "dv_v": plan.LATCH_DV_UV * 1e-6,
        "cap_slew_ps": plan.CAP_SLEW_NS * 1e3, "cap_load_ff": plan.LATCH_LOADS_PF[0] * 1e3,
        "cap_offset_v": plan.LATCH_CAP_OFFSET_MV * 1e-3, "cap_drop_ns": cap_drop, "cap_rise_ns": cap_rise,
        "cap_fall_end_s": (cap_drop - plan.WINDOW_END_NS) * 1e-9, "cap_rise_s": cap_rise * 1e-9,
        "cap_rise_end_s": (cap_rise + cap_ramp + CAP_HIGH_NS) * 1e-9,
        "cap_stop_s": (cap_rise + cap_ramp + CAP_HIGH_NS + plan.WINDOW_END_NS) * 1e-9,
        "gm_sum": gm, "gds_sum": gds, "f_ac_hz": s["f_ac_hz"],
        "eq_slew_ps": s["tr_ps"] / plan.RAMP_PER_SLEW, "eq_rise_ns": s["t_rise_ns"], "eq_rel_ns": s["t_rel_ns"],
        "eq_tmax_s": s["tmax_ps"] * 1e-12, "eq_rise_s": s["t_rise_ns"] * 1e-9,
        "eq_stop_s": (eq_rise_end + s["eq_long_ns"]) * 1e-9,
        "eq_last_s": (eq_rise_end + s["eq_long_ns"]) * 1e-9 - 1e-11, "res_max_v": s["res_max_uv"] * 1e-6,
        "leak_gmin": plan.LEAK_GMIN, "leak_stop_s": (cap_drop + LEAK_SETTLE_NS) * 1e-9, "leak_tmax_s": 2e-11,
    }
    text, described = [fill(head, common, "latch.sp")], {}
    for pid, what, i, j in points():
        slew, load = plan.LATCH_SLEWS_NS[i], plan.LATCH_LOADS_PF[j]
        t = times[slew]
        values = common | {
            "id": pid, "slew_ps": slew * 1e3, "load_ff": load * 1e3, "center": "x_row" if j == 0 else "x_trip",
            "row_keep": "let x_row = x_trip" if j == 0 else "* the row's first trip is kept",
            "tdecide_s": t["decide"] * 1e-9, "tbisect_s": (t["decide"] + 0.01) * 1e-9,
            "tmid_s": (T0_NS + t["ramp"] / 2) * 1e-9, "tstop_s": t["stop"] * 1e-9, "tend_s": (t["stop"] - 0.01) * 1e-9}
        text.append(fill(body, values, "latch.sp"))
        described[pid] = what
    text.append(fill(t_mid, common, "latch.sp"))
    for side, (v1, v2) in (("a", (vdd, 0.0)), ("b", (0.0, vdd))):
        text.append(fill(erase, common | {"side": side, "vh1_v": v1, "vh2_v": v2}, "latch.sp"))
    text.append(fill(t_mid2, common, "latch.sp"))
    # Q follows V1: a negative offset resolves Q to 1 (side a), a positive one to 0 (side b)
    for side, sign in (("a", -1), ("b", 1)):
        text.append(fill(leak, common | {"side": side, "offset_v": sign * plan.LATCH_CAP_OFFSET_MV * 1e-3}, "latch.sp"))
    text.append(fill(t_end2, common, "latch.sp"))
    described |= {"cap": "EQ's capacitance run", "op": "the operating point with EQ high", "ac": "the AC run",
                  "erase_a": "the erase run from V1 high", "erase_b": "the erase run from V1 low",
                  "leak_eq": "leakage with EQ high", "leak_a": "leakage resolved to Q = 1",
                  "leak_b": "leakage resolved to Q = 0"}
    return "".join(text), described


def wanted():
    return ([(pid, f) for pid, *_ in points() for f in POINT_FIGURES]
            + [(key, f) for key, names in TAIL.items() for f in names])


def results(cell, corner, raw):
    """The latch's figures at a corner from the session's raw values (see module docstring)."""
    name, _, vdd, _ = corner
    where = f"{cell.name} at {name}"
    slews, loads = plan.LATCH_SLEWS_NS, plan.LATCH_LOADS_PF
    times = timing(corner)
    span = (plan.THRESHOLDS_PCT["slew_upper_threshold_pct"] - plan.THRESHOLDS_PCT["slew_lower_threshold_pct"]) / 100
    tables = {k: [[0.0] * len(loads) for _ in slews] for k in ("cell_rise", "cell_fall", "rise_transition",
                                                                  "fall_transition", "trip_uv", "td_rise", "td_fall")}
    runs = TAIL_RUNS
    for pid, what, i, j in points():
        r = {f: raw[(pid, f)] for f in POINT_FIGURES}
        if r["failed"]:
            raise CharError(f"{where}, {what}: the trip search failed (bracket widened {r['widened']:g} times, "
                            f"or {plan.TRIP_STEPS_MAX} bisection steps were not enough)")
        if r["undecided"]:
            raise CharError(f"{where}, {what}: {r['undecided']:g} bisection runs left |V1 - V2| under "
                            f"{bench.SETTINGS['decided_mv']:g} mV at t_decide: the latch had not decided")
        # Q follows V1: it rises where V1 wins
        if not (r["q_rise_end"] > 0.9 * vdd and r["vd_rise"] > 0):
            raise CharError(f"{where}, {what}: trip - {plan.LATCH_DV_UV:g} uV left Q at {r['q_rise_end']:.3g} V "
                            f"(V1 - V2 = {r['vd_rise']:.3g} V at t_decide); Q must rise")
        if not (r["q_fall_end"] < 0.1 * vdd and r["vd_fall"] < 0):
            raise CharError(f"{where}, {what}: trip + {plan.LATCH_DV_UV:g} uV left Q at {r['q_fall_end']:.3g} V "
                            f"(V1 - V2 = {r['vd_fall']:.3g} V at t_decide); Q must fall")
        t_mid = (T0_NS + times[slews[i]]["ramp"] / 2) * 1e-9
        for edge in ("rise", "fall"):
            if r[f"slope_{edge}"] * (1 if edge == "rise" else -1) <= 0:
                raise CharError(f"{where}, {what}: Q never moves towards its final level ({edge})")
            tables[f"cell_{edge}"][i][j] = max(r[f"t_{edge}"], r[f"td_{edge}"]) - t_mid
            tables[f"td_{edge}"][i][j] = r[f"td_{edge}"] - t_mid
            tables[f"{edge}_transition"][i][j] = span * vdd / abs(r[f"slope_{edge}"]) / plan.SLEW_DERATE
        tables["trip_uv"][i][j] = r["trip_v"] * 1e6
        runs += int(r["runs"])
    cap = {k: raw[("cap", k)] for k in TAIL["cap"]}
    if cap["q_resolved"] < 0.9 * vdd:
        raise CharError(f"{where}, EQ's capacitance run: Q at {cap['q_resolved']:.3g} V under a "
                        f"-{plan.LATCH_CAP_OFFSET_MV:g} mV offset; it must resolve to 1 (Q follows V1)")
    cap_ramp_s = plan.CAP_SLEW_NS * plan.RAMP_PER_SLEW * 1e-9
    fall_span = CAP_RESOLVE_NS * 1e-9 + cap_ramp_s - plan.WINDOW_END_NS * 1e-9
    rise_span = cap_ramp_s + CAP_HIGH_NS * 1e-9
    caps = {"EQ": {"fall_capacitance_f": abs(cap["q_fall"] - cap["i_fall"] * fall_span) / vdd,
                   "rise_capacitance_f": abs(cap["q_rise"] - cap["i_rise"] * rise_span) / vdd}}
    op = {k: raw[("op", k)] for k in TAIL["op"]}
    if abs(op["vd_eq_v"]) >= bench.SETTINGS["res_max_uv"] * 1e-6:
        raise CharError(f"{where}: EQ does not equalise: V1 - V2 = {op['vd_eq_v']:.3g} V with EQ high")
    ac = {k: raw[("ac", k)] for k in TAIL["ac"]}
    if abs(ac["v1"] - 1) > 1e-5 or ac["v2"] > 1e-5:
        raise CharError(f"{where}: the AC run did not hold the nodes (|v(V1)| = {ac['v1']:g}, |v(V2)| = {ac['v2']:g})")
    s = bench.SETTINGS
    settle = []
    for side, start in (("a", 1), ("b", -1)):
        held = raw[(f"erase_{side}", "held_v")]
        if not held * start > 0.9 * vdd:
            raise CharError(f"{where}: the erase run {side} did not hold its start (V1 - V2 = {held:.3g} V)")
        if (f"erase_{side}", "settle_s") not in raw:
            raise CharError(f"{where}: |V1 - V2| stays over {s['res_max_uv']:g} uV through the {s['eq_long_ns']:g} ns "
                            f"EQ pulse from side {side}: no minimum EQ high time")
        settle.append(raw[(f"erase_{side}", "settle_s")])
    eq_min_ns = max(settle) * 1e9 - (s["t_rise_ns"] + s["tr_ps"] * 1e-3)
    for side, level in (("a", 1), ("b", 0)):
        if abs(raw[(f"leak_{side}", "q_v")] - level * vdd) > 0.1 * vdd:
            raise CharError(f"{where}, leakage run {side}: Q at {raw[(f'leak_{side}', 'q_v')]:.3g} V, not {level}")
    leak = {"EQ": raw[("leak_eq", "w")], "!EQ": max(raw[("leak_a", "w")], raw[("leak_b", "w")])}
    table = {"pin": "Q", "related": "EQ", "slews_ns": list(slews), "loads_pf": list(loads)}
    table |= {k: v for k, v in tables.items() if k.startswith(("cell_", "rise_", "fall_"))}
    return {"arcs": [table], "pins": caps, "leakage_w": leak, "eq_min_ns": eq_min_ns, "trip_uv": tables["trip_uv"],
            "td_s": {"rise": tables["td_rise"], "fall": tables["td_fall"]},
            "dv_uv": plan.LATCH_DV_UV,
            "hand": {"vs_v": op["vs_v"], "gm_s": op["gm_s"], "gds_s": op["gds_s"], "ctot_f": ac["ctot_f"],
                     "cc_f": ac["cc_f"], "eq_high_w": op["eq_high_w"]}}, runs


def run(cell, corner, worker):
    """Characterise the latch at one corner in one session: (results, number of simulations)."""
    text, described = deck(cell, corner, plan.models(corner[1]), worker.folder / f"{cell.name}.dut.spice")
    log = worker.run(f"{cell.name}.{corner[0]}", text)
    raw = parse(log, wanted(), f"{cell.name} at {corner[0]}", described)
    # the settling times are printed only where the residual got under its limit; results() asks
    for side in "ab":
        for line in log.splitlines():
            if line.startswith(f"raw: erase_{side} settle_s = "):
                try:
                    raw[(f"erase_{side}", "settle_s")] = float(line.split("=", 1)[1])
                except ValueError:
                    pass
    res, runs = results(cell, corner, raw)
    return res, runs
