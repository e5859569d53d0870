# ==============================================================================
# plan.py
# Grids, thresholds and stimulus settings
# ==============================================================================
import tomllib
from pathlib import Path

from sim.spice import LIBS, ROOT

DECKS = Path(__file__).resolve().parent / "decks"


class CharError(Exception):
    """A clear failure of characterisation; the pool prints it and writes no Liberty."""


# Liberty thresholds (percent of the swing), used by every bench and written in the header.
THRESHOLDS_PCT = {
    "input_threshold_pct": 50.0,
    "output_threshold_pct": 50.0,
    "slew_lower_threshold_pct": 20.0,
    "slew_upper_threshold_pct": 80.0,
}
SLEW_DERATE = 1.0
# An input edge is a straight ramp, which readers take when the header states no
# normalized_driver_waveform: rail to rail in transition * derate / (upper - lower), so that its
# 20-80 % time is the table's transition.
RAMP_PER_SLEW = SLEW_DERATE / ((THRESHOLDS_PCT["slew_upper_threshold_pct"]
                                - THRESHOLDS_PCT["slew_lower_threshold_pct"]) / 100)

# NLDM grids: input transition (ns) x output load (pF). Geometric steps, as the kit's, from a
# sharp edge and a bare pin to what a small block gives a cell of this drive.
# The longest transition stays short of where a slow edge and a bare output give a negative delay
# (the output crosses 50 % before the input does); the heaviest load gives an output transition
# about as long as the longest input transition, so the tables cover what the cells can drive.
LOGIC_SLEWS_NS = (0.01, 0.03, 0.07, 0.15, 0.3, 0.55, 0.9)
LOGIC_LOADS_PF = {
    "inv_1": (0.0005, 0.0013, 0.0035, 0.009, 0.02, 0.045, 0.09),
    "buf_2": (0.0005, 0.0015, 0.0045, 0.012, 0.03, 0.075, 0.18),
    "rng_dfrtp_1": (0.0005, 0.0013, 0.0035, 0.009, 0.02, 0.045, 0.09),
}
# The latch's EQ-to-Q table: EQ's fall (an EQ tree of buf_2 and inv_4) x Q's load (one flop
# and its wire; Q's inverter is the smallest the logic models allow).
LATCH_SLEWS_NS = (0.01, 0.05, 0.15, 0.5, 1.5)
LATCH_LOADS_PF = (0.0005, 0.002, 0.006, 0.015, 0.04)

# Pin capacitance is read, as signoff reads it, at a 50 ps edge and the grid's lightest load.
CAP_SLEW_NS = 0.05
# Leakage: the DC operating point at a gmin far under the off currents (1e-12 S, ngspice's
# default, carries picoamps across every junction, the size of the off currents themselves).
LEAK_GMIN = 1e-15

# Time an edge is given to settle before the next: the ramp, then a floor, then the load's RC
# (ps per fF), generous for the weakest drive at ss; the bench checks the output settled.
SETTLE_FLOOR_NS = 1.0
SETTLE_PS_PER_FF = {"inv_1": 60.0, "buf_2": 30.0, "rng_dfrtp_1": 60.0}
SETTLED_FRACTION = 0.01          # the output within 1 % of its rail at the end of a window
T_START_NS = 0.05                # the first edge starts here, after the operating point
WINDOW_END_NS = 0.02             # a window ends this long before the next edge's first corner

# The latch: the trip offset is found by bisection as benches/eqlatch.py does (decision = sign of
# V1 - V2 at t_decide, no noise); the arc is then taken from this far on each side of it.
LATCH_DV_UV = 50.0
TRIP_BRACKET_UV = 500.0          # first half-width about the last point's trip; widened x4
TRIP_WIDEN_MAX = 5               # at most 5 widenings: 500 uV * 4**5 = 512 mV
TRIP_RESOLUTION_UV = 0.5         # bisection stops at this bracket width (1 % of LATCH_DV_UV)
TRIP_STEPS_MAX = 40              # and fails past this many steps (the widest bracket takes 21)
LATCH_DECIDE_NS = 3.7            # after EQ reaches 0 V, as the bench's t_decide after EQ falls
LATCH_RUN_NS = 8.0               # a delay run lasts this long after EQ reaches 0 V
LATCH_CAP_OFFSET_MV = 50.0       # EQ's capacitance runs resolve under the bench's forced offset

# ------------------------------------------------------------------------------
# The capture flop
# ------------------------------------------------------------------------------
# Constraint tables: related pin (CLK) transition x constrained pin transition, 3 x 3, the points
# that STA and the arcs check read; pulse widths take the first axis alone.
FLOP_CONSTRAINT_SLEWS_NS = (0.01, 0.15, 0.9)
PUSHOUT_PCT = 10.0               # a constraint holds while CLK-to-Q (or RESET_B-to-Q) stays within this of its far value
GLITCH_PCT = 10.0                # removal: Q must stay within this share of the swing of VGND
FAR_NS = 1.5                     # the far separation that gives each criterion's reference delay
SEARCH_STEP_PS = 16.0            # first step out from a guess; doubled until the boundary is bracketed
SEARCH_NEAR_STEP_PS = 4.0        # the same from a neighbouring table point's result
SEARCH_RESOLUTION_PS = 0.5       # bisection stops at this bracket width; the working side is stated
SEARCH_STEPS_MAX = 24            # and fails past this many runs
FLOP_TMAX_PS = 10.0              # timestep ceiling of every flop run
FLOP_EDGE_NS = 0.05              # transition of the edges that only lead up to a measurement

SIM_OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
# The latch's runs take sim.latch.OPTIONS, which the study shares, and a 2 ps step
LATCH_TMAX_PS = 2.0
# The flop's runs: a looser reltol with a tighter trtol than the logic cells' moves CLK-to-Q by
# 0.1 ps, its transition by 1 % and its energy by 0.1 % (0.07 and 0.3 ns edges, tt), at a third
# of the time a run; trtol 7 with the same reltol puts 6 % on the transition.
FLOP_OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1"


def cells(tname, root=ROOT):
    """The library's cells, full names, from [library] cells of its signoff configuration."""
    path = root / "signoff" / f"{LIBS[tname]}.toml"
    try:
        names = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise CharError(f"{path}: no [library] cells ({e})") from None
    return list(names)
