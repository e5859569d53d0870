# ==============================================================================
# dfrtp.py
# Testbench of the capture flop, schematic and signoff
# ==============================================================================

import argparse
import json
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sim import spice
from sim.spice import SimError

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "benches" / "dfrtp"
CELL = "rng_dfrtp_1"

# Testbench settings, filled into both decks
SETTINGS = {
    "load_ff":        6.0,
    "slew_ps":        40.0,     # 20-80 % of every input edge
    "t_clk_ns":       1.2,      # CLK's edge under test crosses VPWR/2 here
    "after_clk_ns":   4.0,      # a timing run lasts this long past it
    "far_ps":         300.0,    # D this far ahead of CLK gives the reference CLK-to-Q
    "setup_pct":      10.0,     # setup: CLK-to-Q at most this much over the reference
    "sep_lo_ps":      -150.0,   # never captured
    "sep_hi_ps":      250.0,    # always captured; the bracket is off centre so that no step tries 0
    "n_setup":        12,       # 450 ps / 2**12 = 0.11 ps
    "n_meta":         44,       # 400 ps / 2**44 = 2e-11 ps, under the numerical floor
    "del_max_ps":     1.0,      # CLK-to-Q points from 1 ps past the metastable point
    "tau_per_decade": 2,
    "n_tau":          19,       # down to 1e-9 ps
    "fit_max_ps":     1e-4,     # the fit of tau takes points from here ...
    "fit_min_ps":     1e-9,     # ... to here, where CLK-to-Q follows tau ln(1/dt)
    "fit_rms_max_pct": 2.0,     # of tau; a larger scatter about the fit fails
    "sep_margin":     40,       # the smallest separation over the bisection's final width
    "tstep_ps":       1.0,
    "tmax_ps":        2.0,
    "tstop_f_ns":     19.5,     # the function sequence
    "dc_step_mv":     1.0,
    "f_ac_hz":        1e9,      # the loop's capacitances, read above the slave's pole
    "r_on_ohm":       1e-3,
    "r_off_ohm":      1e15,
}
# The loop's capacitances are read at 1 GHz. Lower, the slave's first stage, near its own trip
# point at MB's metastable voltage, multiplies its gate-drain capacitance onto MB through a pole
# near 100 MHz (C(MB) 6.0 fF at 1 MHz, 3.6 fF at 1 GHz, tt), which the loop does not see while it
# regenerates in tens of ps. The stack nodes next to the loop's devices act above 10 GHz.

# Signoff's bench on the extracted cell (--figures meta)
# It runs inside signoff's spec stage, whose time is mostly spent, so it skips the function
# sequence and the setup searches and takes 5 CLK-to-Q points from 0.1 to 0.001 ps instead of 19
# from 1 to 1e-9 ps. The bisection then needs 24 steps instead of 44, and Q is read 3 ns after CLK
# instead of 4 ns, which still covers the slowest bisection run at ss (tau 127 ps). About 30 runs
# remain, 30 to 40 s a corner. On template B's extracted cell the shorter fit gives tau 2 % lower
# at tt and 1 % lower at ss than the deeper one, and T_w 28 % and 13 % wider, both pessimistic.
META = dict(
    SETTINGS,
    after_clk_ns=3.0,
    n_meta=24,          # 400 ps / 2**24 = 2.4e-5 ps
    del_max_ps=0.1,
    n_tau=5,
    fit_max_ps=0.1,
    fit_min_ps=1e-3,
)

# Tight tolerances, because the metastable point is bisected far below a femtosecond. chgtol stays
# at its default, since a smaller one made ngspice stop runs early without a message. Every run's
# end time is checked for that reason.
OPTIONS = "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9"
# The master loop's inverting pairs, found by net: the NAND's pair has gate M and a drain on MB,
# the feedback's pair gate MB and a drain on MFN or MFP. Extraction renumbers devices and may swap
# drain and source, so names and terminal order are not used.
LOOP = {"forward": ("m", ("mb",)), "feedback": ("mb", ("mfn", "mfp"))}
PORTS = ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")

