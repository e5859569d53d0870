"""Second calculations of the figures that signoff does not re-simulate, one point each, written to
build/T/lib/checks.md (the project's rule: tight enough to catch a factor of 2 or a swapped edge).

    python -m char.checks -T b

- latch EQ-to-Q delay: the Liberty's first entry against tau * ln(dV_f / dV_i + 1), tau = (C + 2 Cc)
  / (G_m - g_o) of the core at the operating point with EQ high (C, Cc from the AC run), dV_f = vdd/3
  (the bench's t_d), dV_i = dv * G_m / (G_m - g_o); the regeneration is most of the delay;
- internal energy of inv_1: a second simulation (a PULSE input, decks/check.sp), its supply current
  integrated here, less leakage and C_L vdd^2 (C_L as stated, not measured), against rise_power plus
  fall_power; each edge's supply charge is printed, which tells the edges apart;
- leakage of inv_1 with A high: the off pull-up's own currents at the operating point (channel, GIDL,
  junctions, gate), summed here, against the Liberty's leakage_power when "A".
A check that can't run fails.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import cells, plan
from .plan import ROOT, CharError
from .session import DECKS, Worker, fill

sys.path.insert(0, str(ROOT))
from sarco import libread  # noqa: E402  (the project's Liberty reader)
from sarco.errors import SarcoError  # noqa: E402

LATCH_BOUND = 1.5            # the hand formula leaves out EQ's edge and Q's inverter: within 1.5x
ENERGY_BOUND = 1.10
LEAK_BOUND = 1.10
ENERGY_POINT = (2, 3)        # inv_1's energy entry: 0.07 ns, 9 fF (C_L vdd^2 about 4x the internal)
COMPONENTS = ("id", "igidl", "igisl", "ibd", "ibs", "igs", "igd", "igb")


def liberty_cell(path, name):
    try:
        lib = libread.read(path)
    except SarcoError as e:
        raise CharError(str(e)) from None
    found = lib.find("cell", name)
    if len(found) != 1:
        raise CharError(f"{path}: cell {name} appears {len(found)} times")
    return found[0]


def liberty_table(cell, pin, group, kind, path):
    """(index_1, index_2, rows) of the first table `kind` under pin's `group` (timing, internal_power)."""
    pins = cell.find("pin", pin)
    if not pins or not pins[0].find(group) or not pins[0].find(group)[0].find(kind):
        raise CharError(f"{path}: {cell.args[0]} has no {group} {kind} on {pin}")
    try:
        return libread.table(pins[0].find(group)[0].find(kind)[0], path, f"{cell.args[0]} {pin} {kind}")
    except SarcoError as e:
        raise CharError(str(e)) from None


def row(figure, cell, corner, point, stated, second, unit, bound):
    ratio = stated / second if second else math.inf
    ok = 1 / bound <= ratio <= bound
    return {"figure": figure, "cell": cell, "corner": corner, "point": point, "liberty": stated,
            "second": second, "unit": unit, "ratio": ratio, "bound": bound, "ok": ok}


def latch_hand(figures, vdd, dv_v):
    """The regeneration time (s) from the operating point's figures (see module docstring)."""
    c = figures["ctot_f"] - figures["cc_f"]
    gm, go = figures["gm_s"], figures["gds_s"]
    if gm <= go or c <= 0:
        raise CharError(f"the latch's operating point gives no regeneration (G_m {gm:g} S, g_o {go:g} S, C {c:g} F)")
    tau = (c + 2 * figures["cc_f"]) / (gm - go)
    dvi = dv_v * gm / (gm - go)
    return tau, tau * math.log((vdd / 3) / dvi + 1)


def latch_check(tname, corner, root):
    lib = plan.LIBS[tname]
    name = f"{lib}__rng_eqlatch_1"
    stored = root / "build" / tname / "char" / f"{name}.{corner[0]}.json"
    path = root / "build" / tname / "lib" / f"{lib}__{corner[0]}.lib"
    try:
        res = json.loads(stored.read_text())
    except (OSError, json.JSONDecodeError):
        raise CharError(f"no characterisation result {stored}") from None
    cell = liberty_cell(path, name)
    tau, t_hand = latch_hand(res["hand"], corner[2], res["dv_uv"] * 1e-6)
    rows = []
    for edge in ("rise", "fall"):
        i1, i2, values = liberty_table(cell, "Q", "timing", f"cell_{edge}", path)
        stated = values[0][0] * 1e-9
        rows.append(row(f"EQ-to-Q cell_{edge} against tau ln(dV_f/dV_i + 1), tau {tau * 1e12:.4g} ps", name, corner[0],
                        f"{i1[0]:g} ns, {i2[0]:g} pF, {res['dv_uv']:g} uV", stated * 1e12, t_hand * 1e12, "ps",
                        LATCH_BOUND))
    return rows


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


def energy_by_hand(w, vdd, load_f, t_split, out="v(p_y)"):
    """(a cycle's internal energy (J), supply charge of the output's rise and of its fall (C)).

    The two halves are split at t_split (the input's second edge); each half's leakage is its
    last current; which half holds the output's rise is read from the output's own waveform."""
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


def device_sum(log, devices):
    """The pull-up's leakage current (A) from the printed components of each device named."""
    found = {}
    for m in re.finditer(r"^@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", log, re.M):
        found[(m.group(1).lower(), m.group(2).lower())] = float(m.group(3))
    total = 0.0
    for device in devices:
        for part in COMPONENTS:
            if (device, part) not in found:
                raise CharError(f"the operating point printed no {part} of {device}")
            total += abs(found[(device, part)])
    return total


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
    pfets = []
    for _, words in cells.bench.read_subckt(cell.netlist, cell.name)[2]:
        model = [w for w in words[1:] if "=" not in w][-1:]
        if words[0][0].lower() == "x" and model and "pfet" in model[0].lower():
            pfets.append(f"m.xdut.{words[0].lower()}.m{model[0].lower()}")
    if not pfets:
        raise CharError(f"{cell.name}: no pfet in the netlist for the leakage sum")
    prints = "\n".join(f"print @{d}[{p}]" for d in pfets for p in COMPONENTS)
    supply = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb", "A": "p_a", "Y": "p_y"}
    values = {"cell": cell.name, "corner": name, "models": plan.models(process), "netlist": str(cell.netlist),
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


def markdown(tname, rows):
    out = [f"<!-- Generated by python -m char.checks (char/checks.py); do not edit. -->",
           f"# Second calculations, library {plan.LIBS[tname]}", "",
           "| figure | cell | corner | point | Liberty | second | unit | ratio | bound | verdict |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['figure']} | {r['cell']} | {r['corner']} | {r['point']} | {r['liberty']:.4g} | "
                   f"{r['second']:.4g} | {r['unit']} | {r['ratio']:.3f} | 1/{r['bound']:g} to {r['bound']:g} | "
                   f"{'pass' if r['ok'] else 'FAIL'} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m char.checks", description=__doc__.splitlines()[0])
    ap.add_argument("-T", "--template", required=True, choices=sorted(plan.LIBS))
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    root = Path(a.root).resolve()
    try:
        worker = Worker(root / "build" / "char" / "checks")
        rows = []
        for corner in plan.corners(a.template, root):
            rows += latch_check(a.template, corner, root)
            rows += logic_checks(a.template, corner, root, worker)
    except CharError as e:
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
