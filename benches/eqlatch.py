# ==============================================================================
# eqlatch.py
# Bench of the entropy latch at one corner
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "eqlatch" / "eqlatch.sp"

# Bench settings, filled into the deck
SETTINGS = {
    "vos_big_mv": 50.0,     # the forced offsets: large against the latch's own (mV vs uV)
    "ctest_ff": 1.0,        # gives about 2 mV, far above the bisection's 0.1 uV
    "tf_ps": 20.0,          # EQ's fall
    "tr_ps": 20.0,          # EQ's rise
    "t_fall_ns": 0.2,       # EQ starts to fall
    "t_out0_ps": 0.0,       # V_out0 read this long after EQ reaches 0 V
    "t_decide_ns": 3.9,     # decisions and Q read here, 3.7 ns after EQ falls
    "tstop_ns": 4.0,
    "bis_lo_mv": -50.0,     # bounds not symmetric, so no step tries exactly 0 V
    "bis_hi_mv": 60.0,
    "n_bisect": 20,         # 110 mV / 2**20 = 0.1 uV
    "decided_mv": 1.0,      # |V1 - V2| at t_decide that counts as decided. Without noise the sign
                            # is set by then, but near the trip at ss the latch needs longer than
                            # t_decide to reach a rail from 0.1 uV.
    "f_ac_hz": 1e6,
    "t_rel_ns": 0.1,        # a held state is let go
    "t_rise_ns": 0.5,       # EQ starts to rise
    "eq_high_ns": 1.0,
    "eq_long_ns": 10.0,     # the one long EQ pulse that eq_min_ns is read from (about 6 ns at ss)
    "res_max_uv": 5.0,
    "tmax_ps": 1.0,         # 2 ps moves the 1 fF balance by 0.7 uV, 5 ps by 7 uV
    "dc_coarse_mv": 1.0,
    "dc_span_mv": 2.0,
    "dc_fine_uv": 1.0,
    "r_on_ohm": 1e-3,
    "r_off_ohm": 1e15,
}

# Figures of the model bench (--figures model)
MODEL_FIGURES = ("voff_eq2_uv", "trip_test_uv", "voff_bal_uv", "voff_eq2_test_uv", "eq2_ratio",
                 "voff_held_uv", "eq2_ratio_held")

