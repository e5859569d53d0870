# ==============================================================================
# sweep.py
# Alpha sweep of the drawn latch variants, one corner
# ==============================================================================
import argparse
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import spice  # noqa: E402
from sim.latch import OPTIONS, core_devices, eq2, node_caps, offset_subckt  # noqa: E402
from sim.spice import Session, SimError  # noqa: E402

from . import fit as fitting  # noqa: E402
from . import late  # noqa: E402
from .report import POINT_COLUMNS, VARIANT_COLUMNS  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
K_B = 1.380649e-23
GAMMA = 2.0 / 3.0           # channel noise factor of a long-channel device in saturation (L = 0.5 um)
ALPHA_N = 1.0               # the latch paper's noise factor in eq. (3), g_m / g_d0
D_START_V = 50e-6           # t_d starts this far either side of the trip
EQ_EDGE_PS = 20.0
# EQ's edges and every stop time stay off the noise sources' steps (multiples of NT); a step
# that lands on a breakpoint voided runs with 'timestep too small'.
T_FALL_PS = 205.3
DECIDE_FROM_V = 1e-6        # noiseless runs stop once a start this small would have decided
DECIDE_MARGIN = 1.5         # on tau = C / G_m, which leaves out g_ds and the output stage
T_SETTLE_NS = {"tt": 6.0, "ss": 12.0}   # EQ high after the decision, for the reset's energy
BRACKET_V = 20e-3           # trip bisection from -BRACKET_V to +1.05 BRACKET_V
TRIP_STEPS = 15             # 41 mV / 2**15 = 1.3 uV
CTEST_F = 1e-15
TMAX_PS = 2.0               # noiseless t_d and energy runs
BISECT_TMAX_PS = 5.0        # noiseless bisections: a trip moves by a few uV against 2 ps, alike with ctest
NT_MAX_PS = 50.0
NT_PER_TAU = 4              # noise steps a tau at least
DECIDE_TAUS = 3.0           # the noisy runs read the sign this many taus after the slowest t_d
UNDECIDED_V = 0.01
FIT_SIGMA_BAND = 2.0        # a fitted sigma further than this from the estimate earns another round
EXTRA_ROUNDS = 1
VARIANT_TOML = "study/variants_{}.toml"
NAME = re.compile(r"^sarco_([ab])__eqlatch_(core|logic)_a(\d+)$")


class StudyError(Exception):
    """A sweep that cannot finish: a missing input, a failed run or a fit without an answer."""


@dataclass
class Variant:
    cell: str
    flavour: str
    alpha: int
    sub: tuple
    caps: tuple


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def cell_names(tname, root=ROOT):
    path = root / VARIANT_TOML.format(tname)
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as e:
        raise StudyError(f"{path}: no [library] cells ({e})") from None
    if not cells:
        raise StudyError(f"{path}: [library] cells is empty")
    for cell in cells:
        m = NAME.match(cell) if isinstance(cell, str) else None
        if not m or m.group(1) != tname:
            raise StudyError(f"{path}: {cell} is not a variant name sarco_{tname}__eqlatch_FLAVOUR_aALPHA")
    return cells


def load(cell, root=ROOT, flavour=None, alpha=None):
    """A variant's extracted netlist; a library latch names its flavour and alpha."""
    m = NAME.match(cell)
    if m:
        flavour, alpha = m.group(2), int(m.group(3))
    elif flavour is None or alpha is None:
        raise StudyError(f"{cell} is not a variant name sarco_T__eqlatch_FLAVOUR_aALPHA")
    path = root / "build" / "extracted" / f"{cell}.spice"
    try:
        sub = spice.read_subckt(path, cell)
        core_devices(sub)
        caps = node_caps(sub, path)
    except SimError as e:
        raise StudyError(f"{cell}: {e}") from None
    if caps is None:
        raise StudyError(f"{path}: no capacitor, so not an extracted netlist")
    return Variant(cell, flavour, int(alpha), sub, caps)


def ports(v, sub, q):
    nets = {"EQ": "eq", "VGND": "0", "VNB": "0", "VPB": f"vpwr{v}", "VPWR": f"vpwr{v}", "Q": q}
    try:
        return " ".join(nets[p.upper()] for p in sub[1])
    except KeyError as e:
        raise StudyError(f".subckt {sub[0]}: port {e.args[0]} is not one of {' '.join(nets)}") from None


