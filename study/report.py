# ==============================================================================
# report.py
# Datasheet and plots of the latch alpha study
# ==============================================================================
import argparse
import csv
import math
import os
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import late  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "python -m study.report (study/report.py)"

FLAVOURS = {"core": ("nfet_01v8_lvt", "pfet_01v8_lvt"),
            "logic": ("nfet_01v8", "pfet_01v8_hvt")}
# Each flavour's equaliser: the latch whose netlist and stick draw its variants, and its devices
EQUALISERS = {"core": ("rng_eqlatch_s", "an nfet on EQ and six pfets on EQB"),
              "logic": ("rng_eqlatch_1", "an nfet on EQ")}
ALPHAS = (1, 2, 4, 8, 12, 17, 24)
LIBRARY_LATCHES = ("rng_eqlatch_1", "rng_eqlatch_s")
KNEE = 17                    # alpha past which the latch paper finds G_m level
BAND = 1.10                  # a ratio inside 1/BAND to BAND is flat or equal

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
VARIANT_COLUMNS = (
    "run", "template", "corner", "cell", "flavour", "alpha", "vs_v", "gm_us", "gds_us", "ctot_ff",
    "cc_ff", "c_ff", "vout0_v", "q_eq", "gamma", "alpha_n", "psd_v2hz", "nt_ps", "noise_rms_mv",
    "sigma_est_uv", "trip_uv", "td_pos_ps", "td_neg_ps", "tau_ps", "td_hand_ps", "energy_fj",
    "istatic_ua", "offset_per_ff_uv", "eq2_per_ff_uv", "dc_ff", "offset_dc_uv", "mu_uv", "sigma_uv",
    "sigma_se_uv", "p_late", "p1", "hmin", "t_extra_ps", "p_late_long", "p1_long", "hmin_long",
    "copies", "transients", "wall_s")
POINT_COLUMNS = ("run", "template", "corner", "cell", "flavour", "alpha", "phase", "offset_uv",
                 "ones", "copies", "seed")

FAILED_COLUMNS = ("run", "template", "corner", "cell", "flavour", "alpha", "vs_v", "gm_us", "gds_us", "geq_us",
                  "hold", "reason")
TEXT = {"run", "template", "corner", "cell", "flavour", "phase", "reason"}
WHOLE = {"alpha", "copies", "transients", "ones", "seed", "q_eq"}
LEVEL = {"q_eq"}
POSITIVE = {"gm_us", "ctot_ff", "c_ff", "psd_v2hz", "nt_ps", "noise_rms_mv", "sigma_est_uv",
            "td_pos_ps", "td_neg_ps", "tau_ps", "td_hand_ps", "energy_fj", "sigma_uv", "copies",
            "transients"}
NOT_NEGATIVE = {"gds_us", "istatic_ua", "sigma_se_uv", "t_extra_ps", "wall_s", "ones"}
PROBABILITY = {"p_late", "p1", "hmin", "p_late_long", "p1_long", "hmin_long"}


class ReportError(Exception):
    """The study's tables cannot be read; the message names the file and the reason."""


@dataclass
class Corner:
    name: str
    variants: dict = field(default_factory=dict)     # (flavour, alpha): row
    points: dict = field(default_factory=dict)       # (flavour, alpha): number of offsets
    failed: dict = field(default_factory=dict)       # (flavour, alpha): row of a variant that failed


@dataclass
class Study:
    run: str
    template: str
    corners: list


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def value(text, column, where):
    if text is None:
        raise ReportError(f"{where}: no value for {column}")
    text = text.strip()
    if column in TEXT:
        if not text:
            raise ReportError(f"{where}: {column} is empty")
        return text

    try:
        number = float(text)
    except ValueError:
        raise ReportError(f"{where}: {column} {text!r} does not parse as a number") from None
    if not math.isfinite(number):
        raise ReportError(f"{where}: {column} {text!r} is not finite")
    if column in WHOLE:
        if not number.is_integer():
            raise ReportError(f"{where}: {column} {text!r} is not a whole number")
        number = int(number)
    if column in POSITIVE and number <= 0:
        raise ReportError(f"{where}: {column} {text!r} must be above 0")
    if column in NOT_NEGATIVE and number < 0:
        raise ReportError(f"{where}: {column} {text!r} must not be negative")
    if column in LEVEL and number not in (0, 1):
        raise ReportError(f"{where}: {column} {text!r} is not a logic level, 0 or 1")
    if column in PROBABILITY and not 0 <= number <= 1:
        raise ReportError(f"{where}: {column} {text!r} is not between 0 and 1")
    return number


