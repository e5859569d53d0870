# ==============================================================================
# checks.py
# Second calculations of Liberty figures signoff does not simulate
# ==============================================================================
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from sim import spice
from sim.latch import OPTIONS as LATCH_OPTIONS
from sim.spice import FATAL, SimError, Worker, fill

from . import cells, flop, latch, liberty, plan
from .plan import DECKS, ROOT, CharError

sys.path.insert(0, str(ROOT))
from sarco import libread  # noqa: E402
from sarco.errors import SarcoError  # noqa: E402

# ------------------------------------------------------------------------------
# Bounds and points
# ------------------------------------------------------------------------------
# The hand formula leaves out EQ's edge and Q's two buffer stages, so it is held to 1.5x. The
# second simulation repeats the characterisation's own stimulus and reads it another way, so
# its bounds are tight; pin capacitance is read over a shorter window than the Liberty's.
LATCH_HAND_BOUND = 1.5
SECOND_BOUND = 1.10
CAPACITANCE_BOUND = 1.20
ENERGY_BOUND = 1.10
LEAK_BOUND = 1.10
ENERGY_POINT = (2, 3)        # inv_1: 0.07 ns, 9 fF (C_L vdd^2 about 4x the internal energy)
LATCH_POINT = (1, 2)         # latch: 0.05 ns (the pin capacitance edge), 6 fF
EQ_WINDOW_NS = 2.0           # EQ's charge is read over its ramp and this long after
COMPONENTS = ("id", "igidl", "igisl", "ibd", "ibs", "igs", "igd", "igb")
PATHS = COMPONENTS[1:]       # the tie's: every component but the channel's
BODY = ("igidl", "igisl", "ibd", "ibs", "igb")   # a pfet's currents to its body
FLOP_POINT = 1               # the flop's constraint tables: 0.15 ns on each axis
BRACKET_PS = 2.0             # a constraint must hold this much past its value and fail this much short of it
LEAK_STATE = "RESET_B&CLK&D&Q"


def liberty_cell(path, name):
    try:
        lib = libread.read(path)
    except SarcoError as e:
        raise CharError(str(e)) from None
    found = lib.find("cell", name)
    if len(found) != 1:
        raise CharError(f"{path}: cell {name} appears {len(found)} times")
    return found[0]


def liberty_group(cell, pin, group, kind, path):
    """The one `group` under `pin` that holds a table `kind`; none or two is an error."""
    pins = cell.find("pin", pin)
    holders = [g for g in (pins[0].find(group) if pins else []) if g.find(kind)]
    if len(holders) != 1:
        raise CharError(f"{path}: {cell.args[0]} has {len(holders)} {group} groups with {kind} on {pin}")
    return holders[0]


def liberty_table(cell, pin, group, kind, path):
    """(index_1, index_2, rows) of the table `kind` under pin's `group` (timing, internal_power)."""
    holder = liberty_group(cell, pin, group, kind, path)
    try:
        return libread.table(holder.find(kind)[0], path, f"{cell.args[0]} {pin} {kind}")
    except SarcoError as e:
        raise CharError(str(e)) from None


def row(figure, cell, corner, point, stated, second, unit, bound):
    ratio = stated / second if second else math.inf
    ok = 1 / bound <= ratio <= bound
    return {"figure": figure, "cell": cell, "corner": corner, "point": point, "liberty": stated,
            "second": second, "unit": unit, "ratio": ratio, "bound": bound, "ok": ok}


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def waves(path):
    """{vector: array} from ngspice's wrdata with one time column and names."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError:
        raise CharError(f"no waveform file {path}") from None
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise CharError(f"{path}: {len(names)} names and a table of shape {data.shape}")
    return {n.lower(): data[:, k] for k, n in enumerate(names)}


def vector(w, name, path):
    if name not in w:
        raise CharError(f"{path}: no vector {name}")
    return w[name]


def crossing(t, v, level, edge, after, what):
    """The last time v crosses level in the direction edge ("rise" or "fall") after `after`."""
    sign = 1 if edge == "rise" else -1
    d = sign * (v - level)
    k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) & (t[1:] > after))[0]
    if len(k) == 0:
        raise CharError(f"{what}: never {'rises' if edge == 'rise' else 'falls'} through {level:.4g} V")
    i = k[-1]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def integral(t, y, lo, hi):
    mask = (t >= lo) & (t <= hi)
    tt, yy = t[mask], y[mask]
    return float(np.sum((yy[1:] + yy[:-1]) / 2 * np.diff(tt)))


def before(t, y, at):
    return float(y[max(np.searchsorted(t, at) - 1, 0)])


def energy_by_hand(w, vdd, load_f, t_split, out="v(p_y)"):
    """(a cycle's internal energy (J), supply charge of the output's rise and of its fall (C)).

    Each half's leakage is its last current; which half holds the rise is read from the output."""
    t = w["time"]
    current = -(w["i(vvpwr)"] + w["i(vvpb)"])
    halves = []
    for lo, hi in ((t[0], t_split), (t_split, t[-1])):
        mask = (t >= lo) & (t <= hi)
        tt, ii = t[mask], current[mask]
        q = float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)))
        halves.append(q - ii[-1] * (tt[-1] - tt[0]))
    level = w[out]
    rose_first = level[np.searchsorted(t, t_split) - 1] > level[0]
    rise_q, fall_q = halves if rose_first else halves[::-1]
    return vdd * sum(halves) - load_f * vdd ** 2, rise_q, fall_q


