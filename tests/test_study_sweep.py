# ==============================================================================
# test_study_sweep.py
# Tests of the latch study's sweep and session
# ==============================================================================
import math
import re
import shutil
from pathlib import Path

import pytest
from scipy import special

from sim.spice import Session, SimError
from study import sweep
from study.sweep import StudyError, Variant

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study_sweep"
LATCH = ROOT / "tests" / "cases" / "eqlatch"
CASE_CELL = "sarco_b__rng_eqlatch_1"
ALTER = re.compile(r"^alter voff(\d+) dc = (\S+)$")
DIFFERENCE = re.compile(r"^d_v1_(\d+)(?:_(\d+))?$")
RESOLUTION_V = 2.05 * sweep.BRACKET_V / 2**sweep.TRIP_STEPS


# ------------------------------------------------------------------------------
# Fake sessions
# ------------------------------------------------------------------------------
class FakeSession:
    """Keeps the offsets that alter sets and answers each printed name with answer(name)."""

    def __init__(self, answer):
        self.answer = answer
        self.offsets = {}
        self.sent = []
        self.prints = []
        self.transients = 0

    def send(self, commands):
        self.sent += commands
        for command in commands:
            m = ALTER.match(command)
            if m:
                self.offsets[int(m.group(1))] = float(m.group(2))
        return []

    def tran(self, step_s, stop_s, tmax_s):
        self.transients += 1

    def values(self, commands):
        self.sent += commands
        assert commands[-1].startswith("print ")
        names = commands[-1].split()[1:]
        self.prints.append(names)
        found = {}
        for name in names:
            value = self.answer(name)
            if value is not None:
                found[name] = value
        return found


def latch(trips):
    """Noiseless latches: V1 - V2 is 1 V while the offset is below the trip, -1 V above it."""
    session = None

    def answer(name):
        v = int(DIFFERENCE.match(name).group(1))
        gap = trips[v] - session.offsets.get(v, 0.0)
        return math.copysign(1.0, gap) if gap else 0.0

    session = FakeSession(answer)
    return session


def noisy_latches(copies, mu_v, sigma_v):
    """Noisy copies of one latch: the first round(copies * P(Q=1)) copies decide 1."""
    session = None

    def answer(name):
        k = int(DIFFERENCE.match(name).group(2))
        ones = round(copies * special.ndtr((mu_v - session.offsets[0]) / sigma_v))
        return 1.0 if k < ones else -1.0

    session = FakeSession(answer)
    return session


def cells(*names):
    return [Variant(name, "core", 1, None, None) for name in names]


# ------------------------------------------------------------------------------
# Variant lists
# ------------------------------------------------------------------------------
def variants_tree(tmp_path, case):
    (tmp_path / "study").mkdir()
    shutil.copy(CASES / case, tmp_path / "study" / "variants_b.toml")
    return tmp_path


@pytest.mark.parametrize("case, message", [
    ("bad_name.toml", r"sarco_b__eqlatch_core_x4 is not a variant name"),
    ("other_template.toml", r"sarco_a__eqlatch_logic_a8 is not a variant name sarco_b__"),
    ("no_cells.toml", r"variants_b.toml: no \[library\] cells \('cells'\)"),
    ("garbled.toml", r"variants_b.toml: no \[library\] cells \(.+\)"),
])
def test_bad_variant_list_fails(tmp_path, case, message):
    with pytest.raises(StudyError, match=message):
        sweep.cell_names("b", variants_tree(tmp_path, case))


def test_missing_variant_list_fails(tmp_path):
    with pytest.raises(StudyError, match=r"variants_b.toml: no \[library\] cells \(.*No such file"):
        sweep.cell_names("b", tmp_path)


def test_empty_variant_list_fails(tmp_path):
    with pytest.raises(StudyError):
        sweep.cell_names("b", variants_tree(tmp_path, "empty_cells.toml"))


def makefile_variants():
    text = (ROOT / "Makefile").read_text()
    alphas = re.search(r"^ALPHAS\s*:?=\s*(.+?)\s*$", text, re.M)
    variants = re.search(r"^VARIANTS\s*:?=\s*\$\(foreach f,([^,]+),\$\(foreach a,\$\(ALPHAS\),"
                         r"eqlatch_\$\(f\)_a\$\(a\)\)\)\s*$", text, re.M)
    assert alphas and variants, "the Makefile's ALPHAS or VARIANTS line is not in the form this test reads"
    return [f"eqlatch_{flavour}_a{alpha}" for flavour in variants.group(1).split() for alpha in alphas.group(1).split()]


