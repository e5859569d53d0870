# ==============================================================================
# logic.py
# Logic cell characterisation at one corner
# ==============================================================================
import itertools

from sim import spice
from sim.spice import block, fill, parse

from . import cells, plan
from .plan import DECKS, CharError

FIGURES = ("d", "lo", "hi", "end", "qp", "ip", "qb", "ib", "ql", "qi", "ii")
NODE = "p_{}"           # the bench's net for a pin: never a bare name such as eq, which ngspice reads as an operator


def node(pin):
    return NODE.format(pin.lower())


def window_ns(cell, slew_ns, load_pf):
    """How long an edge is given to settle (plan: floor, the ramp, the load's RC)."""
    return (plan.SETTLE_FLOOR_NS + 2.5 * slew_ns * plan.RAMP_PER_SLEW
            + plan.SETTLE_PS_PER_FF[cell.base] * load_pf * 1e3 * 1e-3)


def points(cell):
    """[(id, description, arc index, side index, pin, side, slew_ns, load_pf, grid (i, j) or None)]."""
    if cell.base not in plan.LOGIC_LOADS_PF or cell.base not in plan.SETTLE_PS_PER_FF:
        raise CharError(f"{cell.name}: char/plan.py gives no load grid or settling time for {cell.base}")
    slews, loads = plan.LOGIC_SLEWS_NS, plan.LOGIC_LOADS_PF[cell.base]
    found, capped = [], set()
    for a, (out, pin, sense, sides) in enumerate(cells.arcs(cell)):
        for s, side in enumerate(sides):
            state = cells.when(side) or "no side input"
            for i, j in itertools.product(range(len(slews)), range(len(loads))):
                found.append((f"a{a}s{s}i{i}j{j}", f"{pin} to {out} ({state}) at transition {slews[i]:g} ns, "
                              f"load {loads[j]:g} pF", a, s, pin, side, slews[i], loads[j], (i, j)))
            if pin not in capped:
                capped.add(pin)
                found.append((f"a{a}s{s}cap", f"{pin}'s capacitance run ({state}) at transition "
                              f"{plan.CAP_SLEW_NS:g} ns, load {loads[0]:g} pF", a, s, pin, side,
                              plan.CAP_SLEW_NS, loads[0], None))
    return found


def states(cell):
    """[(id, {input: level})] for every input state: the leakage points."""
    ins = cell.inputs
    return [("L" + "".join(map(str, levels)), dict(zip(ins, levels)))
            for levels in itertools.product((0, 1), repeat=len(ins))]


