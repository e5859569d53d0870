# ==============================================================================
# flop.py
# Capture flop characterisation at one corner
# ==============================================================================
import itertools
import math
import re
from dataclasses import dataclass, field

from sim import spice
from sim.spice import Session, SimError, fill

from . import plan
from .plan import DECKS, CharError

NODES = {"CLK": "p_clk", "D": "p_d", "RESET_B": "p_reset_b", "Q": "p_q",
         "VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
SOURCES = {"CLK": "vclk", "D": "vd", "RESET_B": "vreset_b"}
STORAGE = ("m", "s")                  # master and slave storage nets of the schematic
STOPPED_AT_END = re.compile(r"Timestep too small; time = (\S+),")
KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")
PULSES = ("clk_high", "clk_low", "reset_low")

# Stimulus times (ns)
RELEASE_NS = 0.15          # RESET_B's first rise, which ends the clear that every run starts from
FIRST_NS = 0.4             # CLK's first rise where a run needs Q at 1 first
FIRST_HIGH_NS = 0.8        # and how long it stays high
MARGIN_NS = 0.05           # between one edge's end and the next edge's start
# A tested edge comes this long after the lead-in's last edge, past the slowest minimum pulse width
# (0.48 ns at ss), so that no trial is also a pulse-width test of the lead-in
LEAD_NS = 1.5
SETTLE_NS = 2.0            # a measured edge's window, before its ramp and load terms
TAIL_NS = 0.3              # a constraint trial's time for Q to reach its rail after the push-out
# A trial runs this long past its last input edge and Q's reference delay. A removal trial at ss
# resolved 1.2 ns after RESET_B's release (303 ps after CLK, B), past a shorter window, so the
# window is 20 of the slow corner's tau (125 ps).
LATE_NS = 2.5

# Guesses of the first search of each kind (ns): the least value that works lies near these
GUESS_NS = {"setup_rise": 0.05, "setup_fall": 0.05, "hold_rise": 0.0, "hold_fall": 0.0,
            "recovery": 0.05, "removal": 0.0, "clk_high": 0.2, "clk_low": 0.2, "reset_low": 0.2}
# Searches stay within these (ns), past which the cell is broken or the plan is; a pulse's are
# counted from its own edges' length
LIMITS_NS = {"setup_rise": (-1.0, 1.2), "setup_fall": (-1.0, 1.2), "hold_rise": (-1.2, 1.0),
             "hold_fall": (-1.2, 1.0), "recovery": (-1.0, 1.2), "removal": (-1.2, 1.0),
             "clk_high": (0.0, 1.2), "clk_low": (0.0, 1.2), "reset_low": (0.0, 1.2)}


def ramp_ns(slew_ns):
    return slew_ns * plan.RAMP_PER_SLEW


def window_ns(cell, slew_ns, load_pf):
    """How long a measured edge is given to settle (floor, the ramp, the load's RC)."""
    return SETTLE_NS + 2.5 * ramp_ns(slew_ns) + plan.SETTLE_PS_PER_FF[cell.base] * load_pf


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

@dataclass
class Wave:
    """An input's level at t = 0 and its edges, each (50 % time, transition) in ns."""
    start: int
    edges: list = field(default_factory=list)

    def then(self, t50_ns, slew_ns):
        self.edges.append((t50_ns, slew_ns))
        return self

    def level(self, after_ns):
        return self.start ^ (sum(1 for t, _ in self.edges if t < after_ns) % 2)

    def pwl(self, vdd, pin):
        """The PWL points, rail to rail in transition / 0.6; overlapping edges are a plan error."""
        level, last = self.start, 0.0
        points = [(0.0, level * vdd)]
        for t50, slew in sorted(self.edges):
            ramp = ramp_ns(slew)
            begin, end = t50 - ramp / 2, t50 + ramp / 2
            if begin <= last + 1e-6:
                raise CharError(f"{pin}'s edge at {t50:.4g} ns starts before the one before it ends")
            points += [(begin, level * vdd), (end, (1 - level) * vdd)]
            level, last = 1 - level, end
        points.append((last + 1.0, level * vdd))
        return " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points)


@dataclass
class Run:
    """One transient: the three inputs, Q's load, the stop time and what is read."""
    clk: Wave
    d: Wave
    reset_b: Wave
    load_pf: float
    stop_ns: float
    ready_ns: float = 0.0          # Q must stand at its first level by here, before the edges tested


def cleared(d=0, clk=0):
    """Every run starts cleared: RESET_B low at t = 0, released at RELEASE_NS."""
    return Wave(clk), Wave(d), Wave(0).then(RELEASE_NS, plan.FLOP_EDGE_NS)


def holding(level):
    """Cleared, then level captured by a first CLK pulse; free after FIRST_NS + FIRST_HIGH_NS."""
    clk, d, reset_b = cleared(d=level)
    clk.then(FIRST_NS, plan.FLOP_EDGE_NS).then(FIRST_NS + FIRST_HIGH_NS, plan.FLOP_EDGE_NS)
    return clk, d, reset_b, FIRST_NS + FIRST_HIGH_NS + ramp_ns(plan.FLOP_EDGE_NS) / 2 + MARGIN_NS


# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

class Bench:
    """The flop's ngspice session at one corner, and its runs."""

    def __init__(self, cell, corner, session):
        self.cell, self.corner, self.session = cell, corner, session
        self.vdd = corner[2]
        self.where = f"{cell.name} at {corner[0]}"
        self.runs = 0

    def transient(self, run):
        vdd = self.vdd
        commands = [f"alter @{SOURCES[pin]}[pwl] = [ {wave.pwl(vdd, pin)} ]"
                    for pin, wave in (("CLK", run.clk), ("D", run.d), ("RESET_B", run.reset_b))]
        commands.append(f"alter cload = {run.load_pf * 1e-12:.6e}")
        # the last run's vectors go first, or the session's memory grows by each run
        self.send(["destroy all"] + commands)
        self.runs += 1
        step = plan.FLOP_TMAX_PS * 1e-12
        try:
            self.session.tran(step, run.stop_ns * 1e-9, step)
        except SimError as e:
            # ngspice can stop a run whose very last step is left too short (seen at 5.785 ns); the
            # run is taken again once, 1.3 ps longer, and every window read ends before the first stop
            m = STOPPED_AT_END.search(str(e))
            if not m or abs(float(m.group(1)) - run.stop_ns * 1e-9) > 1e-15:
                raise CharError(f"{self.where}: {e}") from None
            try:
                self.session.tran(step, run.stop_ns * 1e-9 + 1.3e-12, step)
            except SimError as e:
                raise CharError(f"{self.where}: {e}") from None

    def send(self, commands):
        try:
            return self.session.send(commands)
        except SimError as e:
            raise CharError(f"{self.where}: {e}") from None

    def read(self, measures):
        """{name: value} of meas lines given as {name: 'when v(p_q)=...'}; a missing one fails."""
        # ngspice keeps vector names in lower case
        lines = [f"meas tran x_{name.lower()} {text}" for name, text in measures.items()]
        try:
            found = self.session.values(lines + ["print " + " ".join(f"x_{n.lower()}" for n in measures)])
        except SimError as e:
            raise CharError(f"{self.where}: {e}") from None
        out = {}
        for name in measures:
            value = found.get(f"x_{name.lower()}")
            if value is None or math.isnan(value):
                raise CharError(f"{self.where}: no value for {name} in the ngspice log")
            out[name] = value
        return out

    def q_at(self, t_ns):
        return self.read({"q": f"find v(p_q) at={t_ns * 1e-9:.6e}"})["q"]

    def crossing(self, node, level, edge, after_ns, which="LAST"):
        return self.read({"t": f"when v({node})={level:.6g} {edge}={which} td={after_ns * 1e-9:.6e}"})["t"] * 1e9

    def charges(self, begin_ns, end_ns, pins=()):
        """Charge (C) that each supply and the named inputs' sources deliver over a window, less
        the current still flowing at its end times its span (leakage), and the load's charge."""
        a, b = begin_ns * 1e-9, end_ns * 1e-9
        span = b - a
        sources = {"vpwr": "vvpwr", "vpb": "vvpb", "load": "vload", **{p: SOURCES[p] for p in pins}}
        measures = {}
        for key, src in sources.items():
            measures[f"q_{key}"] = f"integ i({src}) from={a:.6e} to={b:.6e}"
            measures[f"i_{key}"] = f"find i({src}) at={b:.6e}"
        raw = self.read(measures)
        out = {key: -(raw[f"q_{key}"] - raw[f"i_{key}"] * span) for key in sources}
        out["load"] = -out["load"]
        return out

    def energy(self, begin_ns, end_ns, rising_q=False, pins=()):
        """Internal energy (J) over a window: what VPWR and VPB deliver beyond leakage, less
        vdd times the charge that went into Q's load while Q rises."""
        q = self.charges(begin_ns, end_ns, pins)
        joules = self.vdd * (q["vpwr"] + q["vpb"]) - (self.vdd * q["load"] if rising_q else 0.0)
        return joules, q


# ------------------------------------------------------------------------------
# Delay arcs
# ------------------------------------------------------------------------------

def edge_figures(bench, edge_t50, slew_ns, load_pf, rising, related):
    """Delay, transition (s) and raw window energy (J) of Q's edge after a related edge whose
    50 % point is at edge_t50 (a straight ramp crosses there exactly); the window runs to the
    next edge's start less WINDOW_END_NS."""
    vdd = bench.vdd
    ramp = ramp_ns(slew_ns)
    begin = edge_t50 - ramp / 2
    end = edge_t50 + ramp / 2 + window_ns(bench.cell, slew_ns, load_pf) - plan.WINDOW_END_NS
    target = vdd if rising else 0.0
    q_begin = bench.q_at(begin)
    if abs(q_begin - (vdd - target)) > plan.SETTLED_FRACTION * vdd:
        raise CharError(f"{bench.where}: Q is at {q_begin:.4g} V when {related} at {edge_t50:.4g} ns starts, "
                        f"not within {plan.SETTLED_FRACTION:.0%} of {vdd - target:g} V")
    q_end = bench.q_at(end)
    if abs(q_end - target) > plan.SETTLED_FRACTION * vdd:
        raise CharError(f"{bench.where}: Q is at {q_end:.4g} V at the end of the window after {related} "
                        f"at {edge_t50:.4g} ns, not within {plan.SETTLED_FRACTION:.0%} of {target:g} V")
    way = "rise" if rising else "fall"
    th = plan.THRESHOLDS_PCT
    t_rel = edge_t50
    # the first crossings after the edge: a later window's edges come after them
    t_mid = bench.crossing("p_q", vdd * th["output_threshold_pct"] / 100, way, begin, 1)
    t_lo = bench.crossing("p_q", vdd * th["slew_lower_threshold_pct"] / 100, way, begin, 1)
    t_hi = bench.crossing("p_q", vdd * th["slew_upper_threshold_pct"] / 100, way, begin, 1)
    joules, _ = bench.energy(begin, end, rising_q=rising)
    return {"delay_s": (t_mid - t_rel) * 1e-9, "transition_s": abs(t_hi - t_lo) * 1e-9 / plan.SLEW_DERATE,
            "energy_j": joules, "window": (begin, end)}


def clock_run(cell, slew_ns, load_pf):
    """A 1 captured at CLK's first measured rise, a 0 at its second: (Run, t1, t2)."""
    ramp = ramp_ns(slew_ns)
    clk, d, reset_b = cleared(d=1)
    start = RELEASE_NS + ramp_ns(plan.FLOP_EDGE_NS) / 2 + LEAD_NS
    t1 = start + ramp / 2
    w = window_ns(cell, slew_ns, load_pf)
    d_fall = t1 + ramp / 2 + w + ramp_ns(plan.FLOP_EDGE_NS) / 2
    clk_fall = d_fall + ramp_ns(plan.FLOP_EDGE_NS) / 2 + MARGIN_NS + ramp / 2
    t2 = clk_fall + ramp + LEAD_NS
    clk.then(t1, slew_ns).then(clk_fall, slew_ns).then(t2, slew_ns)
    d.then(d_fall, plan.FLOP_EDGE_NS)
    return Run(clk, d, reset_b, load_pf, t2 + ramp / 2 + w), t1, t2


def quiet_run(cell, pin, slew_ns):
    """CLK rises and falls with D at Q's level (0), or RESET_B falls and rises with Q at 0: the pin's
    own energy and charge at one transition. (Run, first edge, second edge)."""
    ramp = ramp_ns(slew_ns)
    clk, d, reset_b = cleared()
    t1 = RELEASE_NS + ramp_ns(plan.FLOP_EDGE_NS) / 2 + LEAD_NS + ramp / 2
    w = window_ns(cell, slew_ns, 0.0)
    t2 = t1 + ramp + w
    {"CLK": clk, "RESET_B": reset_b}[pin].then(t1, slew_ns).then(t2, slew_ns)
    return Run(clk, d, reset_b, plan.LOGIC_LOADS_PF[cell.base][0], t2 + ramp / 2 + w), t1, t2


def reset_run(cell, slew_ns, load_pf):
    """Q cleared from 1 by RESET_B's fall with CLK high (t1), then again with CLK low (t2)."""
    quick = plan.FLOP_EDGE_NS
    qr = ramp_ns(quick)
    ramp = ramp_ns(slew_ns)
    w = window_ns(cell, slew_ns, load_pf)
    clk, d, reset_b = cleared(d=1)
    clk.then(FIRST_NS, quick)
    settle = window_ns(cell, quick, load_pf)
    t1 = FIRST_NS + qr / 2 + settle + ramp / 2
    back = t1 + ramp / 2 + w + qr / 2
    clk_fall = back + qr + MARGIN_NS
    clk_rise = clk_fall + qr + LEAD_NS
    clk_fall2 = clk_rise + qr / 2 + settle
    t2 = clk_fall2 + qr / 2 + MARGIN_NS + ramp / 2
    reset_b.then(t1, slew_ns).then(back, quick).then(t2, slew_ns)
    clk.then(clk_fall, quick).then(clk_rise, quick).then(clk_fall2, quick)
    return Run(clk, d, reset_b, load_pf, t2 + ramp / 2 + w), t1, t2


def delay_tables(bench):
    """CLK to Q (rising_edge) and RESET_B to Q (clear): NLDM tables and the inputs' own energy."""
    cell = bench.cell
    slews, loads = plan.LOGIC_SLEWS_NS, plan.LOGIC_LOADS_PF[cell.base]
    own = {"CLK": {}, "RESET_B": {}}
    for s in slews:
        run, t1, t2 = quiet_run(cell, "CLK", s)
        bench.transient(run)
        own["CLK"][s] = own_edges(bench, run, s, t1, t2, "CLK", rising_first=True)
        run, t1, t2 = quiet_run(cell, "RESET_B", s)
        bench.transient(run)
        own["RESET_B"][s] = own_edges(bench, run, s, t1, t2, "RESET_B", rising_first=False)

    clock = {k: [[0.0] * len(loads) for _ in slews] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    clear = {k: [[0.0] * len(loads) for _ in slews] for k in ("cell_fall", "fall_transition", "fall_power")}
    clear_state = [[""] * len(loads) for _ in slews]
    for (i, s), (j, c) in itertools.product(enumerate(slews), enumerate(loads)):
        run, t1, t2 = clock_run(cell, s, c)
        bench.transient(run)
        up = edge_figures(bench, t1, s, c, True, "CLK's rise")
        down = edge_figures(bench, t2, s, c, False, "CLK's rise")
        clock["cell_rise"][i][j], clock["rise_transition"][i][j] = up["delay_s"], up["transition_s"]
        clock["cell_fall"][i][j], clock["fall_transition"][i][j] = down["delay_s"], down["transition_s"]
        # CLK's own rise is in CLK's internal power, so Q's holds only what Q's change adds
        clock["rise_power"][i][j] = up["energy_j"] - own["CLK"][s]["rise_j"]
        clock["fall_power"][i][j] = down["energy_j"] - own["CLK"][s]["rise_j"]

        run, t1, t2 = reset_run(cell, s, c)
        bench.transient(run)
        states = {"CLK": edge_figures(bench, t1, s, c, False, "RESET_B's fall with CLK high"),
                  "!CLK": edge_figures(bench, t2, s, c, False, "RESET_B's fall with CLK low")}
        slowest = slowest_state(states)
        clear["cell_fall"][i][j] = states[slowest]["delay_s"]
        clear["fall_transition"][i][j] = states[slowest]["transition_s"]
        clear["fall_power"][i][j] = max(v["energy_j"] for v in states.values()) - own["RESET_B"][s]["fall_j"]
        clear_state[i][j] = slowest
    return clock, clear, clear_state, own


def slowest_state(states):
    """The side state whose delay is the longest: a Liberty delay with no when is its slowest."""
    return max(states, key=lambda k: states[k]["delay_s"])


def own_edges(bench, run, slew_ns, t1, t2, pin, rising_first):
    """A quiet input's two edges: energy (J) and the charge its source gave (C), Q checked still."""
    ramp = ramp_ns(slew_ns)
    w = window_ns(bench.cell, slew_ns, 0.0)
    out = {}
    for t, rising in ((t1, rising_first), (t2, not rising_first)):
        begin, end = t - ramp / 2, t + ramp / 2 + w - plan.WINDOW_END_NS
        joules, q = bench.energy(begin, end, pins=(pin,))
        way = "rise" if rising else "fall"
        out[f"{way}_j"] = joules
        out[f"{way}_c"] = abs(q[pin])
    q_end = bench.q_at(run.stop_ns - plan.WINDOW_END_NS)
    if abs(q_end) > plan.SETTLED_FRACTION * bench.vdd:
        raise CharError(f"{bench.where}: Q moved to {q_end:.4g} V while only {pin} toggled with Q at 0")
    return out


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def ending(cell, t_edge, last_input_ns, ref_ns, slew_ns):
    """The stop of a constraint run. A reference run (ref_ns None) settles fully; a trial ends once
    Q has had the push-out's time after the judged edge and TAIL_NS more to reach its rail, and
    its reference delay and LATE_NS after the last input edge, to show a late change."""
    if ref_ns is None:
        return max(t_edge, last_input_ns) + window_ns(cell, slew_ns, plan.LOGIC_LOADS_PF[cell.base][0])
    return max(t_edge + ref_ns * (1 + plan.PUSHOUT_PCT / 100) + TAIL_NS, last_input_ns + ref_ns + LATE_NS)


def constraint_run(cell, kind, x_ns, clk_ns, other_ns, ref_ns=None):
    """The run that tests one constraint kind at separation x_ns (ns, the kind's own sense), with
    CLK's transition clk_ns and the constrained pin's other_ns: (Run, t_clk, the outcome wanted).

    The outcome is 'rise' or 'fall' (Q must make that edge after CLK within the push-out) or
    'low' (Q must stay at VGND). Without ref_ns this is the reference run: the constrained edge
    FAR_NS from CLK on its safe side (hold: never), and a full window."""
    quick = plan.FLOP_EDGE_NS
    rc, rk = ramp_ns(clk_ns), ramp_ns(other_ns)
    load = plan.LOGIC_LOADS_PF[cell.base][0]
    x = plan.FAR_NS if ref_ns is None else x_ns
    if kind in ("setup_rise", "setup_fall", "recovery"):
        # Setup and hold start from a state that a capture left. After a clear by RESET_B the
        # master switches sooner, and setup with D rising came out up to 30 % shorter.
        if kind == "setup_rise":
            clk, d, reset_b, free = holding(0)
            free += LEAD_NS
        elif kind == "setup_fall":
            clk, d, reset_b, free = holding(1)
            free += LEAD_NS
        else:
            clk, d, reset_b = Wave(0), Wave(1), Wave(0)
            free = MARGIN_NS
        t_clk = free + max(x + rk / 2, rc / 2, 0.0) + MARGIN_NS
        (reset_b if kind == "recovery" else d).then(t_clk - x, other_ns)
        clk.then(t_clk, clk_ns)
        last = max(t_clk + rc / 2, t_clk - x + rk / 2)
        wanted = "fall" if kind == "setup_fall" else "rise"
        ready = min(t_clk - rc / 2, t_clk - x - rk / 2)
        return Run(clk, d, reset_b, load, ending(cell, t_clk, last, ref_ns, clk_ns), ready), t_clk, wanted
    if kind in ("hold_rise", "hold_fall"):
        # hold_rise: D rises after CLK has taken a 0, so Q falls from 1; hold_fall the other way
        if kind == "hold_rise":
            clk, d, reset_b, free = holding(1)
            d.then(free + ramp_ns(quick) / 2, quick)
            free += ramp_ns(quick) + MARGIN_NS
        else:
            clk, d, reset_b, free = holding(0)
            d.then(free + ramp_ns(quick) / 2, quick)
            free += ramp_ns(quick) + MARGIN_NS
        t_clk = free + max(LEAD_NS, -x + rk / 2 + MARGIN_NS, rc / 2)
        clk.then(t_clk, clk_ns)
        last = t_clk + rc / 2
        if ref_ns is not None:
            d.then(t_clk + x, other_ns)
            last = max(last, t_clk + x + rk / 2)
        wanted = "fall" if kind == "hold_rise" else "rise"
        ready = min(t_clk - rc / 2, t_clk + x - rk / 2)
        return Run(clk, d, reset_b, load, ending(cell, t_clk, last, ref_ns, clk_ns), ready), t_clk, wanted
    if kind == "removal":
        clk, d, reset_b = Wave(0), Wave(1), Wave(0)
        t_clk = MARGIN_NS + max(-x + rk / 2, rc / 2, LEAD_NS) + MARGIN_NS
        clk.then(t_clk, clk_ns)
        reset_b.then(t_clk + x, other_ns)
        last = max(t_clk + rc / 2, t_clk + x + rk / 2)
        ready = min(t_clk - rc / 2, t_clk + x - rk / 2)
        return Run(clk, d, reset_b, load, ending(cell, t_clk, last, ref_ns, clk_ns), ready), t_clk, "low"
    raise CharError(f"no constraint kind {kind}")


def pulse_run(cell, kind, width_ns, slew_ns, clk_high=False, ref_ns=None):
    """A pulse of one pin: (Run, the 50 % time of the edge whose delay is judged, the outcome
    wanted). Without ref_ns the pulse is FAR_NS longer than its edges and the run is the reference."""
    quick = plan.FLOP_EDGE_NS
    ramp = ramp_ns(slew_ns)
    load = plan.LOGIC_LOADS_PF[cell.base][0]
    w = plan.FAR_NS + ramp if ref_ns is None else width_ns
    if kind == "clk_high":
        clk, d, reset_b = cleared(d=1)
        t = RELEASE_NS + ramp_ns(quick) / 2 + LEAD_NS + ramp / 2
        clk.then(t, slew_ns).then(t + w, slew_ns)
        return Run(clk, d, reset_b, load, ending(cell, t, t + w + ramp / 2, ref_ns, slew_ns), t - ramp / 2), t, "rise"
    if kind == "clk_low":
        clk, d, reset_b = cleared(d=1, clk=1)
        fall = RELEASE_NS + ramp_ns(quick) / 2 + LEAD_NS + ramp / 2
        clk.then(fall, slew_ns).then(fall + w, slew_ns)
        t = fall + w
        return Run(clk, d, reset_b, load, ending(cell, t, t + ramp / 2, ref_ns, slew_ns), fall - ramp / 2), t, "rise"
    if kind == "reset_low":
        clk, d, reset_b, free = holding(1)
        if clk_high:
            clk.then(free + ramp_ns(quick) / 2, quick)
            free += ramp_ns(quick)
        t = free + LEAD_NS + ramp / 2
        reset_b.then(t, slew_ns).then(t + w, slew_ns)
        return Run(clk, d, reset_b, load, ending(cell, t, t + w + ramp / 2, ref_ns, slew_ns), t - ramp / 2), t, "fall"
    raise CharError(f"no pulse kind {kind}")


def outcome(bench, run, t_edge, wanted):
    """(works, delay in ns or None): Q's edge wanted after the related edge's 50 % point t_edge,
    settled by the stop within 10 % of its rail, or Q held near VGND throughout."""
    vdd = bench.vdd
    end = run.stop_ns - plan.WINDOW_END_NS
    first = bench.q_at(run.ready_ns)
    if abs(first - (vdd if wanted == "fall" else 0.0)) > plan.SETTLED_FRACTION * vdd:
        raise CharError(f"{bench.where}: Q is at {first:.4g} V at {run.ready_ns:.4g} ns, before the edges under "
                        f"test; the run's lead-in is too short")
    if wanted == "low":
        found = bench.read({"top": f"max v(p_q) from={(t_edge - 0.01) * 1e-9:.6e} to={end * 1e-9:.6e}"})
        return found["top"] < plan.GLITCH_PCT / 100 * vdd, None
    q_end = bench.q_at(end)
    target = vdd if wanted == "rise" else 0.0
    if abs(q_end - target) > 0.1 * vdd:
        return False, None
    mid = vdd * plan.THRESHOLDS_PCT["output_threshold_pct"] / 100
    return True, bench.crossing("p_q", mid, wanted, t_edge) - t_edge


def least(test, guess, limits, what, floor_ok=False, step_ps=None):
    """The least x (ns) at which test(x) works, for a test that works above one boundary and fails
    below it: from a guess outward by doubling steps until bracketed, then bisected. Returns
    (x, runs). Working at the lower limit states that limit where floor_ok, else fails."""
    low, high = limits
    x = min(max(guess, low), high)
    runs = 1
    good, bad = (x, None) if test(x) else (None, x)
    step = (step_ps or plan.SEARCH_STEP_PS) * 1e-3

    def count():
        nonlocal runs
        runs += 1
        if runs > plan.SEARCH_STEPS_MAX:
            raise CharError(f"{what}: no boundary within {plan.SEARCH_STEPS_MAX} runs")

    while good is None:
        if bad >= high:
            raise CharError(f"{what}: still fails at {high:g} ns")
        x = min(bad + step, high)
        step *= 2
        count()
        good, bad = (x, bad) if test(x) else (None, x)
    while bad is None:
        if good <= low:
            if floor_ok:
                return low, runs
            raise CharError(f"{what}: still works at {low:g} ns")
        x = max(good - step, low)
        step *= 2
        count()
        good, bad = (x, None) if test(x) else (good, x)
    while good - bad > plan.SEARCH_RESOLUTION_PS * 1e-3:
        x = (good + bad) / 2
        count()
        good, bad = (x, bad) if test(x) else (good, x)
    return good, runs


def widest(sides):
    """A pulse width that serves in every side state: the largest of them."""
    if not sides:
        raise CharError("a pulse width with no side state measured")
    return max(sides.values())


def constraint_tables(bench):
    """Setup, hold, recovery and removal tables (3 x 3) and pulse widths (3), in ns. Each search
    starts from its neighbour's result; removal takes recovery's reference delay, since it has none
    of its own (Q must not move)."""
    cell = bench.cell
    slews = plan.FLOP_CONSTRAINT_SLEWS_NS
    push = 1 + plan.PUSHOUT_PCT / 100
    tables, refs, searches = {}, {}, 0

    def reference(kind, run, t_edge, wanted, what):
        bench.transient(run)
        ok, delay = outcome(bench, run, t_edge, wanted)
        if not ok:
            raise CharError(f"{bench.where}: {what}: Q does not {wanted} in the reference run")
        return delay

    for kind in KINDS:
        table = [[0.0] * len(slews) for _ in slews]
        guess, step = GUESS_NS[kind], plan.SEARCH_STEP_PS
        for i, sc in enumerate(slews):
            if kind == "removal":
                ref = refs[("recovery", sc)]
            else:
                run, t_clk, wanted = constraint_run(cell, kind, 0.0, sc, slews[0])
                ref = refs[(kind, sc)] = reference(kind, run, t_clk, wanted, f"{kind} at CLK transition {sc:g} ns")
            for j, sk in enumerate(slews):
                def test(x, kind=kind, sc=sc, sk=sk, ref=ref):
                    run, t_clk, wanted = constraint_run(cell, kind, x, sc, sk, ref)
                    bench.transient(run)
                    ok, delay = outcome(bench, run, t_clk, wanted)
                    return ok and (delay is None or delay <= ref * push)
                what = f"{bench.where}: {kind} at CLK transition {sc:g} ns, other {sk:g} ns"
                table[i][j], runs = least(test, guess, LIMITS_NS[kind], what, step_ps=step)
                searches += runs
                guess, step = table[i][j], plan.SEARCH_NEAR_STEP_PS
            guess = table[i][0]
        tables[kind] = table

    pulses = {}
    for kind in PULSES:
        row = []
        guess, step = GUESS_NS[kind], plan.SEARCH_STEP_PS
        for s in slews:
            sides = {}
            for clk_high in ((False, True) if kind == "reset_low" else (False,)):
                side = " with CLK high" if clk_high else ""
                run, t, wanted = pulse_run(cell, kind, 0.0, s, clk_high)
                ref = reference(kind, run, t, wanted, f"{kind} pulse at transition {s:g} ns{side}")

                def test(x, kind=kind, s=s, clk_high=clk_high, ref=ref):
                    run, t, wanted = pulse_run(cell, kind, x, s, clk_high, ref)
                    bench.transient(run)
                    ok, delay = outcome(bench, run, t, wanted)
                    return ok and delay <= ref * push
                what = f"{bench.where}: {kind} pulse at transition {s:g} ns{side}"
                # a pulse is no narrower than its own edges
                floor = ramp_ns(s) + plan.SEARCH_RESOLUTION_PS * 1e-3
                value, runs = least(test, guess, (floor, floor + LIMITS_NS[kind][1]), what, floor_ok=True,
                                    step_ps=step)
                searches += runs
                sides[clk_high] = value
                guess, step = value, plan.SEARCH_NEAR_STEP_PS
            row.append(widest(sides))
        pulses[kind] = row
    return tables, pulses, refs, searches


# ------------------------------------------------------------------------------
# Pins and leakage
# ------------------------------------------------------------------------------

def pin_runs(bench):
    """Capacitance (F, rise and fall) and own energy (J) of each input at CAP_SLEW_NS; D in both
    CLK states."""
    cell, s = bench.cell, plan.CAP_SLEW_NS
    ramp = ramp_ns(s)
    w = window_ns(cell, s, 0.0)
    caps, energy = {}, {}
    run, t1, t2 = quiet_run(cell, "CLK", s)
    bench.transient(run)
    e = own_edges(bench, run, s, t1, t2, "CLK", rising_first=True)
    caps["CLK"] = {"rise_capacitance_f": e["rise_c"] / bench.vdd, "fall_capacitance_f": e["fall_c"] / bench.vdd}
    run, t1, t2 = quiet_run(cell, "RESET_B", s)
    bench.transient(run)
    e = own_edges(bench, run, s, t1, t2, "RESET_B", rising_first=False)
    caps["RESET_B"] = {"rise_capacitance_f": e["rise_c"] / bench.vdd, "fall_capacitance_f": e["fall_c"] / bench.vdd}
    per_state = {}
    for state in ("!CLK", "CLK"):
        clk, d, reset_b = cleared(clk=1 if state == "CLK" else 0)
        t1 = RELEASE_NS + ramp_ns(plan.FLOP_EDGE_NS) / 2 + LEAD_NS + ramp / 2
        t2 = t1 + ramp + w
        d.then(t1, s).then(t2, s)
        run = Run(clk, d, reset_b, plan.LOGIC_LOADS_PF[cell.base][0], t2 + ramp / 2 + w)
        bench.transient(run)
        per_state[state] = own_edges(bench, run, s, t1, t2, "D", rising_first=True)
    caps["D"] = {f"{way}_capacitance_f": sum(v[f"{way}_c"] for v in per_state.values()) / len(per_state) / bench.vdd
                 for way in ("rise", "fall")}
    energy["D"] = {state: {"rise_j": v["rise_j"], "fall_j": v["fall_j"]} for state, v in per_state.items()}
    return caps, energy


def leak_states():
    """[(when, {input: level}, Q)]: every input state, with Q at both levels where RESET_B lets it be 1."""
    found = []
    for reset_b, clk, d in itertools.product((1, 0), (1, 0), (1, 0)):
        for q in ((1, 0) if reset_b else (0,)):
            levels = {"CLK": clk, "D": d, "RESET_B": reset_b}
            when = "&".join(p if v else "!" + p for p, v in (("RESET_B", reset_b), ("CLK", clk), ("D", d), ("Q", q)))
            found.append((when, levels, q))
    return found


def storage(levels, q):
    """The levels of M and S in a state: the master follows D while CLK is low and holds Q's level
    while it is high (0 in a clear); the slave holds Q's level."""
    m = levels["D"] if not levels["CLK"] else q
    return {"m": m, "s": q}


def leakage(bench):
    """Static power (W) of every state, at its DC operating point with M and S forced to their
    levels through 1 ohm (flop_force.sp, the session's current circuit), so that the op lands in
    the state; the forcing sources' power counts."""
    vdd = bench.vdd
    out = {}
    bench.send([f"option gmin={plan.LEAK_GMIN:g}"])
    try:
        for when, levels, q in leak_states():
            held = storage(levels, q)
            commands = [f"alter @{SOURCES[p]}[pwl] = [ 0 {v * vdd:g} 1e-9 {v * vdd:g} ]" for p, v in levels.items()]
            commands += [f"alter vforce_{n} dc = {held[n] * vdd:g}" for n in STORAGE]
            bench.send(commands + ["op"])
            names = ("vvpwr", "vvpb", "vforce_m", "vforce_s", *SOURCES.values())
            found = bench.session.values([f"let x_{n} = i({n})" for n in names] + ["let x_q = v(p_q)",
                                                                                  "print " + " ".join(f"x_{n}" for n in names) + " x_q"])
            missing = [n for n in (*names, "q") if f"x_{n}" not in found]
            if missing:
                raise CharError(f"{bench.where}, leakage state {when}: no value for {', '.join(missing)}")
            if abs(found["x_q"] - q * vdd) > 0.1 * vdd:
                raise CharError(f"{bench.where}, leakage state {when}: Q is at {found['x_q']:.4g} V, not {q}")
            volts = {"vvpwr": vdd, "vvpb": vdd, "vforce_m": held["m"] * vdd, "vforce_s": held["s"] * vdd,
                     **{SOURCES[p]: levels[p] * vdd for p in levels}}
            out[when] = -sum(volts[n] * found[f"x_{n}"] for n in names)
    except SimError as e:
        raise CharError(f"{bench.where}: {e}") from None
    finally:
        bench.send(["option gmin=1e-12"])
    return out


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def dut(cell, path):
    """The cell's copy with M and S brought out as two more ports."""
    try:
        sub = spice.read_subckt(cell.netlist, cell.name)
    except SimError as e:
        raise CharError(f"{cell.name}: {e}") from None
    nets = {n.lower(): n for n in spice.all_nets(sub)}
    missing = [n for n in STORAGE if n not in nets]
    if missing:
        raise CharError(f"{cell.name}: the netlist has no net {' or '.join(missing)} (the master's and slave's storage)")
    lines = [f"* {cell.name} with M and S brought out (char/flop.py)",
             f".subckt flop_dut {' '.join(sub[1])} {' '.join(nets[n] for n in STORAGE)}"]
    lines += [" ".join(words) for _, words in sub[2]]
    path.write_text("\n".join(lines + [".ends", ""]))
    return f"xdut {nodes(cell, sub[1])} p_m p_s flop_dut"


def nodes(cell, ports):
    """The bench's nets for the cell's ports, in their order; a port the bench lacks fails."""
    unknown = [p for p in ports if p.upper() not in NODES]
    if unknown:
        raise CharError(f"{cell.name}: port {' '.join(unknown)} is not one of {' '.join(NODES)}")
    return " ".join(NODES[p.upper()] for p in ports)


def run(cell, corner, worker):
    """Characterise the flop at one corner in one session: (results, number of simulations)."""
    name, process, vdd, temp = corner
    dut_path = worker.folder / f"{cell.name}.dut.spice"
    common = {"cell": cell.name, "corner": name, "models": spice.models(process), "temp_c": temp, "vdd_v": vdd,
              "options": plan.FLOP_OPTIONS}
    force = worker.folder / f"{cell.name}.{name}.force.sp"
    force.write_text(fill((DECKS / "flop_force.sp").read_text(), common | {
        "dut": str(dut_path), "instance": dut(cell, dut_path)}, "flop_force.sp"))
    deck = worker.folder / f"{cell.name}.{name}.sp"
    deck.write_text(fill((DECKS / "flop.sp").read_text(), common | {
        "netlist": str(cell.netlist), "instance": f"xdut {nodes(cell, cell.ports)} {cell.name}"}, "flop.sp"))
    try:
        with Session(worker.folder, f"{cell.name}.{name}", 1) as session:
            # the leakage circuit first; sourcing the cell's own circuit then makes it the current one
            session.send([f"source {force.name}"])
            bench_ = Bench(cell, corner, session)
            leak = leakage(bench_)
            session.send([f"source {deck.name}"])
            caps, pin_energy = pin_runs(bench_)
            clock, clear, clear_state, own = delay_tables(bench_)
            tables, pulses, refs, _ = constraint_tables(bench_)
            runs = bench_.runs + len(leak)
    except SimError as e:
        raise CharError(f"{cell.name} at {name}: {e}") from None
    slews, loads = list(plan.LOGIC_SLEWS_NS), list(plan.LOGIC_LOADS_PF[cell.base])
    ins = list(plan.LOGIC_SLEWS_NS)
    res = {
        "slews_ns": slews, "loads_pf": loads, "constraint_slews_ns": list(plan.FLOP_CONSTRAINT_SLEWS_NS),
        "clock_arc": clock, "clear_arc": clear, "clear_slowest_state": clear_state,
        "constraints_ns": tables, "pulses_ns": pulses,
        "references_ns": {f"{k}@{s:g}": v for (k, s), v in refs.items()},
        "pins": caps, "leakage_w": leak,
        "own_energy_j": {"CLK": {"slews_ns": ins, "rise": [own["CLK"][s]["rise_j"] for s in ins],
                                 "fall": [own["CLK"][s]["fall_j"] for s in ins]},
                         "RESET_B": {"slews_ns": ins, "rise": [own["RESET_B"][s]["rise_j"] for s in ins],
                                     "fall": [own["RESET_B"][s]["fall_j"] for s in ins]},
                         "D": pin_energy["D"]},
    }
    return res, runs