FUNCTION = (
    "f_q_reset_max_v", "f_q_cap1_v", "f_tcq_rise_s", "f_q_held_min_v", "f_q_cap0_v", "f_tcq_fall_s",
    "f_q_cap1b_v", "f_trq_high_s", "f_q_clr_high_max_v", "f_q_cap1c_v", "f_trq_low_s",
    "f_q_clr_low_max_v", "f_q_cap1d_v",
)
REGENERATION = (
    "sep_meta_ps", "sep_meta_width_ps", "sep_meta_lo_ps", "vm_v", "vmb_v", "gm_fwd_s", "gm_fb_s",
    "y11_re", "y11_im", "y21_re", "y21_im", "y12_re", "y12_im", "y22_re", "y22_im", "short_runs",
)
RAW = ("tcq_far_1", "setup_ps_1", "tcq_far_0", "setup_ps_0") + REGENERATION
RAW_META = ("tcq_far_1",) + REGENERATION
# Each check: (name, measure, high or low, what it shows)
CHECKS = (
    ("reset_at_start", "f_q_reset_max_v", "low", "RESET_B low from t = 0 clears Q"),
    ("capture_1", "f_q_cap1_v", "high", "D = 1 captured at CLK's rise (2 ns)"),
    ("held", "f_q_held_min_v", "high", "Q held while D toggles with CLK high and low"),
    ("capture_0", "f_q_cap0_v", "low", "D = 0 captured at CLK's rise (6 ns)"),
    ("capture_1_again", "f_q_cap1b_v", "high", "D = 1 captured (10 ns)"),
    ("clear_clk_high", "f_q_clr_high_max_v", "low", "RESET_B clears Q with CLK high, Q stays 0 after release"),
    ("capture_after_clear", "f_q_cap1c_v", "high", "D = 1 captured after the clear (14 ns)"),
    ("clear_clk_low", "f_q_clr_low_max_v", "low", "RESET_B clears Q with CLK low, Q stays 0 after release"),
    ("capture_after_clear_low", "f_q_cap1d_v", "high", "D = 1 captured after the clear (18 ns)"),
)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def values(settings, corner, models, dut, subckt, loop):
    """The decks' fill for one corner: (name, process, vdd, temp) from sim.spice.corners."""
    name, _, vdd, temp = corner
    s = settings
    t_clk = s["t_clk_ns"] * 1e-9
    tstop_t = t_clk + s["after_clk_ns"] * 1e-9
    v = dict(s)
    v.update({
        "corner": name, "models": models, "dut": str(dut), "cell": subckt,
        "temp_c": temp, "vdd_v": vdd, "vhalf_v": vdd / 2, "options": OPTIONS,
        # a PWL ramp is 0-100 %, a tanh edge has a 20-80 % time of 2 atanh(0.6) times its constant
        "ramp_ps": s["slew_ps"] / 0.6,
        "edge_ps": s["slew_ps"] / (2 * math.atanh(0.6)),
        "t_clk_s": t_clk, "tstop_t_s": tstop_t, "t_read_s": t_clk + read_delay(s),
        "tstop_f_s": s["tstop_f_ns"] * 1e-9,
        "tstep_s": s["tstep_ps"] * 1e-12, "tmax_s": s["tmax_ps"] * 1e-12,
        "dc_lo_v": 0.1, "dc_hi_v": vdd - 0.1, "dc_step_v": s["dc_step_mv"] * 1e-3,
        "gm_fwd": gm_sum(loop["forward"]), "gm_fb": gm_sum(loop["feedback"]),
    })
    return v


def read_delay(settings):
    """Q is read this long after CLK's edge in the timing runs, in seconds."""
    return settings["after_clk_ns"] * 1e-9 - 10e-12


def gm_sum(devices):
    """gm of a pair of the operating-point copy, as an ngspice expression.

    devices: (instance, model) of the kit's fets, each a subcircuit around one BSIM4 instance.
    """
    return " + ".join(f"@m.xop.{name}.m{model}[gm]" for name, model in devices)