def read(path, columns):
    """(where, row) of each row of one CSV, every listed column parsed; extra columns are ignored."""
    try:
        handle = path.open(newline="")
    except OSError as e:
        raise ReportError(f"{path}: cannot be read ({e.strerror})") from None

    rows = []
    with handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        for column in columns:
            if column not in header:
                raise ReportError(f"{path}: column {column} is missing")
        for record in reader:
            where = f"{path} line {reader.line_num}"
            if None in record:
                raise ReportError(f"{where}: more values than columns")
            rows.append((where, {column: value(record[column], column, where) for column in columns}))
    if not rows:
        raise ReportError(f"{path}: no rows")
    return rows


def variant(row, corner, where):
    if row["corner"] != corner:
        raise ReportError(f"{where}: corner {row['corner']} in the file of {corner}")
    if row["flavour"] not in FLAVOURS:
        raise ReportError(f"{where}: flavour {row['flavour']} is not one of {', '.join(FLAVOURS)}")
    if row["alpha"] not in ALPHAS:
        raise ReportError(f"{where}: alpha {row['alpha']} is not one of {', '.join(map(str, ALPHAS))}")
    # A study variant names its flavour and alpha; a library latch (the reduced sweep's) states them
    library = row["cell"].split("__", 1)[-1] in LIBRARY_LATCHES
    if not library and not row["cell"].endswith(f"eqlatch_{row['flavour']}_a{row['alpha']}"):
        raise ReportError(f"{where}: cell {row['cell']} is not the {row['flavour']} latch at alpha {row['alpha']}")
    return row["flavour"], row["alpha"]


def corner_order(name):
    return (not name.startswith("tt"), name)


def load(directory):
    found = {path.stem.removeprefix("variants_") for path in directory.glob("variants_*.csv")}
    found |= {path.stem.removeprefix("points_") for path in directory.glob("points_*.csv")}
    if not found:
        raise ReportError(f"{directory}: no variants_<corner>.csv")

    corners, runs, templates = [], set(), set()
    for name in sorted(found, key=corner_order):
        corner = Corner(name)
        variants_path = directory / f"variants_{name}.csv"
        points_path = directory / f"points_{name}.csv"

        # Variant rows
        for where, row in read(variants_path, VARIANT_COLUMNS):
            key = variant(row, name, where)
            if key in corner.variants:
                raise ReportError(f"{where}: a second row of {key[0]} alpha {key[1]}")
            corner.variants[key] = row
            runs.add(row["run"])
            templates.add(row["template"])

        # Offset points
        for where, row in read(points_path, POINT_COLUMNS):
            key = variant(row, name, where)
            if row["ones"] > row["copies"]:
                raise ReportError(f"{where}: {row['ones']} ones of {row['copies']} copies")
            corner.points.setdefault(key, set()).add(row["offset_uv"])
            runs.add(row["run"])
            templates.add(row["template"])
        corner.points = {key: len(offsets) for key, offsets in corner.points.items()}

        # Variants that failed with a reason (written even when none did)
        failed_path = directory / f"failed_{name}.csv"
        if failed_path.exists() and failed_path.read_text().count("\n") > 1:
            for where, row in read(failed_path, FAILED_COLUMNS):
                key = variant(row, name, where)
                if key in corner.variants:
                    raise ReportError(f"{where}: {key[0]} alpha {key[1]} failed and also has a fit row")
                corner.failed[key] = row
                runs.add(row["run"])

        for flavour, alpha in corner.variants:
            if (flavour, alpha) not in corner.points:
                raise ReportError(f"{points_path}: no points of {flavour} alpha {alpha}, "
                                  f"which has a row in {variants_path.name}")
        corners.append(corner)

    if len(runs) != 1:
        raise ReportError(f"{directory}: rows of {len(runs)} runs ({', '.join(sorted(runs))}), "
                          "one report covers one run")
    if len(templates) != 1:
        raise ReportError(f"{directory}: rows of templates {', '.join(sorted(templates))}")
    return Study(runs.pop(), templates.pop(), corners)