@pytest.mark.parametrize("tname", ["a", "b"])
def test_committed_variant_lists(tname):
    names = sweep.cell_names(tname)
    expected = [f"sarco_{tname}__eqlatch_{flavour}_a{alpha}"
                for flavour in ("core", "logic") for alpha in (1, 2, 4, 8, 12, 17, 24)]
    assert sorted(names) == sorted(expected)
    assert len(set(names)) == 14

    made = [f"sarco_{tname}__{variant}" for variant in makefile_variants()]
    assert len(set(made)) == len(made)
    assert sorted(made) == sorted(names)


# ------------------------------------------------------------------------------
# Extracted netlists
# ------------------------------------------------------------------------------
def extracted(tmp_path, cell, case="extracted.spice"):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text((LATCH / case).read_text().replace(CASE_CELL, cell))
    return tmp_path


def test_library_latch_loads_with_its_flavour_and_alpha(tmp_path):
    variant = sweep.load(CASE_CELL, extracted(tmp_path, CASE_CELL), "logic", 17)
    assert (variant.cell, variant.flavour, variant.alpha) == (CASE_CELL, "logic", 17)
    assert variant.caps == pytest.approx((0.62e-15, 0.63e-15), rel=1e-9, abs=0)
    assert variant.sub[1] == ["EQ", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_variant_takes_flavour_and_alpha_from_its_name(tmp_path):
    cell = "sarco_b__eqlatch_logic_a12"
    variant = sweep.load(cell, extracted(tmp_path, cell))
    assert (variant.flavour, variant.alpha) == ("logic", 12)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match=r"sarco_b__eqlatch_core_a4: can't read the netlist .*"
                                         r"build/extracted/sarco_b__eqlatch_core_a4.spice"):
        sweep.load("sarco_b__eqlatch_core_a4", tmp_path)


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(StudyError, match=r"no capacitor, so not an extracted netlist"):
        sweep.load(CASE_CELL, extracted(tmp_path, CASE_CELL, "schematic.spice"), "core", 1)


@pytest.mark.parametrize("flavour, alpha", [(None, None), ("core", None), (None, 4)])
def test_other_cell_without_flavour_and_alpha_fails(tmp_path, flavour, alpha):
    with pytest.raises(StudyError, match=rf"{CASE_CELL} is not a variant name"):
        sweep.load(CASE_CELL, extracted(tmp_path, CASE_CELL), flavour, alpha)


# ------------------------------------------------------------------------------
# Noise step and stop times
# ------------------------------------------------------------------------------
def test_noise_step_of_exactly_5_ps_passes():
    assert sweep.noise_step([20e-12]) == pytest.approx(5e-12, rel=1e-9, abs=0)


def test_noise_step_under_5_ps_fails():
    with pytest.raises(StudyError, match=r"the shortest tau, 20.0 ps, leaves no noise step of 5 ps or more"):
        sweep.noise_step([19.99e-12])


@pytest.mark.parametrize("tau_s", [210e-12, 1e-9, 1e-6])
def test_noise_step_stops_at_its_maximum(tau_s):
    assert sweep.noise_step([tau_s]) == pytest.approx(sweep.NT_MAX_PS * 1e-12, rel=1e-9, abs=0)


def test_noise_step_stays_on_its_grid_and_under_a_quarter_tau():
    for tau_ps in range(20, 2001):
        step_ps = sweep.noise_step([tau_ps * 1e-12]) * 1e12
        assert 5 <= step_ps <= min(sweep.NT_MAX_PS, tau_ps / sweep.NT_PER_TAU) * (1 + 1e-12)
        assert step_ps / 5 == pytest.approx(round(step_ps / 5), abs=1e-9)