NODES = ("V1", "V2")
# A positive offset raises inverter 1's input (G1 = V2 + vos/2) and lowers inverter 2's
# (G2 = V1 - vos/2), so that V1 falls and Q, which follows V1, resolves to 0.
GATES = ("G1", "G2")        # the gate nets the transform gives inverters 1 and 2
# Bench nets of the cell's ports
PORT_NETS = {"EQ": "eq", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Q": "q"}
RAW = (
    "vs_v", "ctot_f", "cc_f", "ac_v1", "ac_v2", "vout0_v", "vd_out0_v", "vd_eq_v", "q_pos_v", "q_neg_v",
    "trip_v", "trip_test_v", "trip_held_v", "trip_held_test_v", "undecided", "bad_bracket",
    "held_a_v", "res_a_v", "res_last_a_v", "held_b_v", "res_b_v", "res_last_b_v", "done",
)
FAILURE = re.compile(r"error|failed|abort|too small|interrupted|singular|not converge|"
                     r"no such|cannot|can't|unknown|fatal|\bskipped\b", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f?)", re.I)


# ------------------------------------------------------------------------------
# Netlist and node capacitance
# ------------------------------------------------------------------------------

class BenchError(Exception):
    """An input that can't be read, a failed simulation or a missing measure."""


def spice_number(text):
    """A SPICE number ('2.5e-17', '0.054f', '54fF'), or BenchError."""
    m = NUMBER.fullmatch(text.strip("'\""))
    if not m or (m.group(3) and not m.group(2)):
        raise BenchError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def read_subckt(path, cell=None):
    """The cell's .subckt in a SPICE file: (name, ports, elements); an element is (line, words)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise BenchError(f"can't read the netlist {path}: {e.strerror}") from None
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith(("*", "$")):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{path}:{n}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((n, line))
    subckts, current = {}, None
    for n, line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"{path}:{n}: a .subckt inside another or without a name")
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
            subckts[words[1].lower()] = current
        elif key == ".ends":
            if current is None:
                raise BenchError(f"{path}:{n}: .ends without .subckt")
            current = None
        elif current is not None:
            current[2].append((n, words))
    if current is not None:
        raise BenchError(f"{path}: .subckt {current[0]} has no .ends")
    if cell is None:
        if len(subckts) != 1:
            raise BenchError(f"{path}: {len(subckts)} subcircuits; name the cell with --cell")
        return next(iter(subckts.values()))
    if cell.lower() not in subckts:
        raise BenchError(f"{path}: no .subckt {cell}")
    return subckts[cell.lower()]


def _nets(words):
    """An element's nets: the words after its name up to the first parameter, less the model."""
    nets = [w for w in words[1:] if "=" not in w]
    kind = words[0][0].lower()
    if kind in "xm":
        return nets[:-1]
    return nets[:2] if kind in "crl" else nets


def all_nets(sub):
    """Every net of the subckt, in lower case, mapped to its spelling."""
    found = {p.lower(): p for p in sub[1]}
    for _, words in sub[2]:
        for net in _nets(words):
            found.setdefault(net.lower(), net)
    return found


def node_caps(sub, path="netlist"):
    """C(V1) and C(V2) in farads, or None for a netlist without capacitors (a schematic).

    Every capacitor with a terminal on a node counts, and one from V1 to V2 counts on both.
    """
    nets = all_nets(sub)
    for node in NODES:
        if node.lower() not in nets:
            raise BenchError(f"{path}: no net {node} in .subckt {sub[0]}")
        pieces = [n for n in nets if n.startswith(node.lower() + "__")]
        if pieces:
            raise BenchError(f"{path}: {node} is split into {', '.join(pieces)} (an rc "
                             f"extraction); this bench reads a capacitance-only extraction")
    total = {node: 0.0 for node in NODES}
    count = 0
    for n, words in sub[2]:
        kind = words[0][0].lower()
        if kind == "r" and {w.lower() for w in words[1:3]} & {x.lower() for x in NODES}:
            raise BenchError(f"{path}:{n}: a resistor on a latch node (an rc extraction)")
        if kind != "c":
            continue
        count += 1
        if len(words) < 4:
            raise BenchError(f"{path}:{n}: a capacitor line without two nets and a value: "
                             f"{' '.join(words)}")
        value = words[3]
        if value.lower().startswith("c="):
            value = value[2:]
        try:
            farads = spice_number(value)
        except BenchError:
            raise BenchError(f"{path}:{n}: can't read the capacitor's value {words[3]!r}: "
                             f"{' '.join(words)}") from None
        ends = {w.lower() for w in words[1:3]}
        if len(ends) == 1:
            continue            # both ends on one net: no charge to store
        for node in NODES:
            if node.lower() in ends:
                total[node] += farads
    if count == 0:
        return None
    for node in NODES:
        if total[node] <= 0:
            raise BenchError(f"{path}: no capacitor on {node}, though the netlist has {count}")
    return total["V1"], total["V2"]


def mismatch(c1, c2):
    """dc = C2 - C1 (signed) and |C2 - C1| / C1 in percent."""
    if c1 <= 0:
        raise BenchError(f"C(V1) = {c1} F: no percentage of it")
    return c2 - c1, abs(c2 - c1) / c1 * 100.0


def eq2(dc, c, cc, vout0, vs):
    """V_off = 1/2 * dC / (C + Cc) * (V_out0 - V_S), eq. (2) of the latch paper.

    The paper is "Design Space Exploration of TRNG Latches for Improved Entropy and Efficiency",
    sections III and IV.
    """
    if c + cc <= 0:
        raise BenchError(f"C + Cc = {c + cc} F")
    return 0.5 * dc / (c + cc) * (vout0 - vs)


# ------------------------------------------------------------------------------
# Offset transform
# ------------------------------------------------------------------------------

def core_devices(sub):
    """The core fets and their fingers: gate on V1 or V2, drain or source on the other; by net,
    not name. Each inverter must hold an nfet and a pfet, and the two inverters equal widths."""
    found, widths = [], {}
    for i, (n, words) in enumerate(sub[2]):
        if words[0][0].lower() not in "xm":
            continue
        nets = [w.lower() for w in _nets(words)]
        if len(nets) != 4:
            continue
        d, g, s = nets[:3]
        for gate, other in (("v2", "v1"), ("v1", "v2")):
            if g == gate and other in (d, s):
                found.append((i, gate))
                model = " ".join(w.lower() for w in words[5:] if "=" not in w)
                kind = "p" if "pfet" in model else "n" if "nfet" in model else "?"
                params = dict(w.lower().split("=", 1) for w in words if "=" in w)
                try:
                    width = spice_number(params.get("w", "0")) * int(spice_number(params.get("m", "1")))
                except BenchError:
                    width = 0.0
                widths[(gate, kind)] = widths.get((gate, kind), 0.0) + width
    names = ", ".join(sub[2][i][1][0] for i, _ in found) or "none"
    sums = {key: round(value, 6) for key, value in widths.items()}
    complete = all(sums.get((gate, kind), 0) > 0 for gate in ("v1", "v2") for kind in "np")
    if not complete or len(sums) != 4 or sums[("v1", "n")] != sums[("v2", "n")] or sums[("v1", "p")] != sums[("v2", "p")]:
        shown = ", ".join(f"gate {g.upper()} {k}fet {w:g} um" for (g, k), w in sorted(sums.items()))
        raise BenchError(f".subckt {sub[0]}: {len(found)} core devices ({names}) with {shown or 'no width'}; "
                         f"the latch has two inverters of equal nfet and pfet widths")
    return found


def offset_subckt(sub, name="eqlatch_dut"):
    """The cell with its core gates on new nets G1 (inverter 1, was V2) and G2 (was V1)."""
    nets = all_nets(sub)
    ports = {p.lower() for p in sub[1]}
    for net in NODES:
        if net.lower() in ports:
            raise BenchError(f".subckt {sub[0]}: {net} is a port; the bench expects a latch "
                             f"node inside the cell")
    for net in GATES:
        if net.lower() in nets:
            raise BenchError(f".subckt {sub[0]}: already has a net {net}")
    core = dict(core_devices(sub))
    # V1 V2 G1 G2 follow the ports, so that the deck can put the offsets between V2 and G1 and
    # between V1 and G2, hold V1 and V2, and probe them.
    lines = [f".subckt {name} {' '.join(sub[1])} {nets['v1']} {nets['v2']} G1 G2"]
    for i, (_, words) in enumerate(sub[2]):
        words = list(words)
        if i in core:
            words[2] = "G1" if core[i] == "v2" else "G2"
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def instance(sub, name="eqlatch_dut"):
    """The deck's instance of the transformed cell."""
    nets = []
    for port in sub[1]:
        if port.upper() not in PORT_NETS:
            raise BenchError(f".subckt {sub[0]}: port {port} is not one of "
                             f"{' '.join(PORT_NETS)}")
        nets.append(PORT_NETS[port.upper()])
    return f"xdut {' '.join(nets)} v1 v2 g1 g2 {name}"


# ------------------------------------------------------------------------------
# Deck and log
# ------------------------------------------------------------------------------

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


def fill(template, values):
    """Replace each @key@; a placeholder left over is an error."""
    def put(m):
        key = m.group(1)
        if key not in values:
            raise BenchError(f"{TEMPLATE.name}: no value for @{key}@")
        v = values[key]
        return v if isinstance(v, str) else f"{v:.12g}"
    return re.sub(r"@(\w+)@", put, template)


def parse_log(text, names=RAW):
    """The 'raw: name = number' lines of an ngspice log; a failure line or a missing name fails.

    Names printed only in some runs (t_settle_*) are returned when present, for figures() to ask.
    """
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
    found = {}
    for m in re.finditer(r"^raw: (\w+) = (\S*)\s*$", text, re.M):
        name, value = m.groups()
        if name in found:
            raise BenchError(f"ngspice log: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"ngspice log: {name} = {value!r} is not a number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"ngspice log: no value for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check(raw, s, vdd):
    """Fail on a run that can't give the figures; the equaliser first, since it explains most."""
    if abs(raw["ac_v1"] - 1) > 1e-5 or raw["ac_v2"] > 1e-5:
        raise BenchError(f"the AC run did not hold the nodes: |v(V1)| = {raw['ac_v1']:g}, "
                         f"|v(V2)| = {raw['ac_v2']:g} for 1 V on V1")
    if not (raw["held_a_v"] > 0.9 * vdd and raw["held_b_v"] < -0.9 * vdd):
        raise BenchError(f"a held state did not stay: V1 - V2 = {raw['held_a_v']:g} and "
                         f"{raw['held_b_v']:g} V when EQ rose")
    # Every EQ-start run begins at the operating point with EQ high; where that point is not
    # V1 = V2 the loop beats the equaliser, and no decision from it means anything.
    if abs(raw["vd_eq_v"]) >= s["res_max_uv"] * 1e-6:
        raise BenchError(f"EQ does not equalise: V1 - V2 = {raw['vd_eq_v'] * 1e3:.4g} mV at the operating "
                         f"point with EQ high (limit {s['res_max_uv']:g} uV)")
    for side in "ab":
        settled = raw[f"res_last_{side}_v"] < s["res_max_uv"] * 1e-6
        if settled and f"t_settle_{side}_s" not in raw:
            raise BenchError(f"ngspice log: no value for t_settle_{side}_s")
    if raw["undecided"] != 0:
        raise BenchError(f"{raw['undecided']:g} bisection runs left |V1 - V2| under {s['decided_mv']:g} mV at "
                         f"t_decide: the latch had not decided")
    if raw["bad_bracket"] != 0:
        raise BenchError(f"the bisection bounds {s['bis_lo_mv']:g} and {s['bis_hi_mv']:g} mV "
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
        raise BenchError("eq. (2) is 0 with dC = ctest (V_out0 = V_S): no ratio")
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


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment():
    """The SIGNOFF_* inputs; a missing or unreadable one fails."""
    env = {}
    for key in ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST"):
        value = os.environ.get("SIGNOFF_" + key, "")
        if not value:
            raise BenchError(f"SIGNOFF_{key} is not set")
        env[key] = value
    for key in ("VDD", "TEMP"):
        try:
            env[key] = float(env[key])
        except ValueError:
            raise BenchError(f"SIGNOFF_{key} = {env[key]!r} is not a number") from None
    for key in ("HEADER", "NETLIST"):
        if not Path(env[key]).is_file():
            raise BenchError(f"SIGNOFF_{key}: no file {env[key]}")
    if not Path(env["DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR: no folder {env['DIR']}")
    return env


def header_temp(path, temp):
    """The header's .temp must be the corner's, since the figures are stated at it."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(path).read_text(), re.M | re.I)
    if len(found) != 1 or abs(spice_number(found[0]) - temp) > 1e-9:
        raise BenchError(f"{path}: .temp {found or 'missing'}, the corner's is {temp:g}")


def run(deck, log):
    """One batch ngspice session; its whole output goes to log."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice is not on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as f:
        rc = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, stdout=f,
                            stderr=subprocess.STDOUT, env=env).returncode
    text = Path(log).read_text()
    if rc != 0:
        raise BenchError(f"ngspice exited with {rc}; see {log}")
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description="Bench eqlatch: the entropy latch (rng_eqlatch_*) at one corner, on signoff's netlist.")
    ap.add_argument("--cell", help="the .subckt to test, when the netlist holds more than one")
    ap.add_argument("--figures", choices=("cell", "model"), default="cell",
                    help="cell: the latch's own figures; model: eq. (2) against its second simulation")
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
    try:
        env = environment()
        header_temp(env["HEADER"], env["TEMP"])
        sub = read_subckt(env["NETLIST"], args.cell)
        caps = node_caps(sub, env["NETLIST"])
        work = Path(env["DIR"])
        (work / "eqlatch_dut.spice").write_text(
            f"* {sub[0]} with its core gates on G1, G2 (benches/eqlatch.py)\n" + offset_subckt(sub))
        values = derived(settings, env["VDD"])
        values.update(corner=env["CORNER"], header=str(Path(env["HEADER"]).resolve()),
                      dut="eqlatch_dut.spice", instance=instance(sub))
        deck = work / "eqlatch.sp"
        deck.write_text(fill(TEMPLATE.read_text(), values))
        raw = parse_log(run(deck, work / "eqlatch.log"))
        out = figures(raw, caps, settings, env["VDD"])
    except BenchError as e:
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


def printed(out, which):
    """The figures of one bench: the model's (eq. (2)) or the cell's (all the others)."""
    return {name: value for name, value in out.items() if (name in MODEL_FIGURES) == (which == "model")}


if __name__ == "__main__":
    sys.exit(main())