def read_choice(path):
    """(flavour, alpha, reason) of rng_eqlatch_s, or None when no choice is recorded."""
    if not path.exists():
        return None
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ReportError(f"{path}: {e}") from None

    unknown = set(data) - {"alpha", "flavour", "reason"}
    if unknown:
        raise ReportError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    for key in ("alpha", "flavour", "reason"):
        if key not in data:
            raise ReportError(f"{path}: key {key} is missing")
    if data["flavour"] not in FLAVOURS:
        raise ReportError(f"{path}: flavour {data['flavour']!r} is not one of {', '.join(FLAVOURS)}")
    if isinstance(data["alpha"], bool) or data["alpha"] not in ALPHAS:
        raise ReportError(f"{path}: alpha {data['alpha']!r} is not one of {', '.join(map(str, ALPHAS))}")
    if not isinstance(data["reason"], str) or not data["reason"].strip():
        raise ReportError(f"{path}: reason must be a sentence")
    return data["flavour"], data["alpha"], data["reason"].strip()


# ------------------------------------------------------------------------------
# Trends
# ------------------------------------------------------------------------------
def ratio(first, last):
    if first <= 0 or last <= 0:
        raise ReportError(f"a trend needs positive values, not {first:g} and {last:g}")
    return last / first


def trend(first, last):
    if ratio(first, last) > 1:
        return "rises" if last > BAND * first else "flat"
    return "falls" if first > BAND * last else "flat"


def compare(value, other):
    return {"rises": "higher", "falls": "lower", "flat": "equal"}[trend(other, value)]


def worst_td(row):
    return max(row["td_pos_ps"], row["td_neg_ps"])


def span_trend(corner, flavour, low, high, figure):
    """Trend word and ratio of figure from the first to the last alpha present in the span."""
    present = [alpha for alpha in ALPHAS if low <= alpha <= high and (flavour, alpha) in corner.variants]
    if len(present) < 2:
        return None, "not measured"
    first = figure(corner.variants[(flavour, present[0])])
    last = figure(corner.variants[(flavour, present[-1])])
    word = trend(first, last)
    text = f"{word}, {ratio(first, last):.2f}x"
    if (present[0], present[-1]) != (low, high):
        text += f" (alpha {present[0]} to {present[-1]})"
    return word, text


def flavour_compare(corner, figure, which):
    """Logic against core at the least or greatest alpha both flavours have."""
    both = [alpha for alpha in ALPHAS if ("core", alpha) in corner.variants and ("logic", alpha) in corner.variants]
    if not both or (which == "greatest" and len(both) < 2):
        return "not measured"
    alpha = both[0] if which == "least" else both[-1]
    logic = figure(corner.variants[("logic", alpha)])
    core = figure(corner.variants[("core", alpha)])
    return f"logic {compare(logic, core)}, {ratio(core, logic):.2f}x at alpha {alpha}"


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot(study, path, ylabel, curves):
    """One panel a corner; curves are (label, column, error column or None, line style)."""
    figure, axes = plt.subplots(1, len(study.corners), figsize=(5.5 * len(study.corners), 4.2),
                                squeeze=False)
    for axis, corner in zip(axes[0], study.corners):
        for colour, flavour in enumerate(FLAVOURS):
            alphas = [alpha for alpha in ALPHAS if (flavour, alpha) in corner.variants]
            rows = [corner.variants[(flavour, alpha)] for alpha in alphas]
            for label, column, error, style in curves:
                axis.errorbar(alphas, [row[column] for row in rows],
                              yerr=[row[error] for row in rows] if error else None,
                              fmt=style, color=f"C{colour}", capsize=3, label=f"{flavour}{label}")
        axis.set_xscale("log")
        axis.set_xticks(ALPHAS, [str(alpha) for alpha in ALPHAS])
        axis.minorticks_off()
        axis.set_xlabel("alpha (PMOS:NMOS width)")
        axis.set_ylabel(ylabel)
        axis.set_title(corner.name)
        axis.grid(True, alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plots(study, directory):
    directory.mkdir(parents=True, exist_ok=True)
    sigma = directory / "sigma.png"
    delay = directory / "td.png"
    plot(study, sigma, "sigma (uV)", [("", "sigma_uv", "sigma_se_uv", "o-")])
    plot(study, delay, "t_d (ps)", [(" t_d+", "td_pos_ps", None, "o-"), (" t_d-", "td_neg_ps", None, "s--")])
    return sigma, delay


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines + [""]


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=100, break_on_hyphens=False) + [""]


