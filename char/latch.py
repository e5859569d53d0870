# ==============================================================================
# latch.py
# Entropy latch characterisation at one corner
# ==============================================================================
import itertools

from sim import spice
from sim.latch import OPTIONS, SETTINGS, core_devices, offset_subckt
from sim.spice import block, fill, parse

from . import plan
from .plan import DECKS, CharError

PORTS = {"EQ": "p_eq", "Q": "p_q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
POINT_FIGURES = ("trip_v", "widened", "failed", "undecided",
                 "dec_q0", "dec_end", "dec_t50", "dec_t80", "dec_t20", "dec_charge", "dec_vd", "dec_td",
                 "rst_q0", "rst_end", "rst_t50", "rst_t80", "rst_t20", "rst_charge", "runs")
TAIL = {"cap": ("q_fall", "i_fall", "q_rise", "i_rise", "q_resolved"),
        "op": ("vs_v", "vd_eq_v", "gm_s", "gds_s", "eq_high_w"),
        "ac": ("ctot_f", "cc_f", "v1", "v2"),
        "erase_a": ("held_v", "last_v"), "erase_b": ("held_v", "last_v"),
        "leak_eq": ("w",), "leak_a": ("w", "q_v"), "leak_b": ("w", "q_v")}
TAIL_RUNS = 8

# ------------------------------------------------------------------------------
# Stimulus times
# ------------------------------------------------------------------------------
T0_NS = 0.2                # EQ starts to fall
CAP_RESOLVE_NS = 5.0       # capacitance run: offset dropped this long after EQ reached 0 V
CAP_HIGH_NS = 8.0          # and EQ, risen, is read this long
LEAK_SETTLE_NS = 20.0      # resolved leakage read this long after the offset is dropped
# The reset run forces a 0 with the capacitance offset, drops the offset, and lets the latch hold
# the 0 alone for a while before EQ rises, so that Q's rise starts from the state a real 0 leaves.
RESET_HOLD_NS = 3.0        # offset dropped this long after EQ reached 0 V
RESET_ALONE_NS = 1.0       # the latch holds the 0 alone this long
RESET_RUN_NS = 6.0         # the run lasts this long after EQ reached VPWR again


def instance(sub):
    """The deck's instance line of the transformed cell (ports, then V1 V2 G1 G2)."""
    nets = []
    for port in sub[1]:
        if port.upper() not in PORTS:
            raise CharError(f".subckt {sub[0]}: port {port} is not one of {' '.join(PORTS)}")
        nets.append(PORTS[port.upper()])
    return f"xdut {' '.join(nets)} v1 v2 g1 g2 eqlatch_dut"


def core_sums(sub):
    """ngspice expressions for G_m = g_mn + g_mp and g_o = g_dsn + g_dsp of inverter 1 (gate V2),
    summed over its fingers."""
    gm, gds = [], []
    for i, gate in core_devices(sub):
        if gate != "v2":
            continue
        words = sub[2][i][1]
        model = [w for w in words[1:] if "=" not in w][-1]
        device = f"m.xdut.{words[0].lower()}.m{model.lower()}"
        gm.append(f"@{device}[gm]")
        gds.append(f"@{device}[gds]")
    if len(gm) < 2:
        raise CharError(f".subckt {sub[0]}: inverter 1 has {len(gm)} devices, under an nfet and a pfet")
    return "+".join(gm), "+".join(gds)


def timing(slew_ns, scale=1.0):
    """Stimulus times (ns) of one EQ transition: both runs of a table point. scale stretches the
    windows for a latch slower than rng_eqlatch_1."""
    ramp = slew_ns * plan.RAMP_PER_SLEW
    low = T0_NS + ramp
    drop = low + RESET_HOLD_NS * scale
    rise = drop + RESET_ALONE_NS * scale
    return {"ramp": ramp, "mid": T0_NS + ramp / 2, "decide": low + plan.LATCH_DECIDE_NS * scale,
            "stop": low + plan.LATCH_RUN_NS * scale, "drop": drop, "rise": rise, "rise_mid": rise + ramp / 2,
            "rstop": rise + ramp + RESET_RUN_NS * scale}


def settings(cell):
    """The bench's settings with the cell's EQ pulse for its erase time stretched as its windows."""
    return dict(SETTINGS, eq_long_ns=SETTINGS["eq_long_ns"] * cell.time_scale)


def points():
    """[(id, description, i, j)] of the table, in the order the session steps them."""
    return [(f"i{i}j{j}", f"EQ transition {s:g} ns, Q load {c:g} pF", i, j)
            for (i, s), (j, c) in itertools.product(enumerate(plan.LATCH_SLEWS_NS), enumerate(plan.LATCH_LOADS_PF))]


def common_values(cell, corner, models, folder_dut):
    """(subckt, the deck's values shared by every run); the transformed cell is written to folder_dut."""
    name, process, vdd, temp = corner
    try:
        sub = spice.read_subckt(cell.netlist, cell.name)
        folder_dut.write_text(f"* {cell.name} with its core gates on G1, G2 (sim/latch.py)\n"
                              + offset_subckt(sub))
    except spice.SimError as e:
        raise CharError(f"{cell.name}: {e}") from None
    gm, gds = core_sums(sub)
    s = settings(cell)
    way = sense(cell.q_eq)
    k = cell.time_scale
    cap_ramp = plan.CAP_SLEW_NS * plan.RAMP_PER_SLEW
    cap_drop = T0_NS + cap_ramp + CAP_RESOLVE_NS * k
    cap_rise = cap_drop + 1.0 * k
    eq_rise_end = s["t_rise_ns"] + s["tr_ps"] * 1e-3
    common = {
        "cell": cell.name, "corner": name, "models": models, "dut": str(folder_dut), "temp_c": temp, "vdd_v": vdd,
        "ramp_per_slew": plan.RAMP_PER_SLEW, "instance": instance(sub), "options": OPTIONS,
        "r_on_ohm": s["r_on_ohm"], "r_off_ohm": s["r_off_ohm"],
        "t0_ns": T0_NS, "t0_s": T0_NS * 1e-9, "tmax_s": plan.LATCH_TMAX_PS * 1e-12, "tstep_s": plan.LATCH_TMAX_PS * 1e-12,
        "v_hi": vdd * plan.THRESHOLDS_PCT["slew_upper_threshold_pct"] / 100,
        "v_lo": vdd * plan.THRESHOLDS_PCT["slew_lower_threshold_pct"] / 100,
        "v_mid": vdd * plan.THRESHOLDS_PCT["output_threshold_pct"] / 100,
        "v_decided": vdd / 3,
        "bracket_v": plan.TRIP_BRACKET_UV * 1e-6, "widen_max": plan.TRIP_WIDEN_MAX,
        "resolution_v": plan.TRIP_RESOLUTION_UV * 1e-6, "steps_max": plan.TRIP_STEPS_MAX, "decided_v": s["decided_mv"] * 1e-3,
        "dec_dv_v": way["sign"] * plan.LATCH_DV_UV * 1e-6,
        "reset_offset_v": way["sign"] * plan.LATCH_CAP_OFFSET_MV * 1e-3,
        "dec_edge": way["decide"], "rst_edge": way["reset"],
        "cap_slew_ps": plan.CAP_SLEW_NS * 1e3, "cap_load_ff": plan.LATCH_LOADS_PF[0] * 1e3,
        "cap_offset_v": plan.LATCH_CAP_OFFSET_MV * 1e-3, "cap_drop_ns": cap_drop, "cap_rise_ns": cap_rise,
        "cap_fall_end_s": (cap_drop - plan.WINDOW_END_NS) * 1e-9, "cap_rise_s": cap_rise * 1e-9,
        "cap_rise_end_s": (cap_rise + cap_ramp + CAP_HIGH_NS * k) * 1e-9,
        "cap_stop_s": (cap_rise + cap_ramp + CAP_HIGH_NS * k + plan.WINDOW_END_NS) * 1e-9,
        "gm_sum": gm, "gds_sum": gds, "f_ac_hz": s["f_ac_hz"],
        "eq_slew_ps": s["tr_ps"] / plan.RAMP_PER_SLEW, "eq_rise_ns": s["t_rise_ns"], "eq_rel_ns": s["t_rel_ns"],
        "eq_tmax_s": s["tmax_ps"] * 1e-12, "eq_rise_s": s["t_rise_ns"] * 1e-9,
        "eq_stop_s": (eq_rise_end + s["eq_long_ns"]) * 1e-9,
        "eq_last_s": (eq_rise_end + s["eq_long_ns"]) * 1e-9 - 1e-11, "res_max_v": s["res_max_uv"] * 1e-6,
        "leak_gmin": plan.LEAK_GMIN, "leak_stop_s": (cap_drop + LEAK_SETTLE_NS * k) * 1e-9, "leak_tmax_s": 2e-11,
    }
    return sub, common


def head(cell, corner, models, folder_dut):
    """(subckt, the deck's filled head): netlist, sources and options, before the first point."""
    sub, common = common_values(cell, corner, models, folder_dut)
    return sub, fill(block((DECKS / "latch.sp").read_text())[0], common, "latch.sp")


def deck(cell, corner, models, folder_dut):
    """The filled deck and its point descriptions; folder_dut is where the transformed cell goes."""
    name, process, vdd, temp = corner
    sub, common = common_values(cell, corner, models, folder_dut)
    head_text, body, tail = block((DECKS / "latch.sp").read_text())
    t_mid, erase, t_end = block(tail, "* erase begin", "* erase end")
    t_mid2, leak, t_end2 = block(t_end, "* leak begin", "* leak end")
    text, described = [fill(head_text, common, "latch.sp")], {}
    for pid, what, i, j in points():
        slew, load = plan.LATCH_SLEWS_NS[i], plan.LATCH_LOADS_PF[j]
        t = timing(slew, cell.time_scale)
        values = common | {
            "id": pid, "slew_ps": slew * 1e3, "load_ff": load * 1e3, "center": "x_row" if j == 0 else "x_trip",
            "row_keep": "let x_row = x_trip" if j == 0 else "* the row's first trip is kept",
            "tdecide_s": t["decide"] * 1e-9, "tbisect_s": (t["decide"] + 0.01) * 1e-9,
            "tstop_s": t["stop"] * 1e-9, "tend_s": (t["stop"] - 0.01) * 1e-9,
            "reset_drop_ns": t["drop"], "reset_rise_ns": t["rise"], "rise_s": t["rise"] * 1e-9,
            "rstop_s": t["rstop"] * 1e-9, "rend_s": (t["rstop"] - 0.01) * 1e-9}
        text.append(fill(body, values, "latch.sp"))
        described[pid] = what
    text.append(fill(t_mid, common, "latch.sp"))
    for side, (v1, v2) in (("a", (vdd, 0.0)), ("b", (0.0, vdd))):
        text.append(fill(erase, common | {"side": side, "vh1_v": v1, "vh2_v": v2}, "latch.sp"))
    text.append(fill(t_mid2, common, "latch.sp"))
    # side a: a negative offset leaves Q = 1; side b: a positive one, Q = 0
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


def sense(q_eq):
    """Which way Q moves: a positive offset drives V1 and Q to 0. With EQ high Q stands at q_eq;
    the decision run moves it to the other level, and the reset run brings it back."""
    if q_eq:
        return {"sign": 1, "decide": "fall", "reset": "rise"}
    return {"sign": -1, "decide": "rise", "reset": "fall"}


def edges(r, slew_ns, load_pf, vdd, static_w, where, scale=1.0, q_eq=1):
    """Delay, transition (s) and internal energy (J) of Q's fall and rise at one table point.

    static_w holds the standing power with EQ high ("EQ") and resolved to each level ("0", "1")."""
    t = {k: v * 1e-9 for k, v in timing(slew_ns, scale).items()}
    eq_level, other = (vdd, 0.0) if q_eq else (0.0, vdd)
    held = "0" if q_eq else "1"
    if not abs(r["dec_q0"] - eq_level) < 0.1 * vdd:
        raise CharError(f"{where}: Q at {r['dec_q0']:.3g} V with EQ high; it must stand at {eq_level:g} V")
    if not (abs(r["dec_end"] - other) < 0.1 * vdd and r["dec_vd"] * (1 if q_eq else -1) < 0):
        raise CharError(f"{where}: trip {'+' if q_eq else '-'} {plan.LATCH_DV_UV:g} uV left Q at {r['dec_end']:.3g} V "
                        f"(V1 - V2 = {r['dec_vd']:.3g} V at t_decide); Q must go to {other:g} V")
    if not abs(r["rst_q0"] - other) < 0.1 * vdd:
        raise CharError(f"{where}: Q at {r['rst_q0']:.3g} V before EQ rises; the reset run must start from {other:g} V")
    if not abs(r["rst_end"] - eq_level) < 0.1 * vdd:
        raise CharError(f"{where}: Q at {r['rst_end']:.3g} V after EQ rose; it must return to {eq_level:g} V")
    load_f = load_pf * 1e-12
    t0 = T0_NS * 1e-9
    # C_L vdd^2 goes to the load on Q's rise, not into the cell
    dec_energy = (-vdd * r["dec_charge"] - static_w["EQ"] * (t["mid"] - t0)
                  - static_w[held] * (t["stop"] - t["mid"]) - (0.0 if q_eq else load_f * vdd ** 2))
    rst_energy = (-vdd * r["rst_charge"] - static_w[held] * (t["rise_mid"] - t["rise"])
                  - static_w["EQ"] * (t["rstop"] - t["rise_mid"]) - (load_f * vdd ** 2 if q_eq else 0.0))
    dec = {"cell": r["dec_t50"] - t["mid"], "transition": abs(r["dec_t20"] - r["dec_t80"]) / plan.SLEW_DERATE,
           "power": dec_energy}
    rst = {"cell": r["rst_t50"] - t["rise_mid"], "transition": abs(r["rst_t80"] - r["rst_t20"]) / plan.SLEW_DERATE,
           "power": rst_energy}
    fall, rise = (dec, rst) if q_eq else (rst, dec)
    return {"cell_fall": fall["cell"], "fall_transition": fall["transition"], "fall_power": fall["power"],
            "cell_rise": rise["cell"], "rise_transition": rise["transition"], "rise_power": rise["power"],
            "td": r["dec_td"] - t["mid"]}


def worst_held(one_w, zero_w):
    """Liberty's leakage when !EQ: the larger of the two held states."""
    return max(one_w, zero_w)


def results(cell, corner, raw):
    """The latch's figures at a corner from the session's raw values."""
    name, _, vdd, _ = corner
    where = f"{cell.name} at {name}"
    slews, loads = plan.LATCH_SLEWS_NS, plan.LATCH_LOADS_PF
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "td",
             "trip_uv")
    tables = {k: [[0.0] * len(loads) for _ in slews] for k in kinds}
    for side, level in (("a", 1), ("b", 0)):
        if abs(raw[(f"leak_{side}", "q_v")] - level * vdd) > 0.1 * vdd:
            raise CharError(f"{where}, leakage run {side}: Q at {raw[(f'leak_{side}', 'q_v')]:.3g} V, not {level}")
    static_w = {"EQ": raw[("leak_eq", "w")], "0": raw[("leak_b", "w")], "1": raw[("leak_a", "w")]}
    runs = TAIL_RUNS
    for pid, what, i, j in points():
        r = {f: raw[(pid, f)] for f in POINT_FIGURES}
        if r["failed"]:
            raise CharError(f"{where}, {what}: the trip search failed (bracket widened {r['widened']:g} times, "
                            f"or {plan.TRIP_STEPS_MAX} bisection steps were not enough)")
        if r["undecided"]:
            raise CharError(f"{where}, {what}: {r['undecided']:g} bisection runs left |V1 - V2| under "
                            f"{SETTINGS['decided_mv']:g} mV at t_decide: the latch had not decided")
        for kind, value in edges(r, slews[i], loads[j], vdd, static_w, f"{where}, {what}", cell.time_scale,
                                 cell.q_eq).items():
            tables[kind][i][j] = value
        tables["trip_uv"][i][j] = r["trip_v"] * 1e6
        runs += int(r["runs"])
    cap = {k: raw[("cap", k)] for k in TAIL["cap"]}
    if cap["q_resolved"] < 0.9 * vdd:
        raise CharError(f"{where}, EQ's capacitance run: Q at {cap['q_resolved']:.3g} V under a "
                        f"-{plan.LATCH_CAP_OFFSET_MV:g} mV offset; it must resolve to 1 (Q follows V1)")
    cap_ramp_s = plan.CAP_SLEW_NS * plan.RAMP_PER_SLEW * 1e-9
    fall_span = CAP_RESOLVE_NS * cell.time_scale * 1e-9 + cap_ramp_s - plan.WINDOW_END_NS * 1e-9
    rise_span = cap_ramp_s + CAP_HIGH_NS * cell.time_scale * 1e-9
    caps = {"EQ": {"fall_capacitance_f": abs(cap["q_fall"] - cap["i_fall"] * fall_span) / vdd,
                   "rise_capacitance_f": abs(cap["q_rise"] - cap["i_rise"] * rise_span) / vdd}}
    op = {k: raw[("op", k)] for k in TAIL["op"]}
    if abs(op["vd_eq_v"]) >= SETTINGS["res_max_uv"] * 1e-6:
        raise CharError(f"{where}: EQ does not equalise: V1 - V2 = {op['vd_eq_v']:.3g} V with EQ high")
    ac = {k: raw[("ac", k)] for k in TAIL["ac"]}
    if abs(ac["v1"] - 1) > 1e-5 or ac["v2"] > 1e-5:
        raise CharError(f"{where}: the AC run did not hold the nodes (|v(V1)| = {ac['v1']:g}, |v(V2)| = {ac['v2']:g})")
    s = settings(cell)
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
    leak = {"EQ": raw[("leak_eq", "w")], "!EQ": worst_held(raw[("leak_a", "w")], raw[("leak_b", "w")])}
    table = {"pin": "Q", "related": "EQ", "slews_ns": list(slews), "loads_pf": list(loads)}
    table |= {k: tables[k] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                     "rise_power", "fall_power")}
    return {"arcs": [table], "pins": caps, "leakage_w": leak, "eq_min_ns": eq_min_ns, "trip_uv": tables["trip_uv"],
            "td_s": {"decide": tables["td"]}, "dv_uv": plan.LATCH_DV_UV, "q_eq": cell.q_eq,
            "leakage_states_w": {"EQ": raw[("leak_eq", "w")], "Q1": raw[("leak_a", "w")], "Q0": raw[("leak_b", "w")]},
            "hand": {"vs_v": op["vs_v"], "gm_s": op["gm_s"], "gds_s": op["gds_s"], "ctot_f": ac["ctot_f"],
                     "cc_f": ac["cc_f"], "eq_high_w": op["eq_high_w"]}}, runs


def run(cell, corner, worker):
    """Characterise the latch at one corner in one session: (results, number of simulations)."""
    text, described = deck(cell, corner, spice.models(corner[1]), worker.folder / f"{cell.name}.dut.spice")
    log = worker.run(f"{cell.name}.{corner[0]}", text)
    raw = parse(log, wanted(), f"{cell.name} at {corner[0]}", described)
    # settling times are printed only where the residual got under its limit; results() asks
    for side in "ab":
        for line in log.splitlines():
            if line.startswith(f"raw: erase_{side} settle_s = "):
                try:
                    raw[(f"erase_{side}", "settle_s")] = float(line.split("=", 1)[1])
                except ValueError:
                    pass
    return results(cell, corner, raw)
