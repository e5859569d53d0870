# ==============================================================================
# latch.py
# Entropy latch netlist transform and shared settings
# ==============================================================================
from .spice import SimError, all_nets, nets, spice_number

NODES = ("V1", "V2")
# A positive offset raises inverter 1's input (G1 = V2 + vos/2) and lowers inverter 2's
# (G2 = V1 - vos/2), so that V1 falls and Q, which follows V1, resolves to 0.
GATES = ("G1", "G2")        # the gate nets the transform gives inverters 1 and 2

# The latch's runs: signoff's own tolerances and a 2 ps step. The trip offset that they find moves
# by a few hundred uV with the step's pattern (1 ps or 5 ps against 0.5 or 2 ps at ss), so it is
# a figure of this numerical setup; the arc, read 50 uV from it in the same setup, moves by 1 %.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Settings of the latch bench, filled into its deck. The characterisation takes EQ's pulse, the
# residual limit, the decision threshold and the hold switches from here, so that the Liberty's
# figures are read as the bench reads them.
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


# ------------------------------------------------------------------------------
# Node capacitance
# ------------------------------------------------------------------------------

def node_caps(sub, path="netlist"):
    """C(V1) and C(V2) in farads, or None for a netlist without capacitors (a schematic).

    Every capacitor with a terminal on a node counts, and one from V1 to V2 counts on both.
    """
    found = all_nets(sub)
    for node in NODES:
        if node.lower() not in found:
            raise SimError(f"{path}: no net {node} in .subckt {sub[0]}")
        pieces = [n for n in found if n.startswith(node.lower() + "__")]
        if pieces:
            raise SimError(f"{path}: {node} is split into {', '.join(pieces)} (an rc "
                           f"extraction); this bench reads a capacitance-only extraction")
    total = {node: 0.0 for node in NODES}
    count = 0
    for n, words in sub[2]:
        kind = words[0][0].lower()
        if kind == "r" and {w.lower() for w in words[1:3]} & {x.lower() for x in NODES}:
            raise SimError(f"{path}:{n}: a resistor on a latch node (an rc extraction)")
        if kind != "c":
            continue
        count += 1
        if len(words) < 4:
            raise SimError(f"{path}:{n}: a capacitor line without two nets and a value: "
                           f"{' '.join(words)}")
        value = words[3]
        if value.lower().startswith("c="):
            value = value[2:]
        try:
            farads = spice_number(value)
        except SimError:
            raise SimError(f"{path}:{n}: can't read the capacitor's value {words[3]!r}: "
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
            raise SimError(f"{path}: no capacitor on {node}, though the netlist has {count}")
    return total["V1"], total["V2"]


def mismatch(c1, c2):
    """dc = C2 - C1 (signed) and |C2 - C1| / C1 in percent."""
    if c1 <= 0:
        raise SimError(f"C(V1) = {c1} F: no percentage of it")
    return c2 - c1, abs(c2 - c1) / c1 * 100.0


def eq2(dc, c, cc, vout0, vs):
    """V_off = 1/2 * dC / (C + Cc) * (V_out0 - V_S), eq. (2) of the latch paper.

    The paper is "Design Space Exploration of TRNG Latches for Improved Entropy and Efficiency",
    sections III and IV.
    """
    if c + cc <= 0:
        raise SimError(f"C + Cc = {c + cc} F")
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
        terminals = [w.lower() for w in nets(words)]
        if len(terminals) != 4:
            continue
        d, g, s = terminals[:3]
        for gate, other in (("v2", "v1"), ("v1", "v2")):
            if g == gate and other in (d, s):
                found.append((i, gate))
                model = " ".join(w.lower() for w in words[5:] if "=" not in w)
                kind = "p" if "pfet" in model else "n" if "nfet" in model else "?"
                params = dict(w.lower().split("=", 1) for w in words if "=" in w)
                try:
                    width = spice_number(params.get("w", "0")) * int(spice_number(params.get("m", "1")))
                except SimError:
                    width = 0.0
                widths[(gate, kind)] = widths.get((gate, kind), 0.0) + width
    names = ", ".join(sub[2][i][1][0] for i, _ in found) or "none"
    sums = {key: round(value, 6) for key, value in widths.items()}
    complete = all(sums.get((gate, kind), 0) > 0 for gate in ("v1", "v2") for kind in "np")
    if not complete or len(sums) != 4 or sums[("v1", "n")] != sums[("v2", "n")] or sums[("v1", "p")] != sums[("v2", "p")]:
        shown = ", ".join(f"gate {g.upper()} {k}fet {w:g} um" for (g, k), w in sorted(sums.items()))
        raise SimError(f".subckt {sub[0]}: {len(found)} core devices ({names}) with {shown or 'no width'}; "
                       f"the latch has two inverters of equal nfet and pfet widths")
    return found


def offset_subckt(sub, name="eqlatch_dut"):
    """The cell with its core gates on new nets G1 (inverter 1, was V2) and G2 (was V1)."""
    found = all_nets(sub)
    ports = {p.lower() for p in sub[1]}
    for net in NODES:
        if net.lower() in ports:
            raise SimError(f".subckt {sub[0]}: {net} is a port; the bench expects a latch "
                           f"node inside the cell")
    for net in GATES:
        if net.lower() in found:
            raise SimError(f".subckt {sub[0]}: already has a net {net}")
    core = dict(core_devices(sub))
    # V1 V2 G1 G2 follow the ports, so that the deck can put the offsets between V2 and G1 and
    # between V1 and G2, hold V1 and V2, and probe them.
    lines = [f".subckt {name} {' '.join(sub[1])} {found['v1']} {found['v2']} G1 G2"]
    for i, (_, words) in enumerate(sub[2]):
        words = list(words)
        if i in core:
            words[2] = "G1" if core[i] == "v2" else "G2"
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
