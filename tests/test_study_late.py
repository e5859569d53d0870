# ==============================================================================
# test_study_late.py
# Late bits, bias and min-entropy of the latch
# ==============================================================================
import math

import pytest
from scipy import integrate, special

from study import late
from study.late import LateError

TAU = 124e-12


def close(value, rel=1e-9):
    # pytest.approx's default absolute tolerance of 1e-12 would pass any figure in seconds or volts
    return pytest.approx(value, rel=rel, abs=0)


def test_late_fraction_of_one_sigma_at_zero_trip():
    assert round(late.late_fraction(0.0, 400e-6, 400e-6), 4) == 0.6827


@pytest.mark.parametrize("mu", [30e-6, 400e-6, 4e-3])
def test_late_fraction_is_even_in_mu(mu):
    assert late.late_fraction(mu, 400e-6, 50e-6) == late.late_fraction(-mu, 400e-6, 50e-6)


def test_late_fraction_keeps_the_far_tail():
    exact, _ = integrate.quad(lambda z: math.exp(-z * z / 2) / math.sqrt(2 * math.pi), 9.875, 10.125,
                              epsabs=0, epsrel=1e-12)
    assert special.ndtr(10.125) - special.ndtr(9.875) == 0.0
    assert late.late_fraction(4e-3, 400e-6, 50e-6) == close(exact, rel=1e-8)


def test_late_fraction_is_zero_at_zero_start():
    assert late.late_fraction(30e-6, 400e-6, 0.0) == 0.0


@pytest.mark.parametrize("mu", [-47e-6, 0.0, 120e-6])
def test_p_one_at_zero_start_is_the_trip_bias(mu):
    assert late.p_one(mu, 400e-6, 0.0) == close(special.ndtr(mu / 400e-6))


def test_p_one_counts_late_bits_as_ones():
    assert late.p_one(0.0, 400e-6, 50e-6) - 0.5 == close(late.late_fraction(0.0, 400e-6, 50e-6) / 2)


@pytest.mark.parametrize("mu", [-300e-6, 300e-6])
def test_late_bits_read_as_0_or_1_split_the_late_fraction(mu):
    ones, zeros = late.p_one(mu, 400e-6, 50e-6, 1), late.p_one(mu, 400e-6, 50e-6, 0)
    assert ones - zeros == close(late.late_fraction(mu, 400e-6, 50e-6))
    assert zeros < late.p_one(mu, 400e-6, 0.0) < ones


def test_summary_of_a_latch_whose_late_bits_read_as_0():
    low, high = late.summary(0.0, 400e-6, 100e-12, late_reads=0), late.summary(0.0, 400e-6, 100e-12)
    assert low["p1"] < 0.5 < high["p1"] and low["hmin"] == close(high["hmin"])


def test_min_entropy():
    assert late.min_entropy(0.5) == 1.0
    assert round(late.min_entropy(0.75), 3) == 0.415
    assert late.min_entropy(0.25) == late.min_entropy(0.75)
    assert late.min_entropy(1.0) == 0.0


def test_extra_time_at_and_just_past_the_target():
    assert late.extra_time(TAU, 1e-6) == 0.0
    assert late.extra_time(TAU, 0.9e-6) == 0.0
    assert late.extra_time(TAU, 1.01e-6) == close(TAU * math.log(1.01))
    assert late.extra_time(TAU, 0.1) == close(TAU * math.log(1e5))


def test_start_halves_after_tau_ln_2():
    assert late.d_at(50e-6, TAU, TAU * math.log(2)) == close(25e-6)
    assert late.d_at(50e-6, TAU, 0.0) == 50e-6


def test_summary_brings_the_late_fraction_to_the_target():
    figures = late.summary(-47e-6, 400e-6, TAU)
    assert set(figures) == {"p_late", "p1", "hmin", "t_extra_s", "p_late_long", "p1_long", "hmin_long"}
    assert figures["p_late"] == close(late.late_fraction(-47e-6, 400e-6, 50e-6))
    assert figures["p_late_long"] == close(1e-6, rel=0.01)
    assert figures["p1_long"] == close(special.ndtr(-47e-6 / 400e-6), rel=1e-4)
    assert figures["hmin_long"] == close(late.min_entropy(figures["p1_long"]))


@pytest.mark.parametrize("call, message", [
    (lambda: late.late_fraction(0.0, 0.0, 50e-6), r"sigma 0.0 must be above 0"),
    (lambda: late.late_fraction(0.0, -1e-4, 50e-6), r"sigma -0.0001 must be above 0"),
    (lambda: late.late_fraction(math.nan, 1e-4, 50e-6), r"mu nan is not finite"),
    (lambda: late.p_one(0.0, 1e-4, -1e-6), r"d -1e-06 must not be negative"),
    (lambda: late.p_one(0.0, math.inf, 50e-6), r"sigma inf is not finite"),
    (lambda: late.p_one(0.0, 1e-4, 50e-6, 2), r"late bits read as 2, not 0 or 1"),
    (lambda: late.extra_time(-TAU, 0.1), r"tau -1.24e-10 must be above 0"),
    (lambda: late.extra_time(TAU, math.nan), r"p_late nan is not finite"),
    (lambda: late.extra_time(TAU, 0.1, target=0.0), r"target 0 is never reached"),
    (lambda: late.d_at(50e-6, 0.0, 1e-9), r"tau 0.0 must be above 0"),
    (lambda: late.min_entropy(1.5), r"p1 1.5 is not a probability"),
    (lambda: late.summary(0.0, 400e-6, -TAU), r"tau -1.24e-10 must be above 0"),
    (lambda: late.summary(0.0, "wide", TAU), r"sigma 'wide' is not a number"),
])
def test_bad_inputs_fail(call, message):
    with pytest.raises(LateError, match=message):
        call()