def latch_edges(dec_w, rst_w, vdd, load_f, times, where, q_eq=1):
    """The latch's figures read from the two written runs (s, J, F).

    times (s) gives t0 and stop of the decision run, rise and rstop of the reset run. EQ falls in the
    decision run and rises in the reset run; Q, at q_eq while EQ is high, leaves that level in the
    first and returns in the second. The standing power of each state is read from the run itself:
    just before the edge and at its end."""
    th = plan.THRESHOLDS_PCT
    hi, lo = vdd * th["slew_upper_threshold_pct"] / 100, vdd * th["slew_lower_threshold_pct"] / 100
    mid_in, mid_out = vdd * th["input_threshold_pct"] / 100, vdd * th["output_threshold_pct"] / 100
    q_dec, q_rst = latch.sense(q_eq)["decide"], latch.sense(q_eq)["reset"]
    out = {}
    for run, eq_edge, q_edge, w, start, stop in (("decision", "fall", q_dec, dec_w, times["t0"], times["stop"]),
                                                 ("reset", "rise", q_rst, rst_w, times["rise"], times["rstop"])):
        what = f"{where}, {run} run"
        t = vector(w, "time", what)
        eq, q = vector(w, "v(p_eq)", what), vector(w, "v(p_q)", what)
        supply, eq_current = -vector(w, "i(vsup)", what), vector(w, "i(veq)", what)
        if not (t[0] <= start < stop <= t[-1] * (1 + 1e-9)):
            raise CharError(f"{what}: the waveform runs {t[0]:g} to {t[-1]:g} s, not over {start:g} to {stop:g} s")
        eq_mid = crossing(t, eq, mid_in, eq_edge, start, f"{what}: EQ")
        q_mid = crossing(t, q, mid_out, q_edge, start, f"{what}: Q")
        q_hi, q_lo = crossing(t, q, hi, q_edge, start, f"{what}: Q"), crossing(t, q, lo, q_edge, start, f"{what}: Q")
        out[f"cell_{q_edge}"] = q_mid - eq_mid
        out[f"{q_edge}_transition"] = abs(q_lo - q_hi) / plan.SLEW_DERATE
        standing_before, standing_after = vdd * before(t, supply, start), vdd * supply[-1]
        energy = (vdd * integral(t, supply, start, stop) - standing_before * (eq_mid - start)
                  - standing_after * (stop - eq_mid))
        out[f"{q_edge}_power"] = energy - (load_f * vdd ** 2 if q_edge == "rise" else 0.0)
        window = 2 * (eq_mid - start) + EQ_WINDOW_NS * 1e-9
        charge = integral(t, eq_current, start, start + window) - eq_current[-1] * window
        out[f"{eq_edge}_capacitance"] = abs(charge) / vdd
    return out