def read_cell(path, cell=None):
    """The flop's .subckt from a CDL or an extracted netlist, with its ports in the bench's order."""
    sub = spice.read_subckt(path, cell)
    if tuple(p.upper() for p in sub[1]) != PORTS:
        raise SimError(f"{path}: .subckt {sub[0]} has ports {' '.join(sub[1])}, "
                       f"the bench wires {' '.join(PORTS)}")
    return sub


def loop_devices(sub, path="netlist"):
    """The master loop's fets, by net: {'forward': [(instance, model)], 'feedback': [...]}.

    Each pair must hold an nfet and a pfet. Fingers of one device all count.
    """
    nets = spice.all_nets(sub)
    for net in ("m", "mb"):
        if net not in nets:
            raise SimError(f"{path}: no net {net.upper()} in .subckt {sub[0]}")
    found = {group: [] for group in LOOP}
    for _, words in sub[2]:
        if words[0][0].lower() != "x":
            continue
        terminals = [w.lower() for w in spice.nets(words)]
        if len(terminals) != 4:
            continue
        drain, gate, source = terminals[:3]
        model = [w for w in words[1:] if "=" not in w][-1].lower()
        for group, (gate_net, drain_nets) in LOOP.items():
            if gate == gate_net and {drain, source} & set(drain_nets):
                found[group].append((words[0].lower(), model))
    for group, devices in found.items():
        kinds = {"n" if "nfet" in model else "p" if "pfet" in model else "?" for _, model in devices}
        if kinds != {"n", "p"}:
            gate_net, drain_nets = LOOP[group]
            names = ", ".join(name for name, _ in devices) or "none"
            raise SimError(f"{path}: the master loop's {group} pair (gate {gate_net.upper()}, drain on "
                           f"{' or '.join(n.upper() for n in drain_nets)}) needs an nfet and a pfet, "
                           f"found {names}")
    return found


def write_decks(work, decks, fill_values):
    """Fill the regeneration runs into each deck and write the decks and timing.sp into work."""
    fill_values = dict(fill_values)
    fill_values["regeneration"] = spice.fill((HERE / "regeneration.sp").read_text(), fill_values,
                                             "regeneration.sp")
    for deck in (*decks, "timing.sp"):
        (work / deck).write_text(spice.fill((HERE / deck).read_text(), fill_values, deck))


def parse_log(text, names=RAW, function=FUNCTION):
    """The function measures and the 'raw:' values of an ngspice log."""
    found = spice.raw_values(text, names)
    for m in re.finditer(r"^(f_\w+)\s+=\s+(\S+)", text, re.M):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            raise SimError(f"ngspice log: {m.group(1)} = {m.group(2)!r} is not a number") from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise SimError(f"ngspice log: {name} = {value}")
    missing = [n for n in function if n not in found]
    if missing:
        raise SimError(f"ngspice log: no value for {', '.join(missing)}")
    if found["short_runs"]:
        raise SimError(f"{found['short_runs']:g} transient runs stopped before their end")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tau_fit(points, lo_ps, hi_ps):
    """tau and t0 of CLK-to-Q = t0 - tau ln(dt) over the points with dt in [lo_ps, hi_ps].

    points: (dt in ps, CLK-to-Q in s). Returns (tau_s, t0_s, rms_s, count).
    """
    used = [(math.log(d * 1e-12), t) for d, t in points if lo_ps <= d <= hi_ps]
    if len(used) < 3:
        raise SimError(f"only {len(used)} CLK-to-Q points between {lo_ps:g} and {hi_ps:g} ps")
    n = len(used)
    mx = sum(x for x, _ in used) / n
    my = sum(y for _, y in used) / n
    sxx = sum((x - mx) ** 2 for x, _ in used)
    slope = sum((x - mx) * (y - my) for x, y in used) / sxx
    t0 = my - slope * mx
    rms = math.sqrt(sum((y - t0 - slope * x) ** 2 for x, y in used) / n)
    return -slope, t0, rms, n