def deck(cell, corner, models):
    """The filled deck of one cell at one corner, and its point descriptions."""
    name, process, vdd, temp = corner
    template = (DECKS / "logic.sp").read_text()
    head, body, tail = block(template)
    tail_head, state_body, tail_end = block(tail, "* state begin", "* state end")
    out = cell.outputs[0]
    if len(cell.outputs) != 1:
        raise CharError(f"{cell.name}: the logic bench takes one output, the cell has {len(cell.outputs)}")
    ins = cell.inputs
    level_params = ".param " + " ".join(f"lo_{p}=0 mv_{p}=0" for p in ins)
    sources = []
    for p in ins:
        lo, hi = f"{{vdd_v*lo_{p}}}", f"{{vdd_v*(lo_{p}+mv_{p}*(1-2*lo_{p}))}}"
        sources.append(f"vin_{p.lower()} {node(p)} 0 pwl(0 {lo} {{t1_ns*1e-9}} {lo} {{(t1_ns+ramp_ns)*1e-9}} {hi} "
                       f"{{t2_ns*1e-9}} {hi} {{(t2_ns+ramp_ns)*1e-9}} {lo})")
    supply = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
    common = {
        "cell": cell.name, "corner": name, "models": models, "netlist": str(cell.netlist), "temp_c": temp,
        "vdd_v": vdd, "t_start_ns": plan.T_START_NS, "ramp_per_slew": plan.RAMP_PER_SLEW,
        "level_params": level_params, "sources": "\n".join(sources),
        "ports": " ".join(supply.get(p, node(p) if p in cell.pins else p) for p in cell.ports),
        "out": node(out), "options": plan.SIM_OPTIONS, "leak_gmin": plan.LEAK_GMIN,
        "v_mid": vdd * plan.THRESHOLDS_PCT["output_threshold_pct"] / 100,
        "v_lo": vdd * plan.THRESHOLDS_PCT["slew_lower_threshold_pct"] / 100,
        "v_hi": vdd * plan.THRESHOLDS_PCT["slew_upper_threshold_pct"] / 100,
    }
    arcs = cells.arcs(cell)
    text = [fill(head, common, "logic.sp")]
    described = {}
    for pid, what, a, s, pin, side, slew_ns, load_pf, _ in points(cell):
        fn = cell.pins[out]["function"]
        up = cells.evaluate(fn, side | {pin: 1}) > cells.evaluate(fn, side | {pin: 0})
        ramp_ns = slew_ns * plan.RAMP_PER_SLEW
        win = window_ns(cell, slew_ns, load_pf)
        t1 = plan.T_START_NS
        t2 = t1 + ramp_ns + win
        tend = t2 + ramp_ns + win
        levels = {p: (0, 1) if p == pin else (side[p], 0) for p in ins}
        values = common | {
            "id": pid, "slew_ps": slew_ns * 1e3, "load_ff": load_pf * 1e3, "window_ns": win,
            "alter_levels": "\n".join(f"alterparam lo_{p} = {lo}\nalterparam mv_{p} = {mv}" for p, (lo, mv) in levels.items()),
            "t1_s": t1 * 1e-9, "t2_s": t2 * 1e-9, "tstop_s": tend * 1e-9,
            "e1_s": (t2 - plan.WINDOW_END_NS) * 1e-9, "e2_s": (tend - plan.WINDOW_END_NS) * 1e-9,
            "tstep_s": tend * 1e-9 / 2000, "tmax_s": min(win, max(ramp_ns, 0.02)) * 1e-9 / 20,
            "dir1": "rise" if up else "fall", "dir2": "fall" if up else "rise", "vin": f"vin_{pin.lower()}",
        }
        text.append(fill(body, values, "logic.sp"))
        described[pid] = what
    text.append(fill(tail_head, common, "logic.sp"))
    for sid, levels in states(cell):
        values = common | {"id": sid, "alter_levels": "\n".join(
            f"alterparam lo_{p} = {v}\nalterparam mv_{p} = 0" for p, v in levels.items())}
        text.append(fill(state_body, values, "logic.sp"))
        described[sid] = f"leakage state {cells.when(levels)}"
    text.append(fill(tail_end, common, "logic.sp"))
    return "".join(text), described, arcs


def wanted(cell):
    return ([(pid, f"{f}{k}") for pid, *_ in points(cell) for f in FIGURES for k in (1, 2)]
            + [(sid, f) for sid, _ in states(cell) for f in ("leak_w", "out_v")])


def edges(raw, pid, cell, corner, slew_ns, load_pf, up, what):
    """{rise or fall: {delay_s, transition_s, energy_j}} of the output, and the input's charges."""
    vdd = corner[2]
    ramp_s = slew_ns * plan.RAMP_PER_SLEW * 1e-9
    t1 = plan.T_START_NS * 1e-9
    win = window_ns(cell, slew_ns, load_pf) * 1e-9
    starts = (t1, t1 + ramp_s + win)
    found, charge = {}, {}
    for k, start in ((1, starts[0]), (2, starts[1])):
        r = {f: raw[(pid, f"{f}{k}")] for f in FIGURES}
        rising = up if k == 1 else not up
        target = vdd if rising else 0.0
        if abs(r["end"] - target) > plan.SETTLED_FRACTION * vdd:
            raise CharError(f"{cell.name} at {corner[0]}, {what}: the output is at {r['end']:.4g} V at the end of "
                            f"edge {k}'s window, not within {plan.SETTLED_FRACTION:.0%} of {target:g} V")
        span = ramp_s + win - plan.WINDOW_END_NS * 1e-9
        supplied = -(r["qp"] - r["ip"] * span) - (r["qb"] - r["ib"] * span)
        energy = vdd * supplied - (vdd * r["ql"] if rising else 0.0)
        found["rise" if rising else "fall"] = {
            "delay_s": r["d"] - (start + ramp_s / 2), "transition_s": abs(r["hi"] - r["lo"]) / plan.SLEW_DERATE,
            "energy_j": energy, "supply_c": supplied, "load_c": r["ql"]}
        charge["rise" if k == 1 else "fall"] = abs(r["qi"] - r["ii"] * span)
    return found, charge


