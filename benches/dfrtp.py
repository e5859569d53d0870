# ==============================================================================
# dfrtp.py
# Schematic testbench of the capture flop at both corners
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import eqlatch
from char import plan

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

# Tight tolerances, because the metastable point is bisected far below a femtosecond. chgtol stays
# at its default, since a smaller one made ngspice stop runs early without a message. Every run's
# end time is checked for that reason.
OPTIONS = "method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9"
# The master loop's inverting pairs, by netlist device name: the NAND drives MB from M, and the
# clocked feedback drives M from MB. The kit's fets are subcircuits around one BSIM4 instance.
FORWARD = ("mnm", "mpm")
FEEDBACK = ("mnfd", "mpfd")
MODELS = {"mn": "sky130_fd_pr__nfet_01v8", "mp": "sky130_fd_pr__pfet_01v8_hvt"}

FUNCTION = (
    "f_q_reset_max_v", "f_q_cap1_v", "f_tcq_rise_s", "f_q_held_min_v", "f_q_cap0_v", "f_tcq_fall_s",
    "f_q_cap1b_v", "f_trq_high_s", "f_q_clr_high_max_v", "f_q_cap1c_v", "f_trq_low_s",
    "f_q_clr_low_max_v", "f_q_cap1d_v",
)
RAW = (
    "tcq_far_1", "setup_ps_1", "tcq_far_0", "setup_ps_0", "sep_meta_ps", "sep_meta_width_ps",
    "vm_v", "vmb_v", "gm_fwd_s", "gm_fb_s",
    "y11_re", "y11_im", "y21_re", "y21_im", "y12_re", "y12_im", "y22_re", "y22_im", "short_runs",
)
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
# ngspice failure lines and 'raw:' values are read as the latch bench reads them
BenchError = eqlatch.BenchError


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def values(settings, corner, models, dut, subckt):
    """The decks' fill for one corner: (name, process, vdd, temp) from char.plan."""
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
        "t_clk_s": t_clk, "tstop_t_s": tstop_t, "t_read_s": tstop_t - 10e-12,
        "tstop_f_s": s["tstop_f_ns"] * 1e-9,
        "tstep_s": s["tstep_ps"] * 1e-12, "tmax_s": s["tmax_ps"] * 1e-12,
        "dc_lo_v": 0.1, "dc_hi_v": vdd - 0.1, "dc_step_v": s["dc_step_mv"] * 1e-3,
        "gm_fwd": gm_sum(FORWARD), "gm_fb": gm_sum(FEEDBACK),
    })
    return v


def gm_sum(devices):
    """gm_n + gm_p of a pair of the operating-point copy, as an ngspice expression."""
    return " + ".join(f"@m.xop.x{d}.m{MODELS[d[:2]]}[gm]" for d in devices)


def subckt_name(cdl):
    """The name of the CDL's one .SUBCKT."""
    names = re.findall(r"^\.subckt\s+(\S+)", Path(cdl).read_text(), re.M | re.I)
    if len(names) != 1:
        raise BenchError(f"{cdl}: {len(names)} subcircuits, the testbench takes one")
    return names[0]


def fill(template, fill_values, where):
    """Replace each @key@; a placeholder without a value is an error."""
    def put(m):
        key = m.group(1)
        if key not in fill_values:
            raise BenchError(f"{where}: no value for @{key}@")
        value = fill_values[key]
        return value if isinstance(value, str) else f"{value:.12g}"
    return re.sub(r"@(\w+)@", put, template)