def check_scatter(tau, rms, settings):
    """CLK-to-Q must follow the fit within fit_rms_max_pct of tau."""
    if rms > settings["fit_rms_max_pct"] / 100 * tau:
        raise SimError(f"CLK-to-Q does not follow t0 - tau ln(dt): rms {rms * 1e12:.3g} ps about "
                       f"the fit, over {settings['fit_rms_max_pct']:g} % of tau {tau * 1e12:.4g} ps")


def check_read(points, tau, t0, settings):
    """Q must be read late enough for the bisection to end within its width of the true point.

    A run whose Q crosses after the read counts as not captured, so the bisection ends past the
    true point by the separation that resolves at the read. By the fit, that must stay under
    1/sep_margin of the smallest separation.
    """
    smallest = min(d for d, _ in points) / settings["sep_margin"]
    needed = t0 - tau * math.log(smallest * 1e-12)
    if read_delay(settings) < needed:
        raise SimError(f"Q is read {read_delay(settings) * 1e9:.4g} ns after CLK, but by the fit a "
                       f"separation of {smallest:.3g} ps resolves in {needed * 1e9:.4g} ns")


def loop_tau(y, f_hz):
    """Regeneration time constant of the two-node loop from its admittance matrix.

    y: y11, y21, y12, y22 as (real, imaginary) in S. Node i draws G_ij v_j + C_ij dv_j/dt, and the
    free loop grows as exp(s t) where det(G + s C) = 0. Returns tau = 1/s and the parts.
    """
    w = 2 * math.pi * f_hz
    g = {k: re_ for k, (re_, _) in y.items()}
    c = {k: im / w for k, (_, im) in y.items()}
    a = c["11"] * c["22"] - c["12"] * c["21"]
    b = g["11"] * c["22"] + g["22"] * c["11"] - g["12"] * c["21"] - g["21"] * c["12"]
    k = g["11"] * g["22"] - g["12"] * g["21"]
    if g["12"] <= 0 or g["21"] <= 0 or k >= 0:
        raise SimError(f"the loop does not regenerate at the operating point: G12 {g['12']:.3g} S, "
                       f"G21 {g['21']:.3g} S, det G {k:.3g}")
    s = (-b + math.sqrt(b * b - 4 * a * k)) / (2 * a)
    return {
        "tau_s": 1 / s,
        "c_m_f": c["11"], "c_mb_f": c["22"], "c_c_f": -(c["12"] + c["21"]) / 2,
        "gm_fb_s": g["12"], "gm_fwd_s": g["21"], "g_m_s": g["11"], "g_mb_s": g["22"],
    }


def figures(raw, vdd, settings):
    """The testbench's figures and checks from one corner's measures."""
    out = {"checks": {}}
    for name, key, side, _ in CHECKS:
        v = raw[key]
        out["checks"][name] = bool(v > 0.9 * vdd) if side == "high" else bool(v < 0.1 * vdd)
    out["tcq_rise_ps"] = raw["f_tcq_rise_s"] * 1e12
    out["tcq_fall_ps"] = raw["f_tcq_fall_s"] * 1e12
    out["reset_q_clk_high_ps"] = raw["f_trq_high_s"] * 1e12
    out["reset_q_clk_low_ps"] = raw["f_trq_low_s"] * 1e12
    out["tcq_far_rise_ps"] = raw["tcq_far_1"] * 1e12
    out["tcq_far_fall_ps"] = raw["tcq_far_0"] * 1e12
    out["setup_rise_ps"] = raw["setup_ps_1"]
    out["setup_fall_ps"] = raw["setup_ps_0"]
    out.update(regeneration(raw, settings))
    return out