def results(cell, corner, raw):
    """The cell's figures at a corner from the session's raw values (see module docstring)."""
    slews, loads = plan.LOGIC_SLEWS_NS, plan.LOGIC_LOADS_PF[cell.base]
    vdd = corner[2]
    arcs = cells.arcs(cell)
    measured, caps = {}, {}
    for pid, what, a, s, pin, side, slew_ns, load_pf, grid in points(cell):
        out = arcs[a][0]
        fn = cell.pins[out]["function"]
        up = cells.evaluate(fn, side | {pin: 1}) > cells.evaluate(fn, side | {pin: 0})
        found, charge = edges(raw, pid, cell, corner, slew_ns, load_pf, up, what)
        if grid is None:
            caps[pin] = {f"{edge}_capacitance_f": q / vdd for edge, q in charge.items()}
        else:
            measured[(a, s, grid)] = found
    tables = []
    for a, (out, pin, sense, sides) in enumerate(arcs):
        t = {"pin": out, "related": pin, "sense": sense, "slews_ns": list(slews), "loads_pf": list(loads)}
        for edge in ("rise", "fall"):
            delay, trans, energy = ([[0.0] * len(loads) for _ in slews] for _ in range(3))
            for i, j in itertools.product(range(len(slews)), range(len(loads))):
                what = f"{cell.name} at {corner[0]}, {pin} to {out} cell_{edge} at {slews[i]:g} ns, {loads[j]:g} pF"
                s, d = cells.slowest({s: measured[(a, s, (i, j))][edge]["delay_s"] for s in range(len(sides))}, what)
                delay[i][j] = d
                trans[i][j] = measured[(a, s, (i, j))][edge]["transition_s"]
                # Half a cycle's energy each way, of the side state that takes the most: the input's
                # gate coupling hands charge back to VPWR on its rise, so one edge alone can read below zero.
                energy[i][j] = max(sum(measured[(a, k, (i, j))][e]["energy_j"] for e in ("rise", "fall")) / 2
                                   for k in range(len(sides)))
            t[f"cell_{edge}"], t[f"{edge}_transition"], t[f"{edge}_power"] = delay, trans, energy
        tables.append(t)
    leak = {}
    for sid, levels in states(cell):
        value = cells.evaluate(cell.pins[cell.outputs[0]]["function"], levels)
        if abs(raw[(sid, "out_v")] - value * vdd) > 0.1 * vdd:
            raise CharError(f"{cell.name} at {corner[0]}, leakage state {cells.when(levels)}: the output is at "
                            f"{raw[(sid, 'out_v')]:.4g} V, and the function gives {value}")
        leak[cells.when(levels)] = raw[(sid, "leak_w")]
    return {"arcs": tables, "pins": caps, "leakage_w": leak}


def run(cell, corner, worker):
    """Characterise one logic cell at one corner in one session: (results, number of simulations)."""
    text, described, _ = deck(cell, corner, spice.models(corner[1]))
    log = worker.run(f"{cell.name}.{corner[0]}", text)
    raw = parse(log, wanted(cell), f"{cell.name} at {corner[0]}", described)
    return results(cell, corner, raw), len(described)