@pytest.mark.parametrize("taus_s", [[40e-12, 1e-9], [1e-9, 40e-12]])
def test_noise_step_follows_the_shortest_tau(taus_s):
    assert sweep.noise_step(taus_s) == pytest.approx(10e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("steps", [4.0, 4.0 * (1 + 1e-9)])
def test_stop_lands_in_the_middle_of_a_step(steps):
    nt = 5e-12
    stop = sweep.off_grid(steps * nt, nt)
    assert stop == pytest.approx(4.5 * nt, rel=1e-12, abs=0)
    assert stop >= steps * nt


def test_stop_is_never_before_the_time_asked():
    nt = 5e-12
    assert sweep.off_grid(4.8 * nt, nt) >= 4.8 * nt


# ------------------------------------------------------------------------------
# Printed values and counts
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("missing", ["d_v1_1", "d_v1_44"])
def test_missing_final_difference_fails(missing):
    session = FakeSession(lambda name: None if name == missing else 1.0)
    nodes = [(f"v1_{v}", f"v2_{v}") for v in range(45)]
    with pytest.raises(StudyError, match=rf"no value printed for {missing}$"):
        sweep.final_differences(session, nodes)


def test_print_values_sends_commands_once_and_reads_every_chunk():
    names = [f"x_{n}" for n in range(45)]
    session = FakeSession(lambda name: float(name[2:]))
    found = sweep.print_values(session, ["op", "let x_0 = 0"], names)
    assert found == {name: float(name[2:]) for name in names}
    assert [len(chunk) for chunk in session.prints] == [40, 5]
    assert session.sent.count("op") == 1


@pytest.mark.parametrize("missing", ["x_3", "x_42"])
def test_missing_printed_value_fails(missing):
    session = FakeSession(lambda name: None if name == missing else 1.0)
    with pytest.raises(StudyError, match=rf"ngspice printed no value for {missing}$"):
        sweep.print_values(session, ["op"], [f"x_{n}" for n in range(45)])


@pytest.mark.parametrize("ones", [(7, 19), (19, 7)])
def test_ones_are_counted_per_variant(ones):
    copies = 25
    undecided = (1, 0) if ones[0] < ones[1] else (0, 1)

    def answer(name):
        m = DIFFERENCE.match(name)
        v, k = int(m.group(1)), int(m.group(2))
        if k >= ones[v]:
            return -1.2
        return 0.004 if undecided[v] and k == 0 else 1.2

    session = FakeSession(answer)
    assert sweep.count_ones(session, cells("first", "second"), copies) == (list(ones), list(undecided))
    assert [len(chunk) for chunk in session.prints] == [40, 10]


# ------------------------------------------------------------------------------
# Trip bisection
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("trips", [(3.1e-3, -7.4e-3), (-7.4e-3, 3.1e-3)])
def test_trip_bisection_finds_each_trip(trips):
    session = latch(trips)
    notes = []
    found = sweep.bisect_trip(session, cells("first", "second"), 1e-9, notes.append)
    assert set(found) == {0, 1}
    for v in (0, 1):
        assert abs(found[v] - trips[v]) <= RESOLUTION_V
    assert session.transients == 2 + sweep.TRIP_STEPS
    assert notes and notes[0].startswith(f"trip bisection: {sweep.TRIP_STEPS} steps")


@pytest.mark.parametrize("trip", [-sweep.BRACKET_V + 1e-6, 1.05 * sweep.BRACKET_V - 1e-6])
def test_trip_just_inside_the_bracket_is_found(trip):
    found = sweep.bisect_trip(latch((0.0, trip)), cells("first", "second"), 1e-9, lambda text: None)
    assert abs(found[1] - trip) <= RESOLUTION_V


@pytest.mark.parametrize("trip", [-sweep.BRACKET_V - 1e-6, 1.05 * sweep.BRACKET_V + 1e-6])
def test_trip_just_outside_the_bracket_fails(trip):
    with pytest.raises(StudyError, match=r"second: offsets -20 and 21 mV do not give opposite decisions"):
        sweep.bisect_trip(latch((0.0, trip)), cells("first", "second"), 1e-9, lambda text: None)


# ------------------------------------------------------------------------------
# Noisy variant
# ------------------------------------------------------------------------------
@pytest.fixture
def noisy_case(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep.spice, "models", lambda process: f".lib models.lib {process}")
    variant = sweep.load(CASE_CELL, extracted(tmp_path, CASE_CELL), "core", 1)
    row = {"template": "b", "corner": "tt_025C_1v80", "tau_ps": 120.0, "psd_v2hz": 1e-20, "_td_s": 300e-12,
           "sigma_est_uv": 400.0, "trip_uv": 30.0}
    return tmp_path, variant, row


def run_noisy(session, case, copies=100, steps=3):
    folder, variant, row = case
    notes, points = [], []
    fit, count = sweep.noisy_variant(session, folder, ("tt_025C_1v80", "tt", 1.8, 25), variant, row, copies, steps,
                                     notes.append, lambda *point: points.append(point), "test", 1)
    return fit, count, notes, points


def test_noisy_variant_fits_a_gaussian_latch(noisy_case):
    fit, count, notes, points = run_noisy(noisy_latches(100, 30e-6, 400e-6), noisy_case)
    assert fit.mu_v == pytest.approx(30e-6, abs=20e-6)
    assert fit.sigma_v == pytest.approx(400e-6, rel=0.1)
    assert count == len(points) == 3 + 4
    assert (noisy_case[0] / f"noise_{CASE_CELL}.sp").read_text().count("trrandom(") == 2 * 100


def test_noisy_variant_without_a_fit_fails(noisy_case):
    session = noisy_latches(100, 1.0, 400e-6)
    with pytest.raises(StudyError, match=rf"{CASE_CELL}: the fit failed: every point gave Q = 1, "
                                         r"so sigma is not bounded"):
        run_noisy(session, noisy_case)
    assert session.transients == 3 + 4 + 4
    assert session.sent[-1] == "remcirc"


# ------------------------------------------------------------------------------
# ngspice session
# ------------------------------------------------------------------------------
def session_value(folder, deck, seed):
    folder.mkdir()
    shutil.copy(CASES / deck, folder / deck)
    with Session(folder, "session", seed) as session:
        session.send([f"source {deck}", "tran 0.1n 10n"])
        return session.values(["let y = v(a)[55]", "print y"])["y"]


def test_session_prints_values(tmp_path):
    shutil.copy(CASES / "divider.sp", tmp_path)
    with Session(tmp_path, "session", 1) as session:
        session.send(["source divider.sp", "op"])
        assert session.values(["let top = v(a)", "let middle = v(b)", "print top middle"]) == {"top": 2.0,
                                                                                              "middle": 1.0}
    assert "middle = 1.0" in (tmp_path / "session.log").read_text()


def test_refused_command_fails(tmp_path):
    with Session(tmp_path, "session", 1) as session:
        with pytest.raises(SimError, match=r"nosuchvector is not available"):
            session.send(["print nosuchvector"])


def test_exited_session_fails(tmp_path):
    with Session(tmp_path, "session", 1) as session:
        session.proc.stdin.write("quit\n")
        session.proc.stdin.flush()
        with pytest.raises(SimError, match=r"ngspice (has exited|ended before)"):
            session.send(["op"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match=r"ngspice is not on PATH"):
        Session(tmp_path, "session", 1)


def test_trrandom_follows_the_seed(tmp_path):
    first = session_value(tmp_path / "first", "trrandom.sp", 5)
    assert session_value(tmp_path / "again", "trrandom.sp", 5) == first
    assert session_value(tmp_path / "other", "trrandom.sp", 6) != first


def test_trnoise_ignores_the_seed(tmp_path):
    """ngspice's trnoise on this machine draws a new sequence in every session, whatever setseed
    was given, so a noisy run could not be repeated. The study's noise sources are trrandom, which
    follows setseed. This test records that finding and fails once trnoise follows the seed."""
    first = session_value(tmp_path / "first", "trnoise.sp", 5)
    assert session_value(tmp_path / "again", "trnoise.sp", 5) != first


@pytest.mark.parametrize("q_v, level", [(1.63, 1), (1.8, 1), (0.17, 0), (0.0, 0)])
def test_q_level_with_eq_high(q_v, level):
    assert sweep.q_level(q_v, 1.8, "cell") == level


@pytest.mark.parametrize("q_v", [1.61, 0.19, 0.9])
def test_q_level_just_inside_either_rail_band_fails(q_v):
    with pytest.raises(sweep.StudyError, match="at neither rail"):
        sweep.q_level(q_v, 1.8, "cell")


# ------------------------------------------------------------------------------
# The equaliser's conductance
# ------------------------------------------------------------------------------
def sub_of(lines):
    return ("dut", ["EQ", "VGND", "VNB", "VPB", "VPWR", "Q"], [(n, line.split()) for n, line in enumerate(lines, 1)])


def test_an_nfet_equaliser_alone():
    sub = sub_of(["X4 v2 EQ v1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15"])
    assert sweep.equaliser_gds(0, sub, "x0") == "@m.x0.x4.msky130_fd_pr__nfet_01v8_lvt[gds]"


def test_the_complementary_equaliser_leaves_out_the_eqb_inverters():
    sub = sub_of(["X1 v1 EQ v2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15",
                  "X2 EQB EQ VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                  "X3 VPWR EQ EQB VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35",
                  "X5 v2 EQB v1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35",
                  "X6 v1 EQB v2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35",
                  "X7 v1 EQB VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35"])
    assert sweep.equaliser_gds(0, sub, "x0").split("+") == [
        "@m.x0.x1.msky130_fd_pr__nfet_01v8_lvt[gds]", "@m.x0.x5.msky130_fd_pr__pfet_01v8_lvt[gds]",
        "@m.x0.x6.msky130_fd_pr__pfet_01v8_lvt[gds]"]


def test_no_equaliser_between_the_nodes_fails():
    sub = sub_of(["X2 EQB EQ VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                  "X7 v1 EQB VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.35"])
    with pytest.raises(StudyError, match="no device between V1 and V2 with its gate on EQ or EQB"):
        sweep.equaliser_gds(0, sub, "x0")
