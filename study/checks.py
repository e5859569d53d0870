# ==============================================================================
# checks.py
# Study figures against hand and second calculations
# ==============================================================================
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Bounds on measured over second figure, each side; each catches a factor of 2
TD_BOUND = 1.25             # t_d against tau ln(dV_f / dV_i), tau = C / G_m at the operating point
SIGMA_BOUND = 1.6           # sigma of the fit against sqrt(2 kT gamma / (alpha_n C)), eq. (3) on tau
STATIC_BOUND = 1.05         # VPWR current with EQ high against the Liberty's leakage when "EQ"
OP_BOUND = 1.05             # V_S, G_m and C = C_tot + C_c against the characterisation's own operating point
BENCH_BOUND = 1.25          # trip offset and offset per fF against the latch bench's own bisections
ENERGY_BOUND = 1.25         # energy of a decision and its erase against the Liberty's fall_power + rise_power
CELL = "rng_eqlatch_1"
# Comparisons that miss their bound and stay listed, each with what is known; they are printed as
# MISS and do not fail the run. A listed comparison that passes is printed as such.
LISTED_MISSES = {}
COLUMNS = ("cell", "corner", "td_pos_ps", "td_neg_ps", "td_hand_ps", "sigma_uv", "sigma_est_uv", "istatic_ua",
           "vs_v", "gm_us", "c_ff", "energy_fj")
SIGNED = ("trip_uv", "offset_per_ff_uv")


class CheckError(Exception):
    """A figure or file that the checks cannot read."""


def rows(path):
    """The study rows of one corner's CSV, every needed column parsed."""
    try:
        with open(path, newline="") as f:
            reader = csv.DictReader(f)
            missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
            if missing:
                raise CheckError(f"{path}: column {missing[0]} is missing")
            out = []
            for record in reader:
                row = dict(record)
                for column in COLUMNS[2:]:
                    try:
                        row[column] = float(record[column])
                    except (TypeError, ValueError):
                        raise CheckError(f"{path} line {reader.line_num}: {column} {record[column]!r} "
                                         f"is not a number") from None
                    if not math.isfinite(row[column]) or row[column] <= 0:
                        raise CheckError(f"{path} line {reader.line_num}: {column} {record[column]} is not above 0")
                for column in SIGNED:
                    try:
                        row[column] = float(record[column])
                    except (KeyError, TypeError, ValueError):
                        raise CheckError(f"{path} line {reader.line_num}: {column} "
                                         f"{record.get(column)!r} is not a number") from None
                    if not math.isfinite(row[column]) or row[column] == 0:
                        raise CheckError(f"{path} line {reader.line_num}: {column} {record[column]} is not a "
                                         f"finite, non-zero offset")
                out.append(row)
    except OSError as e:
        raise CheckError(f"{path}: cannot be read ({e.strerror})") from None
    return out


def leakage_eq_nw(lib_path, cell):
    """The Liberty's leakage_power of the cell when "EQ", in nW."""
    try:
        text = Path(lib_path).read_text()
    except OSError as e:
        raise CheckError(f"{lib_path}: cannot be read ({e.strerror})") from None
    m = re.search(r"cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
    if not m:
        raise CheckError(f"{lib_path}: no cell {cell}")
    depth, end = 1, m.end()
    while depth and end < len(text):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        end += 1
    if depth:
        raise CheckError(f"{lib_path}: cell {cell} has no closing brace")
    body = text[m.end():end]
    units = re.search(r'leakage_power_unit\s*:\s*"?1(nW|uW|pW|mW)"?', text)
    if not units:
        raise CheckError(f"{lib_path}: no leakage_power_unit")
    scale = {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6}[units.group(1)]
    for block in re.finditer(r"leakage_power\s*\(\s*\)\s*\{(.*?)\}", body, re.S):
        when = re.search(r'when\s*:\s*"([^"]*)"', block.group(1))
        value = re.search(r"value\s*:\s*([-+0-9.eE]+)", block.group(1))
        if when and when.group(1).strip() == "EQ" and value:
            return float(value.group(1)) * scale
    raise CheckError(f"{lib_path}: {cell} has no leakage_power when \"EQ\"")


def char_operating_point(path):
    """V_S (V), G_m (S) and C_tot + C_c (F) that the characterisation found for the latch."""
    try:
        hand = json.loads(Path(path).read_text())["hand"]
        return float(hand["vs_v"]), float(hand["gm_s"]), float(hand["ctot_f"]) + float(hand["cc_f"])
    except OSError as e:
        raise CheckError(f"{path}: cannot be read ({e.strerror})") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as e:
        raise CheckError(f"{path}: no operating point ({e})") from None


def char_energy(path):
    """fall_power + rise_power (J) of the characterisation's first table point (sharpest EQ edge,
    least load): one decision and its erase, less the standing power and C_L vdd^2, as the study's."""
    try:
        arc = json.loads(Path(path).read_text())["arcs"][0]
        total = float(arc["fall_power"][0][0]) + float(arc["rise_power"][0][0])
    except OSError as e:
        raise CheckError(f"{path}: cannot be read ({e.strerror})") from None
    except (json.JSONDecodeError, KeyError, IndexError, TypeError, ValueError) as e:
        raise CheckError(f"{path}: no fall_power and rise_power table ({e})") from None
    if not math.isfinite(total) or total <= 0:
        raise CheckError(f"{path}: fall_power + rise_power {total:g} J is not above 0")
    return total


def bench_figures(cell, netlist, corner, models, folder):
    """trip_uv and voff_bal_uv of the latch bench (benches/eqlatch.py) run on the netlist at a corner."""
    name, process, vdd, temp = corner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"{models}\n.temp {temp}\n")
    env = dict(os.environ, SIGNOFF_CORNER=name, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "eqlatch.py"), "--figures", "model", "--cell", cell],
                          env=env, capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(f"the latch bench on {cell} at {name} exited with {done.returncode}: "
                         f"{done.stderr.strip()[-300:]}")
    found = {}
    for line in done.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            found[m.group(1)] = float(m.group(2))
    missing = [k for k in ("trip_test_uv", "voff_bal_uv") if k not in found]
    if missing:
        raise CheckError(f"the latch bench on {cell} at {name} printed no {missing[0]}")
    # the model bench gives the trip with 1 fF on V2 and the balancing offset; the trip without it follows
    return found["trip_test_uv"] + found["voff_bal_uv"], found["voff_bal_uv"]


