# ==============================================================================
# test_study_checks.py
# Tests of the study's second calculations
# ==============================================================================
import csv
from pathlib import Path

import pytest

from study import checks
from study.checks import CheckError

CASES = Path(__file__).resolve().parent / "cases" / "study_checks"
LIB = CASES / "latch.lib"
CELL = "sarco_b__rng_eqlatch_1"
GOOD = {"cell": CELL, "corner": "tt_025C_1v80", "td_pos_ps": 1000.0, "td_neg_ps": 1000.0, "td_hand_ps": 1000.0,
        "sigma_uv": 600.0, "sigma_est_uv": 600.0, "istatic_ua": 32298 / 1.8 / 1e3, "vs_v": 0.8, "gm_us": 80.0,
        "c_ff": 9.8, "trip_uv": -55.0, "offset_per_ff_uv": 3276.0, "energy_fj": 68.3}
BENCH = (-55.0, 3276.0)
CHAR = CASES / "char_tt.json"


def results(row):
    return {name.split(" ")[0] + (name.split(" ")[3] if name.startswith("t_d") else ""): passed
            for name, _, _, _, passed in checks.check_corner(row, 1.8, LIB, CELL, CHAR, BENCH)}


def test_good_row_passes():
    assert all(results(GOOD).values())


@pytest.mark.parametrize("column, bound", [("td_pos_ps", checks.TD_BOUND), ("td_neg_ps", checks.TD_BOUND),
                                           ("sigma_uv", checks.SIGMA_BOUND)])
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_passes_and_just_past_fails(column, bound, side):
    second = {"td_pos_ps": "td_hand_ps", "td_neg_ps": "td_hand_ps", "sigma_uv": "sigma_est_uv"}[column]
    inside = dict(GOOD, **{column: GOOD[second] * bound ** side * (1 - 1e-3 * side)})
    past = dict(GOOD, **{column: GOOD[second] * bound ** side * (1 + 1e-3 * side)})
    assert all(results(inside).values())
    assert not all(results(past).values())


@pytest.mark.parametrize("side", [1, -1])
def test_static_power_past_its_bound_fails(side):
    row = dict(GOOD, istatic_ua=GOOD["istatic_ua"] * checks.STATIC_BOUND ** side * (1 + 1e-3 * side))
    assert results(row)["static"] is False


@pytest.mark.parametrize("column, key", [("vs_v", "V_S"), ("gm_us", "G_m"), ("c_ff", "C_tot")])
@pytest.mark.parametrize("side", [1, -1])
def test_operating_point_past_its_bound_fails(column, key, side):
    inside = dict(GOOD, **{column: GOOD[column] * checks.OP_BOUND ** side * (1 - 1e-3 * side)})
    past = dict(GOOD, **{column: GOOD[column] * checks.OP_BOUND ** side * (1 + 1e-3 * side)})
    assert results(inside)[key] is True
    assert results(past)[key] is False


@pytest.mark.parametrize("side", [1, -1])
def test_energy_just_inside_passes_and_just_past_fails(side):
    inside = dict(GOOD, energy_fj=68.3 * checks.ENERGY_BOUND ** side * (1 - 1e-3 * side))
    past = dict(GOOD, energy_fj=68.3 * checks.ENERGY_BOUND ** side * (1 + 1e-3 * side))
    assert results(inside)["energy"] is True
    assert results(past)["energy"] is False


@pytest.mark.parametrize("arcs, message", [
    ("[]", "no fall_power and rise_power table"),
    ('[{"fall_power": [[6.28e-14]]}]', "no fall_power and rise_power table"),
    ('[{"fall_power": [["x"]], "rise_power": [[5e-15]]}]', "no fall_power and rise_power table"),
    ('[{"fall_power": [[-6.28e-14]], "rise_power": [[5e-15]]}]', "is not above 0"),
])
def test_energy_table_missing_or_garbled_fails(tmp_path, arcs, message):
    (tmp_path / "x.json").write_text('{"arcs": ' + arcs + "}")
    with pytest.raises(CheckError, match=message):
        checks.char_energy(tmp_path / "x.json")


def test_characterisation_result_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot be read"):
        checks.char_operating_point(tmp_path / "none.json")
    (tmp_path / "x.json").write_text('{"hand": {"vs_v": 0.8}}')
    with pytest.raises(CheckError, match="no operating point"):
        checks.char_operating_point(tmp_path / "x.json")


def test_a_factor_of_two_fails_every_figure():
    for column in ("td_pos_ps", "td_neg_ps", "sigma_uv", "istatic_ua", "vs_v", "gm_us", "c_ff", "energy_fj"):
        for factor in (2.0, 0.5):
            assert not all(results(dict(GOOD, **{column: GOOD[column] * factor})).values())


def test_leakage_of_the_named_cell_only():
    assert checks.leakage_eq_nw(LIB, CELL) == 32298.0
    assert checks.leakage_eq_nw(LIB, "sarco_b__other") == 5.0


