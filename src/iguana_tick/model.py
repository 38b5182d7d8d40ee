import math

from scipy.optimize import brentq


class ModelError(ValueError):
    pass


def _check_x(x):
    if not 0 < x < 1:
        raise ModelError(f"LTV ratio x = {x} must lie strictly between 0 and 1")


def _check_ratio(x, k):
    _check_x(x)
    if not 0 < k <= 1:
        raise ModelError(f"kick k = {k} must lie in (0, 1]")


def _check_tau(tau):
    if not tau > 0:
        raise ModelError(f"tau = {tau} must be positive")


def _check_delays(t_rise, t_fall):
    # a negative delay is a chain that toggles before VOSC reaches the LTV, which a low-gain INV1
    # with INV2's threshold on the near side gives
    for name, delay in (("rise", t_rise), ("fall", t_fall)):
        if not math.isfinite(delay):
            raise ModelError(f"{name} delay {delay} must be a finite number")


def _check(x, k, tau, t_rise=0.0, t_fall=0.0):
    _check_ratio(x, k)
    _check_tau(tau)
    _check_delays(t_rise, t_fall)


def discharge_time(x, k, tau):
    """With no delay, VOSC falls from (x + k) VDD towards 0 and crosses the LTV at x VDD."""
    _check(x, k, tau)
    return tau * math.log((x + k) / x)


def charge_time(x, k, tau):
    """With no delay, VOSC rises from (x - k) VDD towards VDD and crosses the LTV at x VDD."""
    _check(x, k, tau)
    return tau * math.log((1 - x + k) / (1 - x))


def g(x, k):
    return discharge_time(x, k, 1.0) + charge_time(x, k, 1.0)


def peak_ratio(x, k, tau, t_rise=0.0):
    """Highest VOSC over VDD, reached when V_A falls t_rise after the rising crossing."""
    _check(x, k, tau, t_rise)
    return x + k - (1 - x) * math.expm1(-t_rise / tau)


def trough_ratio(x, k, tau, t_fall=0.0):
    """Lowest VOSC over VDD, reached when V_A rises t_fall after the falling crossing."""
    _check(x, k, tau, 0.0, t_fall)
    return x - k + x * math.expm1(-t_fall / tau)


def _log_terms(x, k, tau, t_rise, t_fall):
    """Climb from the trough to the LTV and fall from the peak to the LTV, in units of tau."""
    _check(x, k, tau, t_rise, t_fall)
    # 1 - trough, written so that it rounds exactly as charge_time does at zero delay
    headroom = 1 - x + k - x * math.expm1(-t_fall / tau)
    peak = peak_ratio(x, k, tau, t_rise)
    if not (headroom > 1 - x and peak > x):
        raise ModelError(f"with a rise delay of {t_rise:.4g} s and a fall delay of {t_fall:.4g} s the kick does not "
                         f"carry VOSC past the LTV")
    climb = math.log(headroom / (1 - x))
    fall = math.log(peak / x)
    if not (t_rise + tau * climb > 0 and t_fall + tau * fall > 0):
        raise ModelError(f"a rise delay of {t_rise:.4g} s and a fall delay of {t_fall:.4g} s leave no high or low time")
    return climb, fall


def high_time(x, k, tau, t_rise=0.0, t_fall=0.0):
    """V_A is high while VOSC climbs from the trough to the LTV, and for t_rise after that."""
    climb, _ = _log_terms(x, k, tau, t_rise, t_fall)
    return t_rise + tau * climb


def low_time(x, k, tau, t_rise=0.0, t_fall=0.0):
    """V_A is low while VOSC falls from the peak to the LTV, and for t_fall after that."""
    _, fall = _log_terms(x, k, tau, t_rise, t_fall)
    return t_fall + tau * fall