def device_sum(log, devices, parts=COMPONENTS):
    """The summed magnitudes of the printed current components (parts) of each device named (A); a
    device given as (name, its parts) sums those parts instead."""
    found = {}
    for m in re.finditer(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", log, re.M):
        found[(m.group(1).lower(), m.group(2).lower())] = float(m.group(3))
    total = 0.0
    for device in devices:
        device, own = (device, parts) if isinstance(device, str) else device
        for part in own:
            if (device, part) not in found:
                raise CharError(f"the operating point printed no {part} of {device}")
            total += abs(found[(device, part)])
    return total


def fets(sub, kind="pfet"):
    """(ngspice device path, netlist words) of each fet of a subcircuit whose model names kind."""
    out = []
    for _, words in sub[2]:
        model = [w for w in words[1:] if "=" not in w][-1:]
        if words[0][0].lower() == "x" and model and kind in model[0].lower():
            out.append((f"m.xdut.{words[0].lower()}.m{model[0].lower()}", words))
    return out


def pull_ups(sub, name, kind="pfet"):
    """The pfets (or every fet, kind "fet") of a subcircuit as ngspice device paths, and the print
    lines of their currents."""
    pfets = [path for path, _ in fets(sub, kind)]
    if not pfets:
        raise CharError(f"{name}: no {kind} in the netlist for the leakage sum")
    return pfets, "\n".join(f"print @{d}[{p}]" for d in pfets for p in COMPONENTS)


def supply_pfets(sub, name):
    """The pfets as (ngspice device path, components) whose currents the supply gives: every component
    of a pfet with its source or drain on VPWR, and of any other pfet, such as an equaliser between
    the latch's nodes, only those that flow to its body (VPB); with the print lines of their currents."""
    devices = [(path, COMPONENTS if "vpwr" in (words[1].lower(), words[3].lower()) else BODY)
               for path, words in fets(sub)]
    if not any(parts == COMPONENTS for _, parts in devices):
        raise CharError(f"{name}: no pfet on VPWR in the netlist for the leakage sum")
    return devices, "\n".join(f"print @{d}[{p}]" for d, _ in devices for p in COMPONENTS)


def printed(log, name, where):
    m = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if not m:
        raise CharError(f"{where}: the operating point printed no {name}")
    try:
        return float(m.group(1))
    except ValueError:
        raise CharError(f"{where}: {name} = {m.group(1)!r} is not a number") from None


# ------------------------------------------------------------------------------
# Entropy latch
# ------------------------------------------------------------------------------
def latch_hand(figures, vdd, dv_v):
    """(tau, regeneration time to vdd/3) in s from the operating point's G_m, g_o, C and Cc."""
    c = figures["ctot_f"] - figures["cc_f"]
    gm, go = figures["gm_s"], figures["gds_s"]
    if gm <= go or c <= 0:
        raise CharError(f"the latch's operating point gives no regeneration (G_m {gm:g} S, g_o {go:g} S, C {c:g} F)")
    tau = (c + 2 * figures["cc_f"]) / (gm - go)
    dvi = dv_v * gm / (gm - go)
    return tau, tau * math.log((vdd / 3) / dvi + 1)


LATCHES = ("rng_eqlatch_1", "rng_eqlatch_s")


def latch_stored(tname, corner, root, base="rng_eqlatch_1"):
    lib = plan.LIBS[tname]
    name = f"{lib}__{base}"
    stored = root / "build" / tname / "char" / f"{name}.{corner[0]}.json"
    path = root / "build" / tname / "lib" / f"{lib}__{corner[0]}.lib"
    try:
        res = json.loads(stored.read_text())
    except (OSError, json.JSONDecodeError):
        raise CharError(f"no characterisation result {stored}") from None
    return name, res, path, liberty_cell(path, name)


def latch_liberty(cell, path, point, q_eq=1):
    """The Liberty's latch figures at one table point (s, J, F, W), each edge from its own group."""
    i, j = point
    stated = {}
    q_dec, q_rst = latch.sense(q_eq)["decide"], latch.sense(q_eq)["reset"]
    for edge, timing_type in ((q_dec, "falling_edge"), (q_rst, "rising_edge")):
        group = liberty_group(cell, "Q", "timing", f"cell_{edge}", path)
        if group.attrs.get("timing_type") != timing_type:
            raise CharError(f"{path}: {cell.args[0]} cell_{edge} stands under timing_type "
                            f"{group.attrs.get('timing_type')!r}, not {timing_type}")
        for kind in (f"cell_{edge}", f"{edge}_transition"):
            found = group.find(kind)
            if len(found) != 1:
                raise CharError(f"{path}: {cell.args[0]} has {len(found)} {kind} tables in its {timing_type} group")
            try:
                stated[kind] = libread.table(found[0], path, f"{cell.args[0]} Q {kind}")[2][i][j] * 1e-9
            except SarcoError as e:
                raise CharError(str(e)) from None
        stated[f"{edge}_power"] = liberty_table(cell, "Q", "internal_power", f"{edge}_power", path)[2][i][j] * 1e-12
    i1, i2, _ = liberty_table(cell, "Q", "timing", "cell_fall", path)
    pins = cell.find("pin", "EQ")
    leak = {g.attrs.get("when"): g.attrs.get("value") for g in cell.find("leakage_power")}
    try:
        for edge in ("rise", "fall"):
            stated[f"{edge}_capacitance"] = float(pins[0].attrs[f"{edge}_capacitance"]) * 1e-12
        stated["leak_EQ"], stated["leak_!EQ"] = float(leak["EQ"]) * 1e-9, float(leak["!EQ"]) * 1e-9
    except (IndexError, KeyError, TypeError, ValueError):
        raise CharError(f"{path}: {cell.args[0]} lacks EQ's rise and fall capacitance or leakage "
                        "when EQ and when !EQ") from None
    return stated, i1[i], i2[j]


def latch_rows(name, corner, point, stated, second, leak_second, q_eq=1):
    """Rows comparing the Liberty's latch figures with the second simulation's."""
    units = {"cell": (1e-12, "ps", SECOND_BOUND), "transition": (1e-12, "ps", SECOND_BOUND),
             "power": (1e-15, "fJ", ENERGY_BOUND), "capacitance": (1e-15, "fF", CAPACITANCE_BOUND)}
    eq_of = {"fall": "fall", "rise": "rise"} if q_eq else {"fall": "rise", "rise": "fall"}
    moving = {"fall": "falling", "rise": "rising"}
    names = {}
    for q in ("fall", "rise"):
        eq = eq_of[q]
        names |= {f"cell_{q}": f"EQ {eq} to Q {q} delay", f"{q}_transition": f"Q {q} transition",
                  f"{q}_power": f"internal energy, EQ {moving[eq]}, Q {moving[q]}"}
    names |= {"fall_capacitance": "EQ fall_capacitance", "rise_capacitance": "EQ rise_capacitance"}
    rows = []
    for key, label in names.items():
        scale, unit, bound = next(v for k, v in units.items() if k in key)
        rows.append(row(f"{label}, against a second simulation read from its waveform", name, corner, point,
                        stated[key] / scale, second[key] / scale, unit, bound))
    for state, label in (("EQ", "EQ high"), ("!EQ", "EQ low, the larger of Q = 1 and Q = 0")):
        rows.append(row(f"leakage when {state} ({label}), against the supply's pfet currents summed", name, corner,
                        "operating point", stated[f"leak_{state}"] * 1e9, leak_second[state] * 1e9, "nW", LEAK_BOUND))
    return rows


def latch_check(tname, corner, root, base="rng_eqlatch_1"):
    """The hand check of the decision delay: the decision's table at the first entry against
    tau ln(dV_f/dV_i + 1)."""
    name, res, path, cell = latch_stored(tname, corner, root, base)
    tau, t_hand = latch_hand(res["hand"], corner[2], res["dv_uv"] * 1e-6)
    if res.get("q_eq") not in (0, 1):
        raise CharError(f"{name} at {corner[0]}: the characterisation result states no q_eq")
    q_dec = latch.sense(res["q_eq"])["decide"]
    i1, i2, values = liberty_table(cell, "Q", "timing", f"cell_{q_dec}", path)
    return [row(f"EQ fall to Q {q_dec} delay against tau ln(dV_f/dV_i + 1), tau {tau * 1e12:.4g} ps", name, corner[0],
                f"{i1[0]:g} ns, {i2[0]:g} pF, {res['dv_uv']:g} uV", values[0][0] * 1e3, t_hand * 1e12, "ps",
                LATCH_HAND_BOUND)]


def latch_second(tname, corner, root, worker, base="rng_eqlatch_1"):
    """The second simulation of the latch at LATCH_POINT, and the leakage of each state."""
    name, res, path, cell = latch_stored(tname, corner, root, base)
    lcell = cells.load(name, tname, root)
    stated, slew_ns, load_pf = latch_liberty(cell, path, LATCH_POINT, lcell.q_eq)
    i, j = LATCH_POINT
    if (slew_ns, load_pf) != (plan.LATCH_SLEWS_NS[i], plan.LATCH_LOADS_PF[j]):
        raise CharError(f"{path}: {name}'s table point {LATCH_POINT} is {slew_ns:g} ns, {load_pf:g} pF, not the plan's")
    corner_name, process, vdd, temp = corner
    models = spice.models(process)
    dut = worker.folder / f"{name}.dut.spice"
    t = {k: v * 1e-9 for k, v in latch.timing(slew_ns, lcell.time_scale).items()}
    trip_v = res["trip_uv"][i][j] * 1e-6
    sign = latch.sense(lcell.q_eq)["sign"]
    values = {"slew_ps": slew_ns * 1e3, "load_ff": load_pf * 1e3, "vos_v": trip_v + sign * res["dv_uv"] * 1e-6,
              "tstep_s": plan.LATCH_TMAX_PS * 1e-12, "tmax_s": plan.LATCH_TMAX_PS * 1e-12, "tstop_s": t["stop"],
              "reset_offset_v": sign * plan.LATCH_CAP_OFFSET_MV * 1e-3, "reset_drop_ns": t["drop"] * 1e9,
              "reset_rise_ns": t["rise"] * 1e9, "rstop_s": t["rstop"],
              "dec_waves": f"{name}.{corner_name}.decision.txt", "rst_waves": f"{name}.{corner_name}.reset.txt"}
    sub, deck_head = latch.head(lcell, corner, models, dut)
    worker.run(f"{name}.{corner_name}.second", deck_head + fill((DECKS / "latch_check.sp").read_text(), values,
                                                                 "latch_check.sp"))
    second = latch_edges(waves(worker.folder / values["dec_waves"]), waves(worker.folder / values["rst_waves"]),
                         vdd, load_pf * 1e-12, {"t0": latch.T0_NS * 1e-9, "stop": t["stop"], "rise": t["rise"],
                                                "rstop": t["rstop"]}, f"{name} at {corner_name}", lcell.q_eq)
    leak = latch_leakage(lcell, sub, corner, models, dut, worker)
    point = f"{slew_ns:g} ns, {load_pf:g} pF, trip {trip_v * 1e6:.0f} uV {'+' if sign > 0 else '-'} {res['dv_uv']:g} uV"
    return latch_rows(name, corner_name, point, stated, second, leak, lcell.q_eq)


def latch_leakage(lcell, sub, corner, models, dut, worker):
    """The supply's pfet currents summed, times vdd (W), with EQ high, and the larger of the two held states."""
    corner_name, process, vdd, temp = corner
    pfets, prints = supply_pfets(sub, lcell.name)
    watts = {}
    for state, eq_v, nodeset in (("EQ", vdd, "* no nodeset: EQ high has one operating point"),
                                 ("Q1", 0.0, f".nodeset v(v1)={vdd} v(v2)=0"),
                                 ("Q0", 0.0, f".nodeset v(v1)=0 v(v2)={vdd}")):
        values = {"cell": lcell.name, "corner": corner_name, "state": state, "models": models, "dut": str(dut),
                  "temp_c": temp, "vdd_v": vdd, "eq_v": eq_v, "instance": latch.instance(sub), "nodeset": nodeset,
                  "options": LATCH_OPTIONS, "leak_gmin": plan.LEAK_GMIN, "device_prints": prints}
        where = f"{lcell.name} at {corner_name}, state {state}"
        log = worker.run(f"{lcell.name}.{corner_name}.leak_{state}", fill((DECKS / "latch_leak.sp").read_text(),
                                                                           values, "latch_leak.sp"))
        v1, v2 = printed(log, "v(v1)", where), printed(log, "v(v2)", where)
        if state != "EQ" and (v1 - v2) * (1 if state == "Q1" else -1) < 0.9 * vdd:
            raise CharError(f"{where}: the operating point left V1 - V2 at {v1 - v2:.3g} V, not the held state")
        watts[state] = vdd * device_sum(log, pfets)
    return {"EQ": watts["EQ"], "!EQ": latch.worst_held(watts["Q1"], watts["Q0"])}


# ------------------------------------------------------------------------------
# Logic cells
# ------------------------------------------------------------------------------
def logic_checks(tname, corner, root, worker):
    """The energy and leakage rows of inv_1 at a corner: one ngspice session."""
    lib = plan.LIBS[tname]
    cell = cells.load(f"{lib}__inv_1", tname, root)
    path = root / "build" / tname / "lib" / f"{lib}__{corner[0]}.lib"
    lcell = liberty_cell(path, cell.name)
    i1, i2, rise = liberty_table(lcell, "Y", "internal_power", "rise_power", path)
    _, _, fall = liberty_table(lcell, "Y", "internal_power", "fall_power", path)
    i, j = ENERGY_POINT
    slew_ns, load_pf = i1[i], i2[j]
    stated_j = (rise[i][j] + fall[i][j]) * 1e-12
    leak = {g.attrs.get("when"): float(g.attrs["value"]) * 1e-9 for g in lcell.find("leakage_power")}
    if "A" not in leak:
        raise CharError(f"{path}: {cell.name} has no leakage_power when A")
    name, process, vdd, temp = corner
    ramp = slew_ns * plan.RAMP_PER_SLEW * 1e-9
    width = 6e-9
    pfets, prints = pull_ups(spice.read_subckt(cell.netlist, cell.name), cell.name)
    supply = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb", "A": "p_a", "Y": "p_y"}
    values = {"cell": cell.name, "corner": name, "models": spice.models(process), "netlist": str(cell.netlist),
              "temp_c": temp, "vdd_v": vdd, "ramp_s": ramp, "load_f": load_pf * 1e-12, "width_s": width,
              "in": "p_a", "out": "p_y", "ports": " ".join(supply[p] for p in cell.ports),
              "delay_s": 0.1e-9, "options": plan.SIM_OPTIONS, "tstep_s": 1e-12, "tstop_s": 0.1e-9 + 2 * (ramp + width),
              "tmax_s": max(ramp / 20, 1e-12), "waves": f"{cell.name}.{name}.check.txt", "level_v": vdd,
              "leak_gmin": plan.LEAK_GMIN, "device_prints": prints}
    log = worker.run(f"{cell.name}.{name}.check", fill((DECKS / "check.sp").read_text(), values, "check.sp"))
    w = waves(worker.folder / values["waves"])
    energy, rise_q, fall_q = energy_by_hand(w, vdd, load_pf * 1e-12, 0.1e-9 + ramp + width)
    point = f"{slew_ns:g} ns, {load_pf:g} pF"
    rows = [row("internal energy, rise_power + fall_power (supply charge: output rise "
                f"{rise_q / (load_pf * 1e-12 * vdd):.3g} C_L vdd, fall {fall_q / (load_pf * 1e-12 * vdd):.3g} C_L vdd)",
                cell.name, name, point, stated_j * 1e15, energy * 1e15, "fJ", ENERGY_BOUND)]
    current = device_sum(log, pfets)
    rows.append(row("leakage when A, against the off pull-up's currents summed", cell.name, name,
                    "A = 1 (" + ", ".join(COMPONENTS) + ")", leak["A"] * 1e12, vdd * current * 1e12, "pW", LEAK_BOUND))
    return rows


# ------------------------------------------------------------------------------
# The tie cell
# ------------------------------------------------------------------------------
def tie_row(name, corner, point, stated_w, second_w):
    """A tie's leakage row: a figure within LEAK_BOUND of the second, or a 0 with the second under
    the Liberty writer's floor."""
    floor = liberty.TIE_LEAK_FLOOR_W
    figure = ("leakage, against vdd times the gate, junction and GIDL currents of both devices summed, from "
              "the other state's nodeset")
    if stated_w > 0:
        return row(figure, name, corner, point, stated_w * 1e15, second_w * 1e15, "fW", LEAK_BOUND)
    return {"figure": figure, "cell": name, "corner": corner, "point": point, "liberty": stated_w * 1e15,
            "second": second_w * 1e15, "unit": "fW", "ratio": math.nan, "bound": floor * 1e15,
            "ok": stated_w == 0 and second_w < floor, "kind": "floor"}


def tie_checks(tname, corner, root, worker):
    """The tie's leakage at the operating point reached from a nodeset of the wrong state (HI low,
    LO high), which must come back to HI high and LO low, one ngspice run."""
    lib = plan.LIBS[tname]
    cell = cells.load(f"{lib}__conb_1", tname, root)
    path = root / "build" / tname / "lib" / f"{lib}__{corner[0]}.lib"
    lcell = liberty_cell(path, cell.name)
    try:
        stated = float(lcell.attrs["cell_leakage_power"]) * 1e-9
    except (KeyError, TypeError, ValueError):
        raise CharError(f"{path}: {cell.name} has no cell_leakage_power") from None
    name, process, vdd, temp = corner
    devices, prints = pull_ups(spice.read_subckt(cell.netlist, cell.name), cell.name, "fet")
    supply = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
    wrong = {pin: (1 - cells.evaluate(cell.pins[pin]["function"], {})) * vdd for pin in cell.outputs}
    values = {"cell": cell.name, "corner": name, "models": spice.models(process), "netlist": str(cell.netlist),
              "temp_c": temp, "vdd_v": vdd, "ports": " ".join(supply.get(p, f"p_{p.lower()}") for p in cell.ports),
              "nodeset": ".nodeset " + " ".join(f"v(p_{p.lower()})={v:g}" for p, v in wrong.items()),
              "options": plan.SIM_OPTIONS, "leak_gmin": plan.LEAK_GMIN,
              "level_prints": "\n".join(f"print v(p_{p.lower()})" for p in cell.outputs), "device_prints": prints}
    where = f"{cell.name} at {name}, operating point from the other state"
    log = clean_run(worker, f"{cell.name}.{name}.tie_check", "tie_check.sp", values, where)
    for pin, level in wrong.items():
        found = printed(log, f"v(p_{pin.lower()})", where)
        if abs(found - (vdd - level)) > 0.1 * vdd:
            raise CharError(f"{where}: {pin} stays at {found:.4g} V")
    # Channel currents are left out. Each drain's only other path is the other device's gate, so
    # what a channel carries beyond those currents is the solver's residue (abstol, 1 pA).
    second = vdd * device_sum(log, devices, PATHS)
    return [tie_row(cell.name, name, "DC, " + ", ".join(f"{p} from {v:g} V" for p, v in wrong.items()),
                    stated, second)]


# ------------------------------------------------------------------------------
# The capture flop
# ------------------------------------------------------------------------------
FLOP_CASES = (
    # (kind, pin, timing_type, table, what it is)
    ("setup_rise", "D", "setup_rising", "rise_constraint", "setup, D rising"),
    ("hold_fall", "D", "hold_rising", "fall_constraint", "hold, D falling"),
    ("recovery", "RESET_B", "recovery_rising", "rise_constraint", "recovery"),
    ("removal", "RESET_B", "removal_rising", "rise_constraint", "removal"),
    ("clk_high", "CLK", "min_pulse_width", "rise_constraint", "CLK high pulse"),
    ("reset_low", "RESET_B", "min_pulse_width", "fall_constraint", "RESET_B low pulse"),
)


def flop_entry(lcell, pin, timing_type, kind, index, path):
    """A constraint table's entry at (index, index), or index alone for a one-axis table (ns)."""
    pins = lcell.find("pin", pin)
    groups = [g for g in (pins[0].find("timing") if pins else []) if g.attrs.get("timing_type") == timing_type
              and g.find(kind)]
    if len(groups) != 1:
        raise CharError(f"{path}: {lcell.args[0]} has {len(groups)} {timing_type} groups with {kind} on {pin}")
    table = groups[0].find(kind)[0]
    try:
        _, _, rows = libread.table(table, path, f"{lcell.args[0]} {pin} {timing_type} {kind}")
    except SarcoError as e:
        raise CharError(str(e)) from None
    return rows[index][index if "index_2" in table.attrs else 0]


def flop_trials(cell, kind, stated_ns, slew_ns, stop_ref_ns):
    """{label: (Run, t_edge, wanted)}: the reference, and BRACKET_PS past the stated value and
    short of it. A value found by bisection lies within a step of a boundary that tiny differences
    of the circuit move (removal's is a race in the master), so neither trial stands on it."""
    short = stated_ns - BRACKET_PS * 1e-3
    long = stated_ns + BRACKET_PS * 1e-3
    if kind in flop.PULSES:
        out = {}
        for clk_high in ((False, True) if kind == "reset_low" else (False,)):
            side = "_clk" if clk_high else ""
            out[f"far{side}"] = flop.pulse_run(cell, kind, 0.0, slew_ns, clk_high)
            out[f"at{side}"] = flop.pulse_run(cell, kind, long, slew_ns, clk_high, stop_ref_ns)
            out[f"short{side}"] = flop.pulse_run(cell, kind, max(short, flop.ramp_ns(slew_ns) + 1e-3), slew_ns,
                                                 clk_high, stop_ref_ns)
        return out
    out = {"at": flop.constraint_run(cell, kind, long, slew_ns, slew_ns, stop_ref_ns),
           "short": flop.constraint_run(cell, kind, short, slew_ns, slew_ns, stop_ref_ns)}
    if kind != "removal":
        out["far"] = flop.constraint_run(cell, kind, 0.0, slew_ns, slew_ns)
    return out


def flop_outcome(w, run, t_edge, wanted, vdd, where):
    """(works by the push-out or the glitch, delay in s or None, Q's peak over the swing) from a waveform."""
    t, q = w["time"], vector(w, "v(p_q)", where)
    end = (run.stop_ns - plan.WINDOW_END_NS) * 1e-9
    if t[-1] < end:
        raise CharError(f"{where}: the run stopped at {t[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns")
    after = t >= t_edge * 1e-9 - 1e-11
    peak = float(q[after & (t <= end)].max()) / vdd
    if wanted == "low":
        return peak < plan.GLITCH_PCT / 100, None, peak
    q_end = float(np.interp(end, t, q))
    if abs(q_end - (vdd if wanted == "rise" else 0.0)) > 0.1 * vdd:
        return False, None, peak
    at = crossing(t, q, vdd * plan.THRESHOLDS_PCT["output_threshold_pct"] / 100, wanted, t_edge * 1e-9, where)
    return True, at - t_edge * 1e-9, peak


def clean_run(worker, stem, deck, values, where):
    """Run one filled deck; its log. Any line that ngspice marks as an error or a voided run fails,
    since a batch run goes on past them."""
    log = worker.run(stem, fill((DECKS / deck).read_text(), values, deck))
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if bad:
        raise CharError(f"{where}: ngspice: {bad[0].strip()}")
    return log


def flop_leakage(cell, corner, worker):
    """Static power (W) of LEAK_STATE at its operating point, reached from a nodeset of M and S."""
    name, process, vdd, temp = corner
    levels = dict(part.startswith("!") and (part[1:], 0) or (part, 1) for part in LEAK_STATE.split("&"))
    held = flop.storage({p: levels[p] for p in ("CLK", "D", "RESET_B")}, levels["Q"])
    nets = {n.lower(): n for n in spice.all_nets(spice.read_subckt(cell.netlist, cell.name))}
    if not all(n in nets for n in flop.STORAGE):
        raise CharError(f"{cell.name}: the netlist has no net {' or '.join(flop.STORAGE)}")
    values = {"cell": cell.name, "corner": name, "state": LEAK_STATE, "models": spice.models(process),
              "netlist": str(cell.netlist), "temp_c": temp, "vdd_v": vdd,
              "ports": flop.nodes(cell, cell.ports), "options": plan.FLOP_OPTIONS,
              "leak_gmin": plan.LEAK_GMIN, "m": nets["m"], "s": nets["s"],
              "m_v": held["m"] * vdd, "s_v": held["s"] * vdd,
              **{f"{p.lower()}_v": levels[p] * vdd for p in ("CLK", "D", "RESET_B")},
              **{f"{p.lower()}_share": levels[p] for p in ("CLK", "D", "RESET_B")}}
    where = f"{cell.name} at {name}, leakage state {LEAK_STATE}"
    log = clean_run(worker, f"{cell.name}.{name}.flop_leak", "flop_leak.sp", values, where)
    q = printed(log, "x_q", where)
    if abs(q - levels["Q"] * vdd) > 0.1 * vdd:
        raise CharError(f"{where}: the operating point left Q at {q:.4g} V, not the state's")
    return printed(log, "x_pw", where)


def flop_checks(tname, corner, root, worker):
    """Each constraint kind at one point (holds BRACKET_PS past its value, fails as far short), one
    ngspice run, and one state's leakage at its operating point from a nodeset, another."""
    lib = plan.LIBS[tname]
    cell = cells.load(f"{lib}__rng_dfrtp_1", tname, root)
    path = root / "build" / tname / "lib" / f"{lib}__{corner[0]}.lib"
    lcell = liberty_cell(path, cell.name)
    name, process, vdd, temp = corner
    slew = plan.FLOP_CONSTRAINT_SLEWS_NS[FLOP_POINT]
    _, _, rise = liberty_table(lcell, "Q", "timing", "cell_rise", path)
    # generous stops: twice the slowest CLK-to-Q or RESET_B-to-Q at the lightest load
    clear_groups = [g for g in lcell.find("pin", "Q")[0].find("timing") if g.attrs.get("timing_type") == "clear"]
    if len(clear_groups) != 1 or not clear_groups[0].find("cell_fall"):
        raise CharError(f"{path}: {cell.name} has no single clear arc with cell_fall on Q")
    _, _, clear = libread.table(clear_groups[0].find("cell_fall")[0], path, f"{cell.name} Q clear cell_fall")
    stop_ref = 2 * max(rise[-1][0], clear[-1][0])
    runs, stated = {}, {}
    for kind, pin, timing_type, table, _ in FLOP_CASES:
        stated[kind] = flop_entry(lcell, pin, timing_type, table, FLOP_POINT, path)
        for label, trial in flop_trials(cell, kind, stated[kind], slew, stop_ref).items():
            runs[f"{kind}_{label}"] = trial
    lines = []
    for key, (run, _, _) in runs.items():
        for pin, wave in (("clk", run.clk), ("d", run.d), ("reset_b", run.reset_b)):
            lines.append(f"alter @v{pin}[pwl] = [ {wave.pwl(vdd, pin.upper())} ]")
        lines += [f"tran 1e-11 {run.stop_ns * 1e-9:.9g} 0 {plan.FLOP_TMAX_PS * 1e-12:.6g}",
                  f"wrdata {cell.name}.{name}.{key}.txt v(p_q)", "destroy all"]
    values = {"cell": cell.name, "corner": name, "models": spice.models(process), "netlist": str(cell.netlist),
              "temp_c": temp, "vdd_v": vdd, "ports": flop.nodes(cell, cell.ports),
              "load_f": plan.LOGIC_LOADS_PF[cell.base][0] * 1e-12, "options": plan.FLOP_OPTIONS,
              "runs": "\n".join(lines)}
    clean_run(worker, f"{cell.name}.{name}.flop_check", "flop_check.sp", values,
              f"{cell.name} at {name}, second simulation")
    where = f"{cell.name} at {name}"
    seen = {key: flop_outcome(waves(worker.folder / f"{cell.name}.{name}.{key}.txt"), run, t_edge, wanted, vdd,
                              f"{where}, {key}")
            for key, (run, t_edge, wanted) in runs.items()}
    rows = []
    point = f"{slew:g} ns on each axis, Q {plan.LOGIC_LOADS_PF[cell.base][0] * 1e3:g} fF"
    for kind, _, timing_type, table, what in FLOP_CASES:
        sides = [""] + (["_clk"] if kind == "reset_low" else [])
        verdicts = []
        for side in sides:
            far = seen.get(f"{kind}_far{side}")
            at, short = seen[f"{kind}_at{side}"], seen[f"{kind}_short{side}"]
            limit = None if far is None else far[1] * (1 + plan.PUSHOUT_PCT / 100)
            holds = at[0] and (limit is None or at[1] <= limit)
            fails = not short[0] or (limit is not None and short[1] > limit)
            verdicts.append((holds, fails, at, short, far))
        ok_at = all(v[0] for v in verdicts)
        ok_short = any(v[1] for v in verdicts)
        detail = "; ".join(
            (f"push-out {100 * (v[2][1] / v[4][1] - 1):.1f} % past it" if v[2][1] is not None and v[4] else
             f"Q peaks at {100 * v[2][2]:.1f} % past it") +
            (f", {100 * (v[3][1] / v[4][1] - 1):.1f} % short of it" if v[3][1] is not None and v[4] else
             f", Q {'ends wrong' if v[4] else f'peaks at {100 * v[3][2]:.1f} %'} short of it")
            for v in verdicts)
        rows.append({"figure": f"{what} ({timing_type} {table}): holds {BRACKET_PS:g} ps past its value, fails "
                               f"{BRACKET_PS:g} ps short ({detail})",
                     "cell": cell.name, "corner": name, "point": point, "liberty": stated[kind] * 1e3,
                     "second": (stated[kind] * 1e3 - BRACKET_PS) if ok_at and ok_short else math.nan, "unit": "ps",
                     "ratio": math.nan, "bound": BRACKET_PS, "ok": ok_at and ok_short, "kind": "bracket"})
    held_w = flop_leakage(cell, corner, worker)
    leak = {g.attrs.get("when"): float(g.attrs["value"]) * 1e-9 for g in lcell.find("leakage_power")}
    if LEAK_STATE not in leak:
        raise CharError(f"{path}: {cell.name} has no leakage_power when {LEAK_STATE}")
    rows.append(row(f"leakage when {LEAK_STATE}, against the operating point reached from a nodeset, "
                    "no forcing", cell.name, name, "DC", leak[LEAK_STATE] * 1e12, held_w * 1e12, "pW", LEAK_BOUND))
    return rows


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def markdown(tname, rows):
    out = ["<!-- Generated by python -m char.checks (char/checks.py); do not edit. -->",
           f"# Second calculations, library {plan.LIBS[tname]}", "",
           "| figure | cell | corner | point | Liberty | second | unit | ratio | bound | verdict |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        if r.get("kind") == "floor":
            out.append(f"| {r['figure']} | {r['cell']} | {r['corner']} | {r['point']} | {r['liberty']:.4g} | "
                       f"{r['second']:.4g} | {r['unit']} | | 0 with the second under {r['bound']:g} {r['unit']} | "
                       f"{'pass' if r['ok'] else 'FAIL'} |")
            continue
        if r.get("kind") == "bracket":
            out.append(f"| {r['figure']} | {r['cell']} | {r['corner']} | {r['point']} | {r['liberty']:.4g} | "
                       f"{r['second']:.4g} | {r['unit']} | | within {r['bound']:g} ps | "
                       f"{'pass' if r['ok'] else 'FAIL'} |")
            continue
        out.append(f"| {r['figure']} | {r['cell']} | {r['corner']} | {r['point']} | {r['liberty']:.4g} | "
                   f"{r['second']:.4g} | {r['unit']} | {r['ratio']:.3f} | 1/{r['bound']:g} to {r['bound']:g} | "
                   f"{'pass' if r['ok'] else 'FAIL'} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m char.checks")
    ap.add_argument("-T", "--template", required=True, choices=sorted(plan.LIBS))
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root).resolve()
    try:
        worker = Worker(root / "build" / "char" / f"checks_{a.template}")
        rows = []
        for corner in spice.corners(a.template, root):
            for base in LATCHES:
                rows += latch_check(a.template, corner, root, base)
                rows += latch_second(a.template, corner, root, worker, base)
            rows += logic_checks(a.template, corner, root, worker)
            rows += flop_checks(a.template, corner, root, worker)
            rows += tie_checks(a.template, corner, root, worker)
    except (CharError, SimError) as e:
        print(f"char.checks: {e}", file=sys.stderr)
        return 1
    text = markdown(a.template, rows)
    path = root / "build" / a.template / "lib" / "checks.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
    bad = [r for r in rows if not r["ok"]]
    if bad:
        print(f"char.checks: {len(bad)} of {len(rows)} second calculations miss their bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