@pytest.mark.parametrize("text, message", [
    ('library (x) {\n    cell (other) {\n    }\n}\n', "no cell"),
    ('library (x) {\n    leakage_power_unit : "1nW";\n    cell (sarco_b__rng_eqlatch_1) {\n'
     '        leakage_power () {\n            value : 1;\n            when : "!EQ";\n        }\n    }\n}\n',
     'no leakage_power when "EQ"'),
    ('library (x) {\n    cell (sarco_b__rng_eqlatch_1) {\n    }\n}\n', "no leakage_power_unit"),
    ('library (x) {\n    cell (sarco_b__rng_eqlatch_1) {\n', "no closing brace"),
])
def test_liberty_without_the_figure_fails(tmp_path, text, message):
    path = tmp_path / "x.lib"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        checks.leakage_eq_nw(path, CELL)


def write(path, row, drop=None):
    columns = [c for c in checks.COLUMNS + checks.SIGNED if c != drop]
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, columns)
        writer.writeheader()
        writer.writerow({c: row[c] for c in columns})


def test_rows_read_and_fail_on_missing_or_garbled(tmp_path):
    path = tmp_path / "variants_tt_025C_1v80.csv"
    write(path, GOOD)
    assert checks.rows(path)[0]["td_hand_ps"] == 1000.0
    write(path, GOOD, drop="sigma_est_uv")
    with pytest.raises(CheckError, match="column sigma_est_uv is missing"):
        checks.rows(path)
    write(path, dict(GOOD, sigma_uv="nan"))
    with pytest.raises(CheckError, match="not above 0"):
        checks.rows(path)
    write(path, dict(GOOD, td_pos_ps="fast"))
    with pytest.raises(CheckError, match="not a number"):
        checks.rows(path)
    with pytest.raises(CheckError, match="cannot be read"):
        checks.rows(tmp_path / "none.csv")


def test_main_fails_without_the_cells_row(tmp_path, capsys):
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        write(tmp_path / f"variants_{corner}.csv", dict(GOOD, cell="sarco_b__eqlatch_logic_a4"))
    assert checks.main(["--csv-dir", str(tmp_path), "--lib-dir", str(CASES), "--char-dir", str(CASES)]) == 1
    assert "0 rows of sarco_b__rng_eqlatch_1" in capsys.readouterr().err


@pytest.mark.parametrize("column, key", [("trip_uv", "trip"), ("offset_per_ff_uv", "offset")])
def test_bench_figures_past_their_bound_or_of_the_other_sign_fail(column, key):
    for side in (1, -1):
        inside = dict(GOOD, **{column: GOOD[column] * checks.BENCH_BOUND ** side * (1 - 1e-3 * side)})
        past = dict(GOOD, **{column: GOOD[column] * checks.BENCH_BOUND ** side * (1 + 1e-3 * side)})
        assert results(inside)[key] is True
        assert results(past)[key] is False
    assert results(dict(GOOD, **{column: -GOOD[column]}))[key] is False


def test_bench_that_fails_or_prints_nothing_fails(tmp_path, monkeypatch):
    class Done:
        def __init__(self, code, out):
            self.returncode, self.stdout, self.stderr = code, out, "eqlatch: made-up failure"

    corner = ("tt_025C_1v80", "tt", 1.8, 25.0)
    monkeypatch.setattr(checks.subprocess, "run", lambda *a, **k: Done(1, ""))
    with pytest.raises(CheckError, match="exited with 1"):
        checks.bench_figures(CELL, tmp_path / "x.spice", corner, ".lib x tt", tmp_path / "bench")
    monkeypatch.setattr(checks.subprocess, "run", lambda *a, **k: Done(0, "trip_test_uv = -3000\n"))
    with pytest.raises(CheckError, match="printed no voff_bal_uv"):
        checks.bench_figures(CELL, tmp_path / "x.spice", corner, ".lib x tt", tmp_path / "bench")
    monkeypatch.setattr(checks.subprocess, "run", lambda *a, **k: Done(0, "trip_test_uv = -3300\nvoff_bal_uv = 3245\n"))
    assert checks.bench_figures(CELL, tmp_path / "x.spice", corner, ".lib x tt", tmp_path / "bench") == (-55.0, 3245.0)


def test_listed_miss_does_not_fail_but_an_unlisted_one_does(tmp_path, monkeypatch, capsys):
    for corner, vdd in (("tt_025C_1v80", 1.8), ("ss_100C_1v60", 1.6)):
        write(tmp_path / f"variants_{corner}.csv", dict(GOOD, c_ff=GOOD["c_ff"] * 1.06, istatic_ua=32298 / vdd / 1e3))
        (tmp_path / f"{CELL}.{corner}.json").write_text(CHAR.read_text())
        (tmp_path / f"sarco_b__{corner}.lib").write_text(LIB.read_text())
    args = ["--csv-dir", str(tmp_path), "--lib-dir", str(tmp_path), "--char-dir", str(tmp_path)]
    monkeypatch.setitem(checks.LISTED_MISSES, ("ss_100C_1v60", "C_tot + C_c"), "made-up test reason")
    assert checks.main(args) == 1
    out = capsys.readouterr().out
    assert "| ss_100C_1v60 | C_tot + C_c (fF) / the characterisation's" in out and "MISS (listed" in out
    assert "| tt_025C_1v80 | C_tot + C_c (fF) / the characterisation's | 10.39 | 9.8 | 1.060 | FAIL |" in out
    monkeypatch.setitem(checks.LISTED_MISSES, ("tt_025C_1v80", "C_tot + C_c"), "made-up test reason")
    assert checks.main(args) == 0