def percent(fraction):
    return f"{round(fraction * 100)} %"


def variant_table(corner, columns):
    """Flavour and alpha, then (heading, column or function, format) for each variant."""
    header = ["flavour", "alpha"] + [heading for heading, _, _ in columns]
    rows = []
    for flavour in FLAVOURS:
        for alpha in ALPHAS:
            row = corner.variants.get((flavour, alpha))
            if row is None:
                cells = ["missing"] + [""] * (len(columns) - 1)
            else:
                cells = [format(source(row) if callable(source) else row[source], form)
                         for _, source, form in columns]
            rows.append([flavour, str(alpha)] + cells)
    return table(header, rows)


def missing(study):
    lines = []
    for corner in study.corners:
        for flavour in FLAVOURS:
            for alpha in ALPHAS:
                if (flavour, alpha) in corner.variants:
                    continue
                failed = corner.failed.get((flavour, alpha))
                if failed:
                    lines.append(f"- {flavour} alpha {alpha} at {corner.name}: failed, {failed['reason']} "
                                 f"(2 g_eq / (G_m - g_ds) = {failed['hold']:.2f}, V_S {failed['vs_v']:.3f} V)")
                    continue
                points = corner.points.get((flavour, alpha))
                note = f" ({points} offsets, no fit row)" if points else ""
                lines.append(f"- {flavour} alpha {alpha} at {corner.name}{note}")
    return lines


def corner_points(corner, row):
    return corner.points[(row["flavour"], row["alpha"])]


