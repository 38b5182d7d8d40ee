import math
from dataclasses import dataclass

from scipy.optimize import brentq

from .. import model
from ..spec import OXIDE_ROW


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class FineRange:
    ratio_low: float
    ratio_mid: float
    ratio_top: float
    kick: float
    kick_bound: float
    rise_delay_high: float
    span: float
    step_ratio: float
    duty_low: float
    duty_top: float
    tau: float
    rise_delay: float
    fall_delay: float
    weight_rise: float
    weight_fall: float


def slope(x, k):
    """dg/dx, the period's slope against the LTV ratio at zero delay."""
    return 1 / (x + k) - 1 / x - 1 / (1 - x + k) + 1 / (1 - x)


def kick_bound(oxide, vdd_high, ratio_top, tau, rise_delay):
    """The largest kick whose VOSC peak, VDD (1 + k - (1 - x) exp(-t_r / tau)), stays at the oxide limit."""
    return oxide / vdd_high - 1 + (1 - ratio_top) * math.exp(-rise_delay / tau)


def _range_at(targets, oxide, vdd_high, tau, rise_delay_high):
    """The lowest top ratio that keeps the step ratio, its kick and its low ratio, at a given tau."""
    for step in range(501, 1000):
        top = step / 1000
        kick = kick_bound(oxide, vdd_high, top, tau, rise_delay_high)
        if not 0 < kick <= 1:
            continue
        span_of = lambda low: model.g(top, kick) / model.g(low, kick) - 1 - targets.fine_span
        if span_of(0.5 + 1e-9) < 0:
            continue
        low = brentq(span_of, 0.5 + 1e-9, top, xtol=1e-12)
        ratio = slope(top, kick) / slope(low, kick)
        if ratio <= targets.step_ratio:
            return top, low, kick, ratio
    raise SizingError(f"no fine range of {targets.fine_span:.0%} keeps a step ratio of {targets.step_ratio} under R1")


def fine_range(spec, targets, rise_delay_high=0.0, delays=(0.0, 0.0)):
    """Step 1. The lowest top ratio whose range keeps the step ratio, with the largest kick R1 allows.

    rise_delay_high is the longest t_r seen at the highest supply, and delays are (t_r, t_f) at the
    typical corner; both are zero on the first pass.
    """
    period = 1 / spec.frequency
    vdd_high = spec.supply_range[1]
    oxide = spec.limit(OXIDE_ROW, "maximum")
    rise_delay, fall_delay = delays

    # the kick's bound takes tau, which the range and the kick set in turn, so the two are iterated
    tau = period
    for _ in range(20):
        top, low, kick, ratio = _range_at(targets, oxide, vdd_high, tau, rise_delay_high)
        duty_low = model.duty_cycle(low, kick, 1.0, rise_delay / tau, fall_delay / tau)
        duty_top = model.duty_cycle(top, kick, 1.0, rise_delay / tau, fall_delay / tau)
        middle = model.ratio_for_duty((duty_low + duty_top) / 2, kick, tau, rise_delay, fall_delay)
        settled = model.tau_for_period(period, middle, kick, rise_delay, fall_delay)
        if abs(settled - tau) <= 1e-9 * tau:
            break
        tau = settled
    else:
        raise SizingError("the kick and tau did not settle in 20 passes")

    weight_rise, weight_fall = model.edge_weights(middle, kick, tau, rise_delay, fall_delay, hold_duty=True)
    return FineRange(
        ratio_low=low, ratio_mid=middle, ratio_top=top, kick=kick, kick_bound=kick,
        rise_delay_high=rise_delay_high, span=model.g(top, kick) / model.g(low, kick) - 1, step_ratio=ratio,
        duty_low=duty_low, duty_top=duty_top, tau=tau, rise_delay=rise_delay, fall_delay=fall_delay,
        weight_rise=weight_rise, weight_fall=weight_fall,
    )


@dataclass(frozen=True)
class Reach:
    """Step 2. The LTV ratios that INV1 must reach at every corner with VCONT inside its headroom."""

    top: float
    low: float
    headroom: float


def ltv_reach(fine, targets):
    return Reach(top=fine.ratio_top + targets.reach_margin, low=fine.ratio_low - targets.reach_margin,
                 headroom=targets.control_headroom)


def required_span(fine, targets, vdd, middle_ratios):
    """The L1 span the fine range needs at vdd: its own width with the margins, plus INV1's spread of
    the LTV over the corners at the middle of VCONT's range."""
    spread = (max(middle_ratios) - min(middle_ratios)) * vdd
    return (fine.ratio_top - fine.ratio_low + 2 * targets.reach_margin) * vdd + spread, spread