def regeneration(raw, settings):
    """Metastable point, tau from CLK-to-Q and tau = C / G_m of the master loop."""
    lo, hi = settings["sep_lo_ps"], settings["sep_hi_ps"]
    if not (lo < raw["sep_meta_lo_ps"] and raw["sep_meta_ps"] < hi):
        raise SimError(f"the metastable point is not inside the bisection's bounds {lo:g} and "
                       f"{hi:g} ps: the bisection ended at {raw['sep_meta_lo_ps']:g} to "
                       f"{raw['sep_meta_ps']:g} ps")
    out = {"sep_meta_ps": raw["sep_meta_ps"], "sep_meta_width_ps": raw["sep_meta_width_ps"]}

    points = []
    for j in range(settings["n_tau"]):
        d, t = raw.get(f"del_ps_{j}"), raw.get(f"tcq_s_{j}")
        if d is None or t is None:
            raise SimError(f"ngspice log: no CLK-to-Q point {j}")
        if t < 0:
            raise SimError(f"D {d:g} ps past the metastable point was not captured")
        points.append((d, t))
    out["points"] = [(d, t * 1e12) for d, t in points]
    tau, t0, rms, n = tau_fit(points, settings["fit_min_ps"], settings["fit_max_ps"])
    check_scatter(tau, rms, settings)
    check_read(points, tau, t0, settings)
    out.update(tau_tcq_ps=tau * 1e12, t0_ps=t0 * 1e12, tau_fit_rms_ps=rms * 1e12, tau_fit_points=n)

    y = {k: (raw[f"y{k}_re"], raw[f"y{k}_im"]) for k in ("11", "21", "12", "22")}
    loop = loop_tau(y, settings["f_ac_hz"])
    cm, cmb, cc = loop["c_m_f"], loop["c_mb_f"], loop["c_c_f"]
    out.update(vm_v=raw["vm_v"], vmb_v=raw["vmb_v"],
               tau_cgm_ps=cgm_tau(cm + cc, cmb + cc, raw["gm_fb_s"], raw["gm_fwd_s"]) * 1e12,
               tau_two_node_ps=loop["tau_s"] * 1e12,
               c_m_ff=cm * 1e15, c_mb_ff=cmb * 1e15, c_c_ff=cc * 1e15,
               gm_fb_us=raw["gm_fb_s"] * 1e6, gm_fwd_us=raw["gm_fwd_s"] * 1e6,
               y_fb_us=loop["gm_fb_s"] * 1e6, y_fwd_us=loop["gm_fwd_s"] * 1e6,
               g_m_us=loop["g_m_s"] * 1e6, g_mb_us=loop["g_mb_s"] * 1e6)
    out["tau_ratio"] = out["tau_tcq_ps"] / out["tau_cgm_ps"]
    return out


def window(tau, t0, tcq_nom):
    """T_w of the synchroniser model, in seconds, from the fit CLK-to-Q = t0 - tau ln(dt).

    dt is the D-to-CLK separation's distance from the metastable point, in seconds. The fit reaches
    the nominal CLK-to-Q at dt_nom = exp((t0 - tcq_nom) / tau), and the master's first imbalance is
    linear in the separation on either side of the point, so that the output settles more than t_r
    after its nominal time for a data edge within dt_nom exp(-t_r / tau) of it on either side:

        T_w  = 2 exp((t0 - tcq_nom) / tau)
        P    = T_w f_data exp(-t_r / tau)           per clock
        MTBF = exp(t_r / tau) / (T_w f_clk f_data)

    f_data counts data edges of both directions. t0 and tcq_nom come from D rising (Q rising), and
    the same window is taken for D falling.
    """
    if tau <= 0:
        raise SimError(f"tau {tau:.3g} s: no window")
    return 2 * math.exp((t0 - tcq_nom) / tau)


def meta_figures(raw, settings):
    """The signoff bench's figures: tau, T_w and the second calculation of tau."""
    out = regeneration(raw, settings)
    if raw["tcq_far_1"] <= 0:
        raise SimError(f"nominal CLK-to-Q {raw['tcq_far_1']:g} s")
    t_w = window(out["tau_tcq_ps"] * 1e-12, out["t0_ps"] * 1e-12, raw["tcq_far_1"])
    return {
        "tau_ps": out["tau_tcq_ps"], "t_w_ps": t_w * 1e12, "tau_cgm_ps": out["tau_cgm_ps"],
        "tau_ratio": out["tau_ratio"], "tcq_nom_ps": raw["tcq_far_1"] * 1e12,
        "tau_fit_rms_ps": out["tau_fit_rms_ps"], "tau_fit_points": out["tau_fit_points"],
        "sep_meta_ps": out["sep_meta_ps"], "tau_two_node_ps": out["tau_two_node_ps"],
        "c_m_ff": out["c_m_ff"], "c_mb_ff": out["c_mb_ff"], "c_c_ff": out["c_c_ff"],
        "gm_fb_us": out["gm_fb_us"], "gm_fwd_us": out["gm_fwd_us"],
    }