def design(study):
    template = study.template.upper()
    corners = ", ".join(corner.name for corner in study.corners)
    out = paragraph(
        "The entropy latch is a pair of cross-coupled inverters whose nodes V1 and V2 are equalised",
        "while EQ is high and resolve to a random bit when EQ falls. The study varies alpha, the",
        "PMOS:NMOS width ratio of the inverters, which sets their gain, noise and speed.")
    out += ["## 1. Design and method", ""]
    out += paragraph(
        "Each variant is one latch's netlist at one alpha, compacted from that latch's own stick on",
        f"template {template}, extracted, and simulated in ngspice at every corner ({corners}).",
        f"Alpha takes the values {', '.join(map(str, ALPHAS[:-1]))} and {ALPHAS[-1]} in the two",
        "flavours listed below. The core flavour is rng_eqlatch_s's netlist and stick, whose",
        "equaliser adds lvt pfets on EQB to the nfet on EQ, since V_S rises toward VPWR with alpha and",
        "an nfet alone loses its overdrive. The logic flavour is rng_eqlatch_1's, with the nfet alone.")
    out += table(["flavour", "NMOS", "PMOS", "drawn as", "equaliser"],
                 [[name, *models, *EQUALISERS[name]] for name, models in FLAVOURS.items()])
    out += paragraph(
        "Device noise is not simulated in the transient. Noise comes from a Gaussian source in series",
        "with each core gate (ngspice's trrandom, which holds each value for one step nt), whose rms",
        "follows eq. (3) of the latch paper, with the factors gamma and alpha_n, the one-sided PSD",
        "and the step nt listed below. ngspice's trnoise on this machine does not follow setseed, so",
        "it would give unrepeatable runs. Many noisy copies of the latch decide in each",
        "transient at a static offset x applied to the latch, and a positive offset drives Q to 0.",
        "The trip mu and the input-referred sigma are fitted by maximum likelihood to the count of",
        "ones, with P(Q=1) = Phi((mu - x) / sigma) and standard errors from the observed information.")
    for number, corner in enumerate(study.corners, 1):
        rows = list(corner.variants.values())
        session = (f"The corner's one ngspice session took {rows[0]['wall_s'] / 60:.0f} min of wall time "
                   f"for {rows[0]['transients']} transients. ") if rows else ""
        out += [f"### 1.{number} {corner.name}", "",
                session + f"The method figures of each variant at {corner.name} are listed below.", ""]
        out += variant_table(corner, [
            ("cell", "cell", ""),
            ("gamma", "gamma", ".3g"),
            ("alpha_n", "alpha_n", ".3g"),
            ("PSD (V^2/Hz)", "psd_v2hz", ".3g"),
            ("nt (ps)", "nt_ps", ".3g"),
            ("copies", "copies", "d"),
            ("transients", "transients", "d"),
            ("offsets", lambda row, c=corner: corner_points(c, row), "d"),
            ("wall (s)", "wall_s", ".0f")])

    gaps = missing(study)
    if gaps:
        out += ["The variants below have no fit row in this run and are printed as missing in every table. "
                "A variant whose equaliser cannot hold V1 = V2 with EQ high has no equalised start, so "
                "none of its decision figures exists. Its operating point is given instead.",
                ""] + gaps + [""]
    else:
        out += ["Every variant of both flavours has a row at every corner.", ""]
    return out


def decisions(study, paths, out_dir):
    links = " and ".join(f"[{path.name}]({os.path.relpath(path, out_dir)})" for path in paths)
    out = ["## 2. Decision figures", ""]
    out += paragraph(
        "t_d+ and t_d- are the decision delays from a start on either side of the trip, and the",
        "hand t_d is tau ln(dV_f/dV_i) with tau = C/G_m at the operating point, dV_f = VPWR/3 and",
        "dV_i = 50 uV. The noise column is the rms that eq. (3) gives the noise sources, and the eq. (3)",
        "sigma is sqrt(2 kT gamma / (alpha_n C)), the input-referred sigma that eq. (3) predicts.",
        f"Energy is given per decision. Sigma and t_d against alpha are plotted in {links}.")
    for number, corner in enumerate(study.corners, 1):
        out += [f"### 2.{number} {corner.name}", "",
                f"The decision figures at {corner.name} are listed below.", ""]
        out += variant_table(corner, [
            ("sigma (uV)", "sigma_uv", ".1f"),
            ("s.e. (uV)", "sigma_se_uv", ".1f"),
            ("eq. (3) sigma (uV)", "sigma_est_uv", ".1f"),
            ("t_d+ (ps)", "td_pos_ps", ".0f"),
            ("t_d- (ps)", "td_neg_ps", ".0f"),
            ("tau (ps)", "tau_ps", ".1f"),
            ("hand t_d (ps)", "td_hand_ps", ".0f"),
            ("G_m (uS)", "gm_us", ".1f"),
            ("noise (mV rms)", "noise_rms_mv", ".3f"),
            ("energy (fJ)", "energy_fj", ".2f"),
            ("static (uA)", "istatic_ua", ".3g")])
        out += [f"The operating point with EQ high and the AC capacitances at {corner.name} are listed below.", ""]
        out += variant_table(corner, [
            ("V_s (V)", "vs_v", ".3f"),
            ("g_ds (uS)", "gds_us", ".2f"),
            ("C_tot (fF)", "ctot_ff", ".2f"),
            ("C_c (fF)", "cc_ff", ".2f"),
            ("C (fF)", "c_ff", ".2f"),
            ("V_out0 (V)", "vout0_v", ".3f")])
    return out