def parse_log(text):
    """The function measures and the 'raw:' values of an ngspice log."""
    found = eqlatch.parse_log(text, RAW)
    for m in re.finditer(r"^(f_\w+)\s+=\s+(\S+)", text, re.M):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"ngspice log: {m.group(1)} = {m.group(2)!r} is not a number") from None
    missing = [n for n in FUNCTION if n not in found]
    if missing:
        raise BenchError(f"ngspice log: no value for {', '.join(missing)}")
    if found["short_runs"]:
        raise BenchError(f"{found['short_runs']:g} transient runs stopped before their end")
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
        raise BenchError(f"only {len(used)} CLK-to-Q points between {lo_ps:g} and {hi_ps:g} ps")
    n = len(used)
    mx = sum(x for x, _ in used) / n
    my = sum(y for _, y in used) / n
    sxx = sum((x - mx) ** 2 for x, _ in used)
    slope = sum((x - mx) * (y - my) for x, y in used) / sxx
    t0 = my - slope * mx
    rms = math.sqrt(sum((y - t0 - slope * x) ** 2 for x, y in used) / n)
    return -slope, t0, rms, n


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
        raise BenchError(f"the loop does not regenerate at the operating point: G12 {g['12']:.3g} S, "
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
    out["sep_meta_ps"] = raw["sep_meta_ps"]
    out["sep_meta_width_ps"] = raw["sep_meta_width_ps"]

    points = []
    for j in range(settings["n_tau"]):
        d, t = raw.get(f"del_ps_{j}"), raw.get(f"tcq_s_{j}")
        if d is None or t is None:
            raise BenchError(f"ngspice log: no CLK-to-Q point {j}")
        if t < 0:
            raise BenchError(f"D {d:g} ps past the metastable point was not captured")
        points.append((d, t))
    out["points"] = [(d, t * 1e12) for d, t in points]
    tau, t0, rms, n = tau_fit(points, settings["fit_min_ps"], settings["fit_max_ps"])
    out.update(tau_tcq_ps=tau * 1e12, tau_fit_rms_ps=rms * 1e12, tau_fit_points=n)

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


def cgm_tau(c_m, c_mb, gm_fb, gm_fwd):
    """C / G_m of the loop: each node's capacitance over the G_m that drives it, geometric mean.

    c_m and c_mb count the coupling capacitance twice, as the nodes swing apart.
    """
    if min(c_m, c_mb, gm_fb, gm_fwd) <= 0:
        raise BenchError(f"C / G_m needs positive values: C {c_m:.3g}, {c_mb:.3g} F, "
                         f"G_m {gm_fb:.3g}, {gm_fwd:.3g} S")
    return math.sqrt(c_m * c_mb / (gm_fb * gm_fwd))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_corner(corner, dut, settings):
    """One ngspice session for one corner in a fresh /tmp/dfrtp_* folder: (folder, figures)."""
    name, process, vdd, _ = corner
    work = Path(tempfile.mkdtemp(prefix=f"dfrtp_{name}_", dir="/tmp"))
    fill_values = values(settings, corner, plan.models(process), dut, subckt_name(dut))
    for deck in ("dfrtp.sp", "timing.sp"):
        (work / deck).write_text(fill((HERE / deck).read_text(), fill_values, deck))
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice is not on PATH")
    log = work / "dfrtp.log"
    with open(log, "w") as f:
        rc = subprocess.run([exe, "-b", "dfrtp.sp"], cwd=work, stdout=f, stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    if rc != 0:
        raise BenchError(f"ngspice exited with {rc}; see {log}")
    out = figures(parse_log(log.read_text()), vdd, settings)
    (work / "figures.json").write_text(json.dumps(out, indent=1) + "\n")
    return work, out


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
    ap = argparse.ArgumentParser(description=f"Schematic testbench of {CELL} at the library's corners.")
    ap.add_argument("--cdl", type=Path, default=ROOT / "build" / "cdl" / f"sarco_a__{CELL}.cdl",
                    help="the flop's CDL (from cells/rng_dfrtp_1/netlist.py)")
    ap.add_argument("--corner", action="append", help="a corner name; default both")
    args = ap.parse_args(argv)
    if not args.cdl.is_file():
        print(f"dfrtp: no CDL {args.cdl}; write it with cells/{CELL}/netlist.py", file=sys.stderr)
        return 2
    corners = plan.corners("a")
    if args.corner:
        unknown = sorted(set(args.corner) - {c[0] for c in corners})
        if unknown:
            print(f"dfrtp: unknown corner {', '.join(unknown)}", file=sys.stderr)
            return 2
        corners = [c for c in corners if c[0] in args.corner]

    # One ngspice session a corner, two at a time
    results, failed = {}, False
    with ThreadPoolExecutor(2) as pool:
        jobs = {c[0]: pool.submit(run_corner, c, args.cdl.resolve(), SETTINGS) for c in corners}
        for name, job in jobs.items():
            try:
                work, results[name] = job.result()
                print(f"dfrtp: {name} in {work}", file=sys.stderr)
            except BenchError as e:
                print(f"dfrtp: {name}: {e}", file=sys.stderr)
                failed = True
    if results:
        print(table(results))
    if failed or not all(all(r["checks"].values()) for r in results.values()):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