def core_gm(v, sub, prefix):
    """ngspice expressions of G_m = g_mn + g_mp and g_ds of inverter 1 (gate V2), all fingers."""
    gm, gds = [], []
    for i, gate in core_devices(sub):
        if gate == "v2":
            words = sub[2][i][1]
            model = [w for w in words[1:] if "=" not in w][-1]
            device = f"m.{prefix}.{words[0].lower()}.m{model.lower()}"
            gm.append(f"@{device}[gm]")
            gds.append(f"@{device}[gds]")
    return "+".join(gm), "+".join(gds)


def equaliser_gds(v, sub, prefix):
    """ngspice expression of the equaliser's channel conductance: every device between V1 and V2
    with its gate on EQ or EQB, all fingers."""
    terms = []
    for _, words in sub[2]:
        if (words[0][0].lower() in "xm" and len(words) > 4 and words[2].lower() in ("eq", "eqb")
                and {words[1].lower(), words[3].lower()} == {"v1", "v2"}):
            model = [w for w in words[1:] if "=" not in w][-1]
            terms.append(f"@m.{prefix}.{words[0].lower()}.m{model.lower()}[gds]")
    if not terms:
        raise StudyError(f".subckt {sub[0]}: no device between V1 and V2 with its gate on EQ or EQB")
    return "+".join(terms)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def head(title, corner, variants):
    name, process, vdd, temp = corner
    lines = [title,
             "* " + "=" * 78,
             "* study deck, written by study/sweep.py",
             "* " + "=" * 78,
             spice.models(process),
             f".temp {temp}",
             f".param vdd_v={vdd}",
             f"veq eq 0 pulse({vdd} 0 {T_FALL_PS}p {EQ_EDGE_PS}p {EQ_EDGE_PS}p 1 2)"]
    for v, var in enumerate(variants):
        lines.append(f"* {var.cell}")
        lines.append(offset_subckt(var.sub, f"dut{v}").rstrip())
        lines.append(f"vdd{v} vpwr{v} 0 {{vdd_v}}")
        lines.append(f"voff{v} off{v} 0 dc 0")
    return lines