def offsets(study):
    out = ["## 3. Offsets", ""]
    out += paragraph(
        "The trip is the applied offset that balances the latch, and mu is the fit's 50 % point.",
        "The measured offset per fF is taken with a capacitance added on one node, EQ's charge",
        "injection included, and stands beside the offset per fF of eq. (2). The drawn dC is the",
        "extracted difference between the two nodes, and its offset is compared with sigma.")
    for number, corner in enumerate(study.corners, 1):
        out += [f"### 3.{number} {corner.name}", "",
                f"The offsets at {corner.name} are listed below.", ""]
        out += variant_table(corner, [
            ("trip (uV)", "trip_uv", ".1f"),
            ("mu (uV)", "mu_uv", ".1f"),
            ("measured (uV/fF)", "offset_per_ff_uv", ".1f"),
            ("eq. (2) (uV/fF)", "eq2_per_ff_uv", ".1f"),
            ("drawn dC (fF)", "dc_ff", ".4f"),
            ("offset of dC (uV)", "offset_dc_uv", ".2f"),
            ("sigma (uV)", "sigma_uv", ".1f"),
            ("offset / sigma", lambda row: row["offset_dc_uv"] / row["sigma_uv"], ".2g")])
    return out


def late_bits(study):
    delay_uv = late.D0_V * 1e6
    target = f"{late.TARGET:.0e}".replace("e-0", "e-")
    out = ["## 4. Late bits", ""]
    out += paragraph(
        "Q holds its level with EQ high (q_eq, 1 for VPWR and 0 for VGND) until V1 moves far, so a",
        "bit still unresolved at the capture edge reads as q_eq. The logic flavour's first buffer",
        "stage switches above the core's V_S and the core flavour's below it, so q_eq is 0 for the",
        f"first and 1 for the second. The Liberty's EQ-to-Q delay is measured from a {delay_uv:g} uV start, so a bit",
        f"whose start lies within {delay_uv:g} uV of the trip is late when captured at that delay.",
        f"t_extra is the further time that brings the late fraction down to {target}, as",
        "the start that just resolves shrinks by exp(-t/tau). p1 is P(Q=1) with late bits read as",
        "q_eq, and H_min is the min-entropy of one bit.")
    for number, corner in enumerate(study.corners, 1):
        out += [f"### 4.{number} {corner.name}", "",
                f"The late bits at {corner.name}, at the Liberty's delay and t_extra later, are listed below.", ""]
        out += variant_table(corner, [
            ("q_eq", "q_eq", "d"),
            ("p_late", "p_late", ".3g"),
            ("p1", "p1", ".4f"),
            ("H_min", "hmin", ".4f"),
            ("t_extra (ps)", "t_extra_ps", ".0f"),
            ("p_late, later", "p_late_long", ".3g"),
            ("p1, later", "p1_long", ".4f"),
            ("H_min, later", "hmin_long", ".4f")])
    return out