def cgm_tau(c_m, c_mb, gm_fb, gm_fwd):
    """C / G_m of the loop: each node's capacitance over the G_m that drives it, geometric mean.

    c_m and c_mb count the coupling capacitance twice, as the nodes swing apart.
    """
    if min(c_m, c_mb, gm_fb, gm_fwd) <= 0:
        raise SimError(f"C / G_m needs positive values: C {c_m:.3g}, {c_mb:.3g} F, "
                       f"G_m {gm_fb:.3g}, {gm_fwd:.3g} S")
    return math.sqrt(c_m * c_mb / (gm_fb * gm_fwd))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_settings(s):
    """The bisection must find the metastable point well inside the smallest separation."""
    width = (s["sep_hi_ps"] - s["sep_lo_ps"]) / 2 ** s["n_meta"]
    smallest = s["del_max_ps"] * 10 ** (-(s["n_tau"] - 1) / s["tau_per_decade"])
    if smallest < s["sep_margin"] * width:
        raise SimError(f"{s['n_meta']} bisection steps leave the metastable point {width:.3g} ps "
                       f"wide, over 1/{s['sep_margin']:g} of the smallest separation {smallest:.3g} ps")


def run_corner(corner, dut, settings, cell=None):
    """One ngspice session for one corner in a fresh /tmp/dfrtp_* folder: (folder, figures)."""
    name, process, vdd, _ = corner
    check_settings(settings)
    sub = read_cell(dut, cell)
    work = Path(tempfile.mkdtemp(prefix=f"dfrtp_{name}_", dir="/tmp"))
    fill_values = values(settings, corner, spice.models(process), dut, sub[0], loop_devices(sub, dut))
    write_decks(work, ("dfrtp.sp",), fill_values)
    out = figures(parse_log(spice.batch(work / "dfrtp.sp", work / "dfrtp.log")), vdd, settings)
    (work / "figures.json").write_text(json.dumps(out, indent=1) + "\n")
    return work, out


def run_meta(env, settings, cell=None):
    """The signoff bench at signoff's corner, on its netlist and in its folder: (subckt, figures)."""
    check_settings(settings)
    spice.header_temp(env["HEADER"], env["TEMP"])
    netlist = Path(env["NETLIST"]).resolve()
    sub = read_cell(netlist, cell)
    corner = (env["CORNER"], None, env["VDD"], env["TEMP"])
    models = f'.include "{Path(env["HEADER"]).resolve()}"'
    fill_values = values(settings, corner, models, netlist, sub[0], loop_devices(sub, netlist))
    work = Path(env["DIR"])
    write_decks(work, ("meta.sp",), fill_values)
    raw = parse_log(spice.batch(work / "meta.sp", work / "meta.log"), RAW_META, ())
    return sub, meta_figures(raw, settings)


ROWS = (
    ("CLK-to-Q, Q rising (ps)", "tcq_rise_ps"),
    ("CLK-to-Q, Q falling (ps)", "tcq_fall_ps"),
    ("RESET_B-to-Q, CLK high (ps)", "reset_q_clk_high_ps"),
    ("RESET_B-to-Q, CLK low (ps)", "reset_q_clk_low_ps"),
    ("setup, D rising (ps)", "setup_rise_ps"),
    ("setup, D falling (ps)", "setup_fall_ps"),
    ("metastable D-to-CLK, D rising (ps)", "sep_meta_ps"),
    ("tau from CLK-to-Q (ps)", "tau_tcq_ps"),
    ("fit rms (ps)", "tau_fit_rms_ps"),
    ("tau = C / G_m (ps)", "tau_cgm_ps"),
    ("tau from CLK-to-Q over C / G_m", "tau_ratio"),
    ("V(M), V(MB) at the metastable point (V)", ("vm_v", "vmb_v")),
    ("C(M), C(MB), C_c (fF)", ("c_m_ff", "c_mb_ff", "c_c_ff")),
    ("G_m driving M, driving MB (uS)", ("gm_fb_us", "gm_fwd_us")),
    ("tau of the two-node admittances at f_ac (ps)", "tau_two_node_ps"),
    ("their G_m driving M, driving MB (uS)", ("y_fb_us", "y_fwd_us")),
    ("their g at M, at MB (uS)", ("g_m_us", "g_mb_us")),
)