def det_deck(corner, variants):
    lines = head(f"study: one noiseless copy of each latch variant at {corner[0]}", corner, variants)
    for v, var in enumerate(variants):
        lines += [f"e1_{v} g1_{v} v2_{v} off{v} 0 0.5",
                  f"e2_{v} g2_{v} v1_{v} off{v} 0 -0.5",
                  f"ct{v} v2_{v} 0 0",
                  f"vh1_{v} h1_{v} 0 dc 0 ac 1",
                  f"vh2_{v} h2_{v} 0 dc 0 ac 0",
                  f"rh1_{v} v1_{v} h1_{v} 1e15",
                  f"rh2_{v} v2_{v} h2_{v} 1e15",
                  f"x{v} {ports(v, var.sub, f'q{v}')} v1_{v} v2_{v} g1_{v} g2_{v} dut{v}",
                  f".nodeset v(v1_{v})={corner[2] / 2} v(v2_{v})={corner[2] / 2}"]
    lines += [f".option noinit {OPTIONS.replace(' trtol=0.15', '')}", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, variants, copies, rms_v, nt_s):
    """copies latches of each variant, each gate in series with its offset and its own source."""
    lines = head(f"study: {copies} noisy copies of each latch variant at {corner[0]}", corner, variants)
    for v, var in enumerate(variants):
        for k in range(copies):
            n = f"{v}_{k}"
            lines += [f"e1_{n} g1_{n} n1_{n} off{v} 0 0.5",
                      f"vn1_{n} n1_{n} v2_{n} dc 0 trrandom(2 {nt_s:.6g} 0 {rms_v[v]:.6g} 0)",
                      f"e2_{n} g2_{n} n2_{n} off{v} 0 -0.5",
                      f"vn2_{n} n2_{n} v1_{n} dc 0 trrandom(2 {nt_s:.6g} 0 {rms_v[v]:.6g} 0)",
                      f"x{n} {ports(v, var.sub, f'q{n}')} v1_{n} v2_{n} g1_{n} g2_{n} dut{v}",
                      f".nodeset v(v1_{n})={corner[2] / 2} v(v2_{n})={corner[2] / 2}",
                      f".save v1_{n} v2_{n}"]
    lines += [f".option noinit {OPTIONS.replace(' trtol=0.15', '')}", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Noiseless runs
# ------------------------------------------------------------------------------
def final_differences(session, nodes):
    """V1 - V2 at the last time point, for each (v1, v2) node name pair, in order."""
    out = []
    for start in range(0, len(nodes), 40):
        chunk = nodes[start:start + 40]
        names = [f"d_{a}" for a, _ in chunk]
        commands = ["let n_last = length(time) - 1"]
        commands += [f"let {name} = {a}[n_last] - {b}[n_last]" for name, (a, b) in zip(names, chunk)]
        found = session.values(commands + ["print " + " ".join(names)])
        missing = [name for name in names if name not in found]
        if missing:
            raise StudyError(f"no value printed for {', '.join(missing[:3])}")
        out += [found[name] for name in names]
    return out


def set_offsets(session, offsets, prefix="voff"):
    session.send([f"alter {prefix}{v} dc = {x:.9g}" for v, x in enumerate(offsets)])


def bisect_trip(session, variants, stop_s, log):
    """Trip offset of each variant, noise off: the offset where the decision changes sign."""
    count = len(variants)
    active = range(count)
    lo = [-BRACKET_V] * count
    hi = [1.05 * BRACKET_V] * count
    nodes = [(f"v1_{v}", f"v2_{v}") for v in active]
    signs = {}
    for end, offsets in (("lo", lo), ("hi", hi)):
        set_offsets(session, offsets)
        session.tran(1e-12, stop_s, BISECT_TMAX_PS * 1e-12)
        signs[end] = dict(zip(active, final_differences(session, nodes)))
        session.send(["destroy all"])
    for v in active:
        # a positive offset drives V1 down
        if not (signs["lo"][v] > 0 > signs["hi"][v]):
            raise StudyError(f"{variants[v].cell}: offsets {lo[v] * 1e3:g} and {hi[v] * 1e3:g} mV do not give opposite "
                             f"decisions (V1 - V2 = {signs['lo'][v]:.3g}, {signs['hi'][v]:.3g} V)")
    undecided = 0
    for _ in range(TRIP_STEPS):
        mid = [(a + b) / 2 for a, b in zip(lo, hi)]
        set_offsets(session, mid)
        session.tran(1e-12, stop_s, BISECT_TMAX_PS * 1e-12)
        diffs = final_differences(session, nodes)
        session.send(["destroy all"])
        for v, d in zip(active, diffs):
            undecided += abs(d) < UNDECIDED_V
            if d > 0:
                lo[v] = mid[v]
            else:
                hi[v] = mid[v]
    log(f"trip bisection: {TRIP_STEPS} steps, {undecided} decisions under {UNDECIDED_V * 1e3:g} mV at the stop")
    return {v: (lo[v] + hi[v]) / 2 for v in active}


def operating_point(session, variants, vdd):
    """V_S, G_m, g_ds and the supply current with EQ high; C and Cc with EQ low, nodes held at V_S."""
    commands = ["op"]
    for v, var in enumerate(variants):
        gm, gds = core_gm(v, var.sub, f"x{v}")
        commands += [f"let vs_{v} = v(v1_{v})", f"let vd_{v} = v(v1_{v}) - v(v2_{v})", f"let gm_{v} = {gm}",
                     f"let gds_{v} = {gds}", f"let geq_{v} = {equaliser_gds(v, var.sub, f'x{v}')}",
                     f"let is_{v} = -i(vdd{v})", f"let qv_{v} = v(q{v})"]
    names = [f"{k}_{v}" for v in range(len(variants)) for k in ("vs", "vd", "gm", "gds", "geq", "is", "qv")]
    found = print_values(session, commands, names)
    session.send(["destroy all"])
    out = []
    for v, var in enumerate(variants):
        if abs(found[f"vd_{v}"]) > 1e-3:
            raise StudyError(f"{var.cell}: the operating point with EQ high has V1 - V2 = {found[f'vd_{v}']:.3g} V, "
                             f"not the equalised state")
        # The equalised state holds while the equaliser's conductance, on both nodes, beats the
        # loop's net gain: 2 g_eq > G_m - g_ds.
        hold = 2 * found[f"geq_{v}"] / (found[f"gm_{v}"] - found[f"gds_{v}"])
        out.append({"vs_v": found[f"vs_{v}"], "gm_s": found[f"gm_{v}"], "gds_s": found[f"gds_{v}"],
                    "geq_s": found[f"geq_{v}"], "hold": hold, "istatic_a": found[f"is_{v}"],
                    "q_eq": q_level(found[f"qv_{v}"], vdd, var.cell)})

    # C and Cc at the operating point
    hold = [f"alter @veq[pulse] = [ 0 0 1 1e-12 1e-12 1 2 ]"]
    for v, op in enumerate(out):
        hold += [f"alter rh1_{v} resistance = 1e-3", f"alter rh2_{v} resistance = 1e-3",
                 f"alter vh1_{v} dc = {op['vs_v']:.9g}", f"alter vh2_{v} dc = {op['vs_v']:.9g}"]
    session.send(hold + ["ac lin 1 1e6 1e6"])
    commands = ["let w_ac = 2*pi*real(frequency)"]
    for v in range(len(variants)):
        commands += [f"let ct_{v} = -imag(i(vh1_{v}))/w_ac", f"let cc_{v} = imag(i(vh2_{v}))/w_ac"]
    names = [f"{k}_{v}" for v in range(len(variants)) for k in ("ct", "cc")]
    found = print_values(session, commands, names)
    release = [f"alter @veq[pulse] = [ {vdd} 0 {T_FALL_PS * 1e-12:.6g} {EQ_EDGE_PS * 1e-12:.6g} "
               f"{EQ_EDGE_PS * 1e-12:.6g} 1 2 ]", "destroy all"]
    for v in range(len(variants)):
        release += [f"alter rh1_{v} resistance = 1e15", f"alter rh2_{v} resistance = 1e15",
                    f"alter vh1_{v} dc = 0", f"alter vh2_{v} dc = 0"]
    session.send(release)
    for v, op in enumerate(out):
        op["ctot_f"], op["cc_f"] = found[f"ct_{v}"], found[f"cc_{v}"]
        if not op["ctot_f"] > 0:
            raise StudyError(f"{variants[v].cell}: C(V1) = {op['ctot_f']:.3g} F from the AC run")
    return out


def q_level(q_v, vdd, cell):
    """Q's logic level with EQ high, which a late bit reads as."""
    if q_v > 0.9 * vdd:
        return 1
    if q_v < 0.1 * vdd:
        return 0
    raise StudyError(f"{cell}: Q stands at {q_v:.3g} V with EQ high, at neither rail")


def print_values(session, commands, names):
    found = {}
    for start in range(0, len(names), 40):
        chunk = names[start:start + 40]
        found.update(session.values((commands if start == 0 else []) + ["print " + " ".join(chunk)]))
    missing = [n for n in names if n not in found]
    if missing:
        raise StudyError(f"ngspice printed no value for {', '.join(missing[:4])}")
    return found


def decisions_and_energy(session, variants, trips, vdd, process, ops, t_low):
    """t_d from trip + 50 uV (V1 falls) and trip - 50 uV (V1 rises); the energy of the decision
    and of EQ's reset, less the standing current while EQ is high."""
    t_rise = T_FALL_PS * 1e-12 + EQ_EDGE_PS * 1e-12 + t_low
    t_stop = t_rise + EQ_EDGE_PS * 1e-12 + T_SETTLE_NS[process] * 1e-9
    t_mid_rise = t_rise + EQ_EDGE_PS * 0.5e-12
    t0 = T_FALL_PS * 1e-12
    session.send([f"alter @veq[pulse] = [ {vdd} 0 {t0:.6g} {EQ_EDGE_PS * 1e-12:.6g} {EQ_EDGE_PS * 1e-12:.6g} "
                  f"{t_low:.6g} 1 ]"])
    active = range(len(variants))
    out = {v: {} for v in active}
    for sign, key in ((1, "pos"), (-1, "neg")):
        set_offsets(session, [trips[v] + sign * D_START_V for v in active])
        session.tran(1e-12, t_stop, TMAX_PS * 1e-12)
        commands = []
        for v in active:
            edge = "fall" if sign > 0 else "rise"
            target = -vdd / 3 if sign > 0 else vdd / 3
            commands += [f"let vd_{v} = v(v1_{v}) - v(v2_{v})",
                         f"meas tran td_{v} trig v(eq) val={vdd / 2:.6g} fall=1 targ vd_{v} val={target:.6g} {edge}=1",
                         f"meas tran q_{v} integ i(vdd{v}) from={t0:.6g} to={t_stop:.6g}"]
            if sign > 0:
                commands += [f"let cm_{v} = (v(v1_{v}) + v(v2_{v}))/2",
                             f"meas tran vo_{v} find cm_{v} at={t0 + EQ_EDGE_PS * 1e-12:.6g}"]
        names = [f"{k}_{v}" for v in active for k in (("td", "q", "vo") if sign > 0 else ("td", "q"))]
        found = print_values(session, commands, names)
        session.send(["destroy all"])
        for v in active:
            out[v][f"td_{key}_s"] = found[f"td_{v}"]
            standing = ops[v]["istatic_a"] * (t_stop - t_mid_rise)
            out[v][f"energy_{key}_j"] = vdd * (-found[f"q_{v}"] - standing)
            if sign > 0:
                out[v]["vout0_v"] = found[f"vo_{v}"]
    session.send([f"alter @veq[pulse] = [ {vdd} 0 {t0:.6g} {EQ_EDGE_PS * 1e-12:.6g} {EQ_EDGE_PS * 1e-12:.6g} 1 2 ]"])
    return out


# ------------------------------------------------------------------------------
# Noisy runs
# ------------------------------------------------------------------------------
def noise_step(taus_s):
    """The noise sources' step: a quarter of the shortest tau at most, on a 5 ps grid."""
    nt = min(NT_MAX_PS, math.floor(min(taus_s) * 1e12 / NT_PER_TAU / 5) * 5)
    if nt < 5:
        raise StudyError(f"the shortest tau, {min(taus_s) * 1e12:.1f} ps, leaves no noise step of 5 ps or more")
    return nt * 1e-12


def off_grid(t_s, nt_s):
    """The first middle of a noise step at or after t."""
    return (math.ceil(t_s / nt_s - 0.5) + 0.5) * nt_s


def count_ones(session, variants, copies):
    """Per variant, the copies whose V1 ends above V2 (Q = 1), and the undecided ones."""
    nodes = [(f"v1_{v}_{k}", f"v2_{v}_{k}") for v in range(len(variants)) for k in range(copies)]
    diffs = final_differences(session, nodes)
    ones, undecided = [], []
    for v in range(len(variants)):
        mine = diffs[v * copies:(v + 1) * copies]
        ones.append(sum(d > 0 for d in mine))
        undecided.append(sum(abs(d) < UNDECIDED_V for d in mine))
    return ones, undecided


def noisy_variant(session, folder, corner, var, row, copies, bisect_steps, log, write, run, seed):
    """sigma of one variant: its copies in one deck, a bisection to the 50 % point, then about 1 and 2
    sigma either side (sigma first from eq. (3)); the fit and the count of transients."""
    tau = row["tau_ps"] * 1e-12
    nt = noise_step([tau])
    rms = math.sqrt(row["psd_v2hz"] / (2 * nt))
    row["nt_ps"], row["noise_rms_mv"] = nt * 1e12, rms * 1e3
    stop = off_grid(T_FALL_PS * 1e-12 + EQ_EDGE_PS * 1e-12 + row["_td_s"] + DECIDE_TAUS * tau, nt)
    deck = f"noise_{var.cell}.sp"
    (folder / deck).write_text(noise_deck(corner, [var], copies, [rms], nt))
    session.send([f"source {deck}"])
    data, count = [], 0

    def noisy(offset, phase):
        nonlocal count
        set_offsets(session, [offset])
        session.tran(1e-12, stop, nt)
        count += 1
        ones, undecided = count_ones(session, [var], copies)
        session.send(["destroy all"])
        data.append((offset, ones[0], copies))
        write(run, row["template"], row["corner"], var.cell, var.flavour, var.alpha, phase, f"{offset * 1e6:.3f}",
              ones[0], copies, seed, undecided[0])
        return ones[0]

    sigma0 = row["sigma_est_uv"] * 1e-6
    lo, hi = row["trip_uv"] * 1e-6 - 2 * sigma0, row["trip_uv"] * 1e-6 + 2 * sigma0
    for _ in range(bisect_steps):
        mid = (lo + hi) / 2
        if 2 * noisy(mid, "bisect") > copies:
            lo = mid
        else:
            hi = mid
    centre = (lo + hi) / 2
    for k in (-2, -1, 1, 2):
        noisy(centre + k * sigma0, "sigma")
    for round_ in range(EXTRA_ROUNDS + 1):
        try:
            fit, error = fitting.fit(data), None
        except fitting.FitError as e:
            fit, error = None, str(e)
        if fit and 1 / FIT_SIGMA_BAND < fit.sigma_v / sigma0 < FIT_SIGMA_BAND or round_ == EXTRA_ROUNDS:
            break
        mu, sigma = (fit.mu_v, fit.sigma_v) if fit else (centre, 2 * sigma0)
        log(f"{var.cell}: another round at {mu * 1e6:.0f} uV, sigma {sigma * 1e6:.0f} uV")
        for k in (-2, -1, 1, 2):
            noisy(mu + k * sigma, "refine")
    session.send(["remcirc"])
    log(f"{var.cell}: noise step {nt * 1e12:g} ps, stop {stop * 1e9:.3f} ns, {count} transients of {copies} copies")
    if fit is None:
        raise StudyError(f"{var.cell}: the fit failed: {error}")
    return fit, count


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
def run_name(mode, root=ROOT):
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        rev, dirty = "no git", ""
    return f"{mode} of {rev}{' with changes' if dirty else ''}"


FAILED_COLUMNS = ("run", "template", "corner", "cell", "flavour", "alpha", "vs_v", "gm_us", "gds_us", "geq_us",
                  "hold", "reason")


def run_corner(tname, corner, cells, copies, seed, folder, out_dir, mode, bisect_steps, root=ROOT):
    """Sweep one corner in one ngspice session; writes the corner's CSVs; returns its totals.
    cells are variant names or (library cell, flavour, alpha)."""
    start = time.monotonic()
    name, process, vdd, temp = corner
    variants = [load(c, root) if isinstance(c, str) else load(c[0], root, c[1], c[2]) for c in cells]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = run_name(mode, root)
    notes = open(folder / "sweep.txt", "w")

    def log(text):
        notes.write(text + "\n")
        notes.flush()

    (folder / "det.sp").write_text(det_deck(corner, variants))
    points_path = out_dir / f"points_{name}.csv"
    with Session(folder, "session", seed) as session, open(points_path, "w", newline="") as points_file:
        points = csv.writer(points_file)
        points.writerow(list(POINT_COLUMNS) + ["undecided"])
        session.send(["source det.sp"])
        ops = operating_point(session, variants, vdd)

        # Variants whose equaliser cannot hold V1 = V2 have no EQ start to measure from
        active = [v for v, op in enumerate(ops) if op["hold"] >= 1]
        with open(out_dir / f"failed_{name}.csv", "w", newline="") as f:
            writer = csv.writer(f)
            writer.writerow(FAILED_COLUMNS)
            for v, op in enumerate(ops):
                if v not in active:
                    var = variants[v]
                    writer.writerow([run, tname, name, var.cell, var.flavour, var.alpha, format_value(op["vs_v"]),
                                     format_value(op["gm_s"] * 1e6), format_value(op["gds_s"] * 1e6),
                                     format_value(op["geq_s"] * 1e6), format_value(op["hold"]),
                                     "EQ high does not hold V1 = V2: 2 g_eq < G_m - g_ds"])
        log("not equalised: " + (", ".join(f"{variants[v].cell} (hold {ops[v]['hold']:.2f})"
                                         for v in range(len(variants)) if v not in active) or "none"))
        if not active:
            raise StudyError("no variant holds the equalised state with EQ high")

        taus = [(ops[v]["ctot_f"] + ops[v]["cc_f"]) / ops[v]["gm_s"] for v in active]
        t_low = DECIDE_MARGIN * max(taus) * math.log(vdd / 3 / DECIDE_FROM_V)
        t_decide = T_FALL_PS * 1e-12 + EQ_EDGE_PS * 1e-12 + t_low
        log(f"noiseless runs: EQ low for {t_low * 1e9:.2f} ns")

        # The equalised variants alone from here, in a deck of their own
        held = [variants[v] for v in active]
        (folder / "det_held.sp").write_text(det_deck(corner, held))
        session.send(["remcirc", "source det_held.sp"])
        index = list(range(len(held)))
        held_ops = [ops[v] for v in active]
        trips = bisect_trip(session, held, t_decide, log)
        timing = decisions_and_energy(session, held, trips, vdd, process, held_ops, t_low)
        session.send([f"alter ct{v} c = {CTEST_F:.6g}" for v in index])
        trips_ct = bisect_trip(session, held, t_decide, log)
        session.send(["remcirc"])

        # Figures of the noiseless copy
        kelvin = temp + 273.15
        rows = []
        for v in index:
            var, op, t = held[v], held_ops[v], timing[v]
            c = op["ctot_f"] - op["cc_f"]
            c_diff = op["ctot_f"] + op["cc_f"]
            tau = c_diff / op["gm_s"]
            psd = 4 * K_B * kelvin * GAMMA / (ALPHA_N * op["gm_s"])
            td = max(t["td_pos_s"], t["td_neg_s"])
            rows.append({
                "run": run, "template": tname, "corner": name, "cell": var.cell, "flavour": var.flavour,
                "alpha": var.alpha, "vs_v": op["vs_v"], "gm_us": op["gm_s"] * 1e6, "gds_us": op["gds_s"] * 1e6,
                "ctot_ff": op["ctot_f"] * 1e15, "cc_ff": op["cc_f"] * 1e15, "c_ff": c_diff * 1e15,
                "vout0_v": t["vout0_v"], "q_eq": op["q_eq"], "gamma": GAMMA, "alpha_n": ALPHA_N, "psd_v2hz": psd,
                "sigma_est_uv": math.sqrt(2 * K_B * kelvin * GAMMA / (ALPHA_N * c_diff)) * 1e6,
                "trip_uv": trips[v] * 1e6, "td_pos_ps": t["td_pos_s"] * 1e12, "td_neg_ps": t["td_neg_s"] * 1e12,
                "tau_ps": tau * 1e12, "td_hand_ps": tau * math.log(vdd / 3 / D_START_V) * 1e12,
                "energy_fj": max(t["energy_pos_j"], t["energy_neg_j"]) * 1e15,
                "istatic_ua": op["istatic_a"] * 1e6,
                "offset_per_ff_uv": (trips[v] - trips_ct[v]) * 1e6,
                "eq2_per_ff_uv": eq2(CTEST_F, c, op["cc_f"], t["vout0_v"], op["vs_v"]) * 1e6,
                "dc_ff": (var.caps[1] - var.caps[0]) * 1e15, "hold": op["hold"], "geq_us": op["geq_s"] * 1e6,
                "_td_s": td, "_tau_td_s": td / math.log(vdd / 3 / D_START_V)})
            rows[-1]["offset_dc_uv"] = rows[-1]["offset_per_ff_uv"] * rows[-1]["dc_ff"]
        log("noiseless: " + ", ".join(f"{r['cell']} trip {r['trip_uv']:.1f} uV t_d {r['_td_s'] * 1e12:.0f} ps"
                                      for r in rows))

        # Noisy copies, one deck a variant, each loaded once and run to its own decision time
        fits, transients = [], 0
        for v, r in zip(index, rows):
            fit, count = noisy_variant(session, folder, corner, held[v], r, copies, bisect_steps, log,
                                       lambda *row: (points.writerow(row), points_file.flush()), run, seed)
            fits.append(fit)
            transients += count
        session_transients = session.transients

    # Late bits and the variants' CSV
    wall = time.monotonic() - start
    variants_path = out_dir / f"variants_{name}.csv"
    with open(variants_path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(VARIANT_COLUMNS + ("hold", "geq_us"))
        for v, r in enumerate(rows):
            fit = fits[v]
            bits = late.summary(r["trip_uv"] * 1e-6, fit.sigma_v, r["_tau_td_s"], late_reads=r["q_eq"])
            r.update(mu_uv=fit.mu_v * 1e6, sigma_uv=fit.sigma_v * 1e6, sigma_se_uv=fit.sigma_se_v * 1e6,
                     p_late=bits["p_late"], p1=bits["p1"], hmin=bits["hmin"], t_extra_ps=bits["t_extra_s"] * 1e12,
                     p_late_long=bits["p_late_long"], p1_long=bits["p1_long"], hmin_long=bits["hmin_long"],
                     copies=copies, transients=session_transients, wall_s=round(wall, 1))
            writer.writerow([format_value(r[c]) for c in VARIANT_COLUMNS + ("hold", "geq_us")])
    log(f"wall {wall:.1f} s, {session_transients} transients in the session")
    notes.close()
    return {"corner": name, "variants": len(variants), "equalised": len(rows), "transients": session_transients,
            "noisy": transients, "wall_s": wall}


def format_value(x):
    if isinstance(x, float):
        return f"{x:.6g}"
    return str(x)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
# With three bisection steps the sweep took 124 min (tt) and 174 min (ss) a corner, over its 2 h,
# so it takes two, as the reduced sweep: the bracket then ends sigma wide, as the first estimate.
MODES = {
    # mode: copies, bisection steps, cells (None: every variant of the template)
    "sweep":   (100, 2, None),
    "reduced": (20, 2, "library"),
}
CHOICE = "study/choice.toml"


def library_latches(tname, root=ROOT):
    """rng_eqlatch_1 and rng_eqlatch_s of the library, with their flavour and alpha."""
    path = root / CHOICE
    try:
        choice = tomllib.loads(path.read_text())
        flavour, alpha = choice["flavour"], int(choice["alpha"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError, TypeError) as e:
        raise StudyError(f"{path}: no flavour and alpha of rng_eqlatch_s ({e})") from None
    return [(f"sarco_{tname}__rng_eqlatch_1", "core", 1), (f"sarco_{tname}__rng_eqlatch_s", flavour, alpha)]


def study_job(args):
    """One corner's session in a worker: (totals, None) or (None, error text)."""
    tname, corner, cells, copies, seed, mode, steps, root = args
    out = Path(root) / "build" / "study" / tname / ("" if mode == "sweep" else mode)
    try:
        return run_corner(tname, corner, cells, copies, seed, out / f"session_{corner[0]}", out, mode, steps,
                          Path(root)), None
    except (StudyError, SimError, fitting.FitError, late.LateError) as e:
        return None, f"study {mode} {tname} {corner[0]}: {e}"


def jobs(tname, mode, root=ROOT, seed=1):
    copies, steps, chosen = MODES[mode]
    cells = cell_names(tname, root) if chosen is None else library_latches(tname, root)
    corners = spice.corners(tname, root)
    return [(tname, corner, cells, copies, seed + k, mode, steps, str(root)) for k, corner in enumerate(corners)]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m study.sweep")
    ap.add_argument("-T", "--template", default="b", choices=["a", "b"])
    ap.add_argument("--mode", default="sweep", choices=sorted(MODES))
    ap.add_argument("--jobs", type=int, default=2, help="worker processes, one ngspice session each")
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args(argv)
    start = time.monotonic()
    try:
        work = jobs(a.template, a.mode, ROOT, a.seed)
    except (StudyError, SimError) as e:
        print(f"study: {e}", file=sys.stderr)
        return 1
    errors, done = [], []
    with ProcessPoolExecutor(max_workers=a.jobs) as pool:
        for result, error in pool.map(study_job, work):
            (errors.append(error) if error else done.append(result))
    print("| corner | variants | equalised | transients | wall_s | core_min |")
    print("|---|---|---|---|---|---|")
    for r in done:
        print(f"| {r['corner']} | {r['variants']} | {r['equalised']} | {r['transients']} | {r['wall_s']:.0f} "
              f"| {r['wall_s'] / 60:.1f} |")
    total = sum(r["wall_s"] for r in done) / 60
    print(f"study {a.mode}: {time.monotonic() - start:.0f} s wall, {total:.1f} core-minutes on {a.jobs} workers")
    for e in errors:
        print(f"study: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