def period(x, k, tau, t_rise=0.0, t_fall=0.0):
    # high_time plus low_time, summed as the delays plus tau times the log terms so that zero delay
    # gives tau g(x, k) to the last bit
    climb, fall = _log_terms(x, k, tau, t_rise, t_fall)
    return t_rise + t_fall + tau * (climb + fall)


def duty_cycle(x, k, tau=1.0, t_rise=0.0, t_fall=0.0):
    """Share of the period in which the R_OSC drive (V_A) is high."""
    return high_time(x, k, tau, t_rise, t_fall) / period(x, k, tau, t_rise, t_fall)


def mean_vosc(vdd, x, k, tau=1.0, t_rise=0.0, t_fall=0.0):
    # no DC current flows in C_OSC, C_ATT or R_INTG, so VOSC averages to V_A's mean
    return vdd * duty_cycle(x, k, tau, t_rise, t_fall)


def ratio_for_duty(duty, k, tau=1.0, t_rise=0.0, t_fall=0.0):
    low, high = 1e-9, 1 - 1e-9
    reach = (duty_cycle(low, k, tau, t_rise, t_fall), duty_cycle(high, k, tau, t_rise, t_fall))
    if not reach[0] < duty < reach[1]:
        raise ModelError(f"duty cycle {duty} is outside the reach {reach[0]:.4f} to {reach[1]:.4f} at k = {k}")
    return brentq(lambda x: duty_cycle(x, k, tau, t_rise, t_fall) - duty, low, high, xtol=1e-14)


def tau_for_period(target_period, x, k, t_rise=0.0, t_fall=0.0):
    _check_ratio(x, k)
    _check_delays(t_rise, t_fall)
    if not target_period > 0:
        raise ModelError(f"period {target_period} must be positive")
    if not target_period > t_rise + t_fall:
        raise ModelError(f"no tau gives a period of {target_period}, because the delays alone take {t_rise + t_fall}")

    # the period grows with tau from t_rise + t_fall, and these bounds bracket the target
    longest = math.log((1 + k) / (1 - x)) + math.log((1 + k) / x)
    low = (target_period - t_rise - t_fall) / longest
    high = (target_period - min(0.0, t_rise + t_fall)) / g(x, k)
    while period(x, k, high, t_rise, t_fall) < target_period:
        high *= 2
    return brentq(lambda tau: period(x, k, tau, t_rise, t_fall) - target_period, low, high, xtol=1e-15 * high)


def frequency(vdd, resistance, capacitance, ltv, k=1.0, t_rise=0.0, t_fall=0.0):
    for name, value in (("VDD", vdd), ("resistance", resistance), ("capacitance", capacitance)):
        if not value > 0:
            raise ModelError(f"{name} = {value} must be positive")
    if not 0 < ltv < vdd:
        raise ModelError(f"LTV = {ltv} V must lie strictly between 0 and VDD = {vdd} V")
    return 1 / period(ltv / vdd, k, resistance * capacitance, t_rise, t_fall)


def swing(vdd, ltv, k, tau=1.0, t_rise=0.0, t_fall=0.0):
    """Lowest and highest VOSC in volts, reached right after each kick."""
    if not vdd > 0:
        raise ModelError(f"VDD = {vdd} must be positive")
    _log_terms(ltv / vdd, k, tau, t_rise, t_fall)
    trough = ltv - k * vdd + ltv * math.expm1(-t_fall / tau)
    peak = ltv + k * vdd - (vdd - ltv) * math.expm1(-t_rise / tau)
    return trough, peak


def crossing_slopes(x, tau):
    """dVOSC/dt over VDD where VOSC crosses the LTV, falling and rising."""
    _check_x(x)
    _check_tau(tau)
    return x / tau, (1 - x) / tau