def table(results):
    """Markdown table of the figures, one column per corner."""
    names = list(results)
    lines = ["| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for label, key in ROWS:
        cells = []
        for name in names:
            out = results[name]
            keys = key if isinstance(key, tuple) else (key,)
            cells.append(", ".join(f"{out[k]:.4g}" for k in keys))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    for check, _, _, about in CHECKS:
        marks = ["pass" if results[n]["checks"][check] else "FAIL" for n in names]
        lines.append(f"| {about} | " + " | ".join(marks) + " |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=f"Testbench of {CELL}: the schematic at the library's "
                                             f"corners, or its metastability for signoff.")
    ap.add_argument("--figures", choices=("schematic", "meta"), default="schematic",
                    help="schematic: the table of every figure and check from --cdl; meta: tau, T_w "
                         "and C / G_m on $SIGNOFF_NETLIST at $SIGNOFF_CORNER, as a signoff bench")
    ap.add_argument("--cdl", type=Path, default=ROOT / "build" / "cdl" / f"sarco_a__{CELL}.cdl",
                    help="the flop's CDL (from cells/rng_dfrtp_1/netlist.py)")
    ap.add_argument("--cell", help="the .subckt to test, when the netlist holds more than one")
    ap.add_argument("--corner", action="append", help="a corner name; default both")
    args = ap.parse_args(argv)
    if args.figures == "meta":
        return main_meta(args.cell)
    if not args.cdl.is_file():
        print(f"dfrtp: no CDL {args.cdl}; write it with cells/{CELL}/netlist.py", file=sys.stderr)
        return 2
    corners = spice.corners("a")
    if args.corner:
        unknown = sorted(set(args.corner) - {c[0] for c in corners})
        if unknown:
            print(f"dfrtp: unknown corner {', '.join(unknown)}", file=sys.stderr)
            return 2
        corners = [c for c in corners if c[0] in args.corner]

    # One ngspice session a corner, two at a time
    results, failed = {}, False
    with ThreadPoolExecutor(2) as pool:
        jobs = {c[0]: pool.submit(run_corner, c, args.cdl.resolve(), SETTINGS, args.cell) for c in corners}
        for name, job in jobs.items():
            try:
                work, results[name] = job.result()
                print(f"dfrtp: {name} in {work}", file=sys.stderr)
            except SimError as e:
                print(f"dfrtp: {name}: {e}", file=sys.stderr)
                failed = True
    if results:
        print(table(results))
    if failed or not all(all(r["checks"].values()) for r in results.values()):
        return 1
    return 0


def main_meta(cell):
    """The signoff bench: one corner, figures printed as 'name = value'."""
    s = META
    try:
        env = spice.environment()
        sub, out = run_meta(env, s, cell)
    except SimError as e:
        print(f"dfrtp: {e}", file=sys.stderr)
        return 1
    print(f"# dfrtp {sub[0]} at {env['CORNER']}: D rising, {s['n_meta']} bisection steps from "
          f"{s['sep_lo_ps']:g} to {s['sep_hi_ps']:g} ps, {s['n_tau']} CLK-to-Q points from "
          f"{s['del_max_ps']:g} ps past the metastable point, fitted from {s['fit_min_ps']:g} to "
          f"{s['fit_max_ps']:g} ps, loop capacitances at {s['f_ac_hz']:g} Hz")
    for name, value in out.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