def trends(study):
    columns = [(corner, flavour) for corner in study.corners for flavour in FLAVOURS]
    band = percent(BAND - 1)
    out = ["## 5. Trends beside the latch paper", ""]
    out += paragraph(
        "The paper \"Design Space Exploration of TRNG Latches for Improved Entropy and Efficiency\"",
        "(section IV) states the trends below, which are given for comparison only. A figure rises",
        f"when its value at the last alpha of the span is more than {band} above its value at the",
        f"first, falls when it is more than {band} below, and is flat otherwise. The span is cut to",
        "the alphas present. t_d is the larger of t_d+ and t_d-.")

    rows = []
    for label, low, high, paper, figure in (
            ("sigma", ALPHAS[0], KNEE, "rises", lambda row: row["sigma_uv"]),
            ("G_m", ALPHAS[0], KNEE, "rises (the PMOS adds gain)", lambda row: row["gm_us"]),
            ("G_m", KNEE, ALPHAS[-1], "flat", lambda row: row["gm_us"]),
            ("t_d", ALPHAS[0], ALPHAS[-1], "rises", worst_td),
            ("t_d G_m", ALPHAS[0], ALPHAS[-1], "flat (t_d inverse to G_m)",
             lambda row: worst_td(row) * row["gm_us"])):
        cells = [span_trend(corner, flavour, low, high, figure)[1] for corner, flavour in columns]
        rows.append([label, f"{low} to {high}", paper] + cells)

    energy = []
    for corner, flavour in columns:
        word, text = span_trend(corner, flavour, ALPHAS[0], ALPHAS[-1], lambda row: row["energy_fj"])
        gain, _ = span_trend(corner, flavour, ALPHAS[0], ALPHAS[-1], lambda row: row["gm_us"])
        if word is not None:
            text += ", follows G_m" if word == gain else f", G_m {gain}"
        energy.append(text)
    rows.append(["energy", f"{ALPHAS[0]} to {ALPHAS[-1]}", "follows G_m"] + energy)

    header = ["figure", "alpha", "latch paper"] + [f"{corner.name} {flavour}" for corner, flavour in columns]
    out += ["The trends against alpha are listed below.", ""] + table(header, rows)

    out += paragraph(
        "The flavours are compared at the least and the greatest alpha that both have, by the",
        f"same {band} band on the ratio of logic to core. They are listed below.")
    rows = [
        ["t_d, logic against core", "low", "logic higher (slower)"]
        + [flavour_compare(corner, worst_td, "least") for corner in study.corners],
        ["sigma, logic against core", "low", "logic higher (noisier)"]
        + [flavour_compare(corner, lambda row: row["sigma_uv"], "least") for corner in study.corners],
        ["sigma, logic against core", "high", "logic lower (core overtakes)"]
        + [flavour_compare(corner, lambda row: row["sigma_uv"], "greatest") for corner in study.corners]]
    out += table(["figure", "alpha", "latch paper"] + [corner.name for corner in study.corners], rows)
    out += ["The high alpha chosen for rng_eqlatch_s: see section 6.", ""]
    return out


def chosen(study, choice):
    out = ["## 6. Alpha of rng_eqlatch_s", ""]
    if choice is None:
        return out + ["No choice is recorded for rng_eqlatch_s.", ""]

    flavour, alpha, reason = choice
    nmos, pmos = FLAVOURS[flavour]
    out += paragraph(f"rng_eqlatch_s takes the {flavour} flavour ({nmos} with {pmos}) at alpha {alpha}.", reason)
    out += ["Its figures at each corner are listed below.", ""]
    rows = []
    for corner in study.corners:
        row = corner.variants.get((flavour, alpha))
        if row is None:
            rows.append([corner.name, "missing"] + [""] * 6)
            continue
        rows.append([corner.name, f"{row['sigma_uv']:.1f}", f"{row['td_pos_ps']:.0f}", f"{row['td_neg_ps']:.0f}",
                     f"{row['p_late']:.3g}", f"{row['hmin']:.4f}", f"{row['t_extra_ps']:.0f}",
                     f"{row['hmin_long']:.4f}"])
    return out + table(["corner", "sigma (uV)", "t_d+ (ps)", "t_d- (ps)", "p_late", "H_min",
                        "t_extra (ps)", "H_min, later"], rows)


def markdown(study, choice, paths, out_dir):
    out = [f"<!-- Generated by {GENERATOR} from run {study.run}; do not edit. -->",
           f"# Entropy latch alpha study, template {study.template.upper()}", ""]
    out += design(study)
    out += decisions(study, paths, out_dir)
    out += offsets(study)
    out += late_bits(study)
    out += trends(study)
    out += chosen(study, choice)
    return "\n".join(out).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.report")
    parser.add_argument("--csv-dir", default="build/study/b")
    parser.add_argument("--out", default="study/report.md")
    parser.add_argument("--plots", default="build/study/plots")
    parser.add_argument("--choice", default=str(ROOT / "study" / "choice.toml"))
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        study = load(Path(args.csv_dir))
        choice = read_choice(Path(args.choice))
        paths = plots(study, Path(args.plots))
    except ReportError as e:
        print(f"study.report: {e}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(study, choice, paths, out.resolve().parent))
    print(f"study.report: {out} and {len(paths)} plots in {args.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