def _partials(x, k, tau, t_rise, t_fall):
    # slopes of the high and low time over t_rise, t_fall and x
    rise_decay = math.exp(-t_rise / tau)
    fall_decay = math.exp(-t_fall / tau)
    peak = peak_ratio(x, k, tau, t_rise)
    headroom = 1 - trough_ratio(x, k, tau, t_fall)
    high_slope = {"rise": 1.0, "fall": x * fall_decay / headroom, "x": tau * (1 / (1 - x) - fall_decay / headroom)}
    low_slope = {"rise": (1 - x) * rise_decay / peak, "fall": 1.0, "x": tau * (rise_decay / peak - 1 / x)}
    return high_time(x, k, tau, t_rise, t_fall), low_time(x, k, tau, t_rise, t_fall), high_slope, low_slope


def edge_weights(x, k, tau, t_rise=0.0, t_fall=0.0, hold_duty=False):
    """dT/dt_rise and dT/dt_fall, at fixed x or with x moving to hold the duty cycle."""
    _check(x, k, tau, t_rise, t_fall)
    high, low, high_slope, low_slope = _partials(x, k, tau, t_rise, t_fall)
    weights = []
    for edge in ("rise", "fall"):
        weight = high_slope[edge] + low_slope[edge]
        if hold_duty:
            # the shared 1/T^2 of dD/dt and dD/dx cancels in their ratio
            duty_shift = high_slope[edge] * low - high * low_slope[edge]
            duty_gain = high_slope["x"] * low - high * low_slope["x"]
            weight -= (high_slope["x"] + low_slope["x"]) * duty_shift / duty_gain
        weights.append(weight)
    return tuple(weights)


def fom1(phase_noise_dbc, offset, f_osc, power):
    """Equation 10 of the reference paper, with f in Hz and P in W."""
    if offset <= 0 or f_osc <= 0 or power <= 0:
        raise ModelError("offset, frequency and power must be positive")
    return abs(phase_noise_dbc + 20 * math.log10(offset / f_osc) + 10 * math.log10(power / 1e-3))


def fom2(f_osc, power):
    """Equation 11 of the reference paper, with f in Hz and P in W."""
    if f_osc <= 0 or power <= 0:
        raise ModelError("frequency and power must be positive")
    return 10 * math.log10(f_osc / power)


def loop_zero(r_intg, c_intg, a0):
    """Equation 8 of the reference paper."""
    return 1 / (2 * math.pi * c_intg * r_intg * a0)


def loop_pole_paper(gamma, k_a, k_vco, r_intg, c_intg):
    """Equation 9 of the reference paper: gamma in V/Hz, K_VCO in rad/s/V. Kept as the paper's
    formula only. The loop senses the duty cycle, so the sizing uses duty_loop_pole."""
    return gamma * k_a * k_vco / (2 * math.pi * c_intg * r_intg)


def noise_transfer(s, r_intg, c_intg, a0, gamma, k_a, k_vco):
    """Equation 7 of the reference paper: phi_out / phi_n at complex frequency s."""
    tau = c_intg * r_intg
    return (s * tau * a0 + 1) / (a0 * (s * tau + gamma * k_a * k_vco))


def duty_slope(x, k, rise_ratio=0.0, fall_ratio=0.0):
    """dD/dx, with the edge delays given as shares of tau."""
    _check(x, k, 1.0, rise_ratio, fall_ratio)
    high, low, high_slope, low_slope = _partials(x, k, 1.0, rise_ratio, fall_ratio)
    return (high_slope["x"] * low - high * low_slope["x"]) / (high + low) ** 2


def duty_loop_gain(x, k, k_a, rise_ratio=0.0, fall_ratio=0.0):
    """d(mean VOSC)/dVCONT = VDD dD/dx dx/dLTV K_A, where dx/dLTV = 1/VDD."""
    return duty_slope(x, k, rise_ratio, fall_ratio) * k_a


def duty_loop_pole(x, k, k_a, r_intg, c_intg, rise_ratio=0.0, fall_ratio=0.0):
    return duty_loop_gain(x, k, k_a, rise_ratio, fall_ratio) / (2 * math.pi * r_intg * c_intg)