def ratio_check(name, measured, second, bound):
    """(name, measured, second, ratio, passed)."""
    ratio = measured / second
    return name, measured, second, ratio, 1 / bound <= ratio <= bound


def check_corner(row, vdd, lib_path, cell, char_path=None, bench=None):
    out = []
    if bench is not None:
        trip_uv, per_ff_uv = bench
        out.append(ratio_check("trip offset, noise off (uV) / the latch bench's", row["trip_uv"], trip_uv, BENCH_BOUND))
        out.append(ratio_check("offset per fF on V2, with EQ's edge (uV) / the latch bench's balancing offset",
                               row["offset_per_ff_uv"], per_ff_uv, BENCH_BOUND))
    if char_path is not None:
        vs, gm, c = char_operating_point(char_path)
        out.append(ratio_check("V_S with EQ high (V) / the characterisation's", row["vs_v"], vs, OP_BOUND))
        out.append(ratio_check("G_m (uS) / the characterisation's", row["gm_us"], gm * 1e6, OP_BOUND))
        out.append(ratio_check("C_tot + C_c (fF) / the characterisation's", row["c_ff"], c * 1e15, OP_BOUND))
        out.append(ratio_check("energy per decision and erase (fJ) / the Liberty's fall_power + rise_power",
                               row["energy_fj"], char_energy(char_path) * 1e15, ENERGY_BOUND))
    for sign in ("pos", "neg"):
        out.append(ratio_check(f"t_d from trip {'+' if sign == 'pos' else '-'}50 uV (ps) / tau ln(dV_f / dV_i)",
                               row[f"td_{sign}_ps"], row["td_hand_ps"], TD_BOUND))
    out.append(ratio_check("sigma of the fit (uV) / sqrt(2 kT gamma / (alpha_n C))", row["sigma_uv"],
                           row["sigma_est_uv"], SIGMA_BOUND))
    out.append(ratio_check("static power with EQ high (nW) / Liberty leakage when \"EQ\"",
                           row["istatic_ua"] * vdd * 1e3, leakage_eq_nw(lib_path, cell), STATIC_BOUND))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m study.checks")
    ap.add_argument("--csv-dir", required=True, type=Path)
    ap.add_argument("--lib-dir", required=True, type=Path, help="the Liberty files of the study's template")
    ap.add_argument("--char-dir", required=True, type=Path, help="the characterisation's results of that template")
    ap.add_argument("--bench-dir", type=Path, help="a run folder for the latch bench; without it the bench is not run")
    ap.add_argument("-T", "--template", default="b", choices=["a", "b"])
    a = ap.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    from sim import spice
    lib = f"sarco_{a.template}"
    cell = f"{lib}__{CELL}"
    failed, missed, lines = 0, 0, []
    try:
        corners = spice.corners(a.template, ROOT)
        for corner in corners:
            name, process, vdd, _ = corner
            found = [r for r in rows(a.csv_dir / f"variants_{name}.csv") if r["cell"] == cell]
            if len(found) != 1:
                raise CheckError(f"{a.csv_dir}/variants_{name}.csv: {len(found)} rows of {cell}")
            bench = None
            if a.bench_dir:
                bench = bench_figures(cell, ROOT / "build" / "extracted" / f"{cell}.spice", corner,
                                      spice.models(process), a.bench_dir / name)
            for what, measured, second, ratio, passed in check_corner(found[0], vdd, a.lib_dir / f"{lib}__{name}.lib",
                                                                      cell, a.char_dir / f"{cell}.{name}.json", bench):
                listed = next((why for (corner_name, start), why in LISTED_MISSES.items()
                               if corner_name == name and what.startswith(start)), None)
                verdict = "pass" if passed else (f"MISS (listed: {listed})" if listed else "FAIL")
                failed += not passed and not listed
                missed += not passed and bool(listed)
                lines.append(f"| {name} | {what} | {measured:.4g} | {second:.4g} | {ratio:.3f} | {verdict} |")
    except (CheckError, spice.SimError) as e:
        print(f"study checks: {e}", file=sys.stderr)
        return 1
    print(f"Study figures of {cell} against their second calculations (bounds: t_d {TD_BOUND}, "
          f"sigma {SIGMA_BOUND}, static {STATIC_BOUND}, operating point {OP_BOUND}, bench {BENCH_BOUND}, "
          f"energy {ENERGY_BOUND}, each side).")
    print("| corner | figure | measured | second | ratio | result |\n|---|---|---|---|---|---|")
    print("\n".join(lines))
    print(f"study checks: {len(lines) - failed - missed} of {len(lines)} passed, {missed} listed misses, "
          f"{failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
