# ==============================================================================
# late.py
# Late bits, bias and min-entropy of the latch
# ==============================================================================
import math

from scipy import special

D0_V = 50e-6          # start of the Liberty's EQ-to-Q delay
TARGET = 1e-6         # late fraction the longer capture time is chosen for


class LateError(Exception):
    """A figure asked of inputs that cannot give it."""


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LateError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise LateError(f"{name} {value} is not finite")
    return value


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise LateError(f"{name} {value} must be above 0")
    return value


def at_least_zero(name, value):
    value = finite(name, value)
    if value < 0:
        raise LateError(f"{name} {value} must not be negative")
    return value


def probability(name, value):
    value = finite(name, value)
    if not 0 <= value <= 1:
        raise LateError(f"{name} {value} is not a probability")
    return value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def late_fraction(mu, sigma, d):
    """Share of starts u ~ N(mu, sigma) with |u| < d."""
    mu, sigma, d = finite("mu", mu), positive("sigma", sigma), at_least_zero("d", d)

    # Both terms near 1 cancel badly, so the difference is taken in the tail nearer the trip.
    if mu > 0:
        return float(special.ndtr((d - mu) / sigma) - special.ndtr((-d - mu) / sigma))
    return float(special.ndtr((mu + d) / sigma) - special.ndtr((mu - d) / sigma))


def p_one(mu, sigma, d, late_reads=1):
    """P(Q=1) when late bits read as late_reads, Q's level while EQ is high."""
    mu, sigma, d = finite("mu", mu), positive("sigma", sigma), at_least_zero("d", d)
    if late_reads not in (0, 1) or isinstance(late_reads, bool):
        raise LateError(f"late bits read as {late_reads!r}, not 0 or 1")
    return float(special.ndtr((mu + d) / sigma if late_reads else (mu - d) / sigma))


def min_entropy(p1):
    p1 = probability("p1", p1)
    return -math.log2(max(p1, 1 - p1))


def extra_time(tau, p_late, target=TARGET):
    """Time past the capture edge that brings the late fraction down to target."""
    tau, p_late = positive("tau", tau), probability("p_late", p_late)
    target = probability("target", target)
    if target == 0:
        raise LateError("target 0 is never reached")
    if p_late <= target:
        return 0.0
    return tau * math.log(p_late / target)


def d_at(d0, tau, t_extra):
    """Start that resolves t_extra after the one of d0."""
    d0, tau = at_least_zero("d0", d0), positive("tau", tau)
    t_extra = at_least_zero("t_extra", t_extra)
    return d0 * math.exp(-t_extra / tau)


def summary(mu, sigma, tau, d0=D0_V, target=TARGET, late_reads=1):
    p_late = late_fraction(mu, sigma, d0)
    p1 = p_one(mu, sigma, d0, late_reads)
    t_extra = extra_time(tau, p_late, target)
    d_long = d_at(d0, tau, t_extra)
    p1_long = p_one(mu, sigma, d_long, late_reads)
    return {"p_late": p_late,
            "p1": p1,
            "hmin": min_entropy(p1),
            "t_extra_s": t_extra,
            "p_late_long": late_fraction(mu, sigma, d_long),
            "p1_long": p1_long,
            "hmin_long": min_entropy(p1_long)}
