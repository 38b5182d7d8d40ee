import math

from scipy.optimize import brentq


class ModelError(ValueError):
    pass


def _check_ratio(x, k):
    if not 0 < x < 1:
        raise ModelError(f"LTV ratio x = {x} must lie strictly between 0 and 1")
    if not 0 < k <= 1:
        raise ModelError(f"kick k = {k} must lie in (0, 1]")


def discharge_time(x, k, tau):
    """VOSC falls from (x + k) VDD towards 0 and crosses the LTV at x VDD."""
    _check_ratio(x, k)
    return tau * math.log((x + k) / x)


def charge_time(x, k, tau):
    """VOSC rises from (x - k) VDD towards VDD and crosses the LTV at x VDD."""
    _check_ratio(x, k)
    return tau * math.log((1 - x + k) / (1 - x))


def g(x, k):
    return discharge_time(x, k, 1.0) + charge_time(x, k, 1.0)


def period(x, k, tau, t_chain=0.0):
    if tau <= 0:
        raise ModelError(f"tau = {tau} must be positive")
    if t_chain < 0:
        raise ModelError(f"chain delay {t_chain} must not be negative")
    return tau * g(x, k) + t_chain


def duty_cycle(x, k, tau=1.0, t_chain=0.0):
    """Share of the period in which the R_OSC drive (V_A) is high, with the chain delay split
    equally between the two edges."""
    return (charge_time(x, k, tau) + t_chain / 2) / period(x, k, tau, t_chain)


def mean_vosc(vdd, x, k, tau=1.0, t_chain=0.0):
    # no DC current flows in C_OSC, C_ATT or R_INTG, so VOSC averages to V_A's mean
    return vdd * duty_cycle(x, k, tau, t_chain)


def ratio_for_duty(duty, k, tau=1.0, t_chain=0.0):
    low, high = 1e-9, 1 - 1e-9
    reach = (duty_cycle(low, k, tau, t_chain), duty_cycle(high, k, tau, t_chain))
    if not reach[0] < duty < reach[1]:
        raise ModelError(f"duty cycle {duty} is outside the reach {reach[0]:.4f} to {reach[1]:.4f} at k = {k}")
    return brentq(lambda x: duty_cycle(x, k, tau, t_chain) - duty, low, high, xtol=1e-14)


def frequency(vdd, resistance, capacitance, ltv, k=1.0, t_chain=0.0):
    for name, value in (("VDD", vdd), ("resistance", resistance), ("capacitance", capacitance)):
        if not value > 0:
            raise ModelError(f"{name} = {value} must be positive")
    if not 0 < ltv < vdd:
        raise ModelError(f"LTV = {ltv} V must lie strictly between 0 and VDD = {vdd} V")
    return 1 / period(ltv / vdd, k, resistance * capacitance, t_chain)


def swing(vdd, ltv, k):
    """Lowest and highest VOSC, reached right after each kick."""
    _check_ratio(ltv / vdd, k)
    return ltv - k * vdd, ltv + k * vdd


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


def duty_slope(x, k, t_chain_ratio=0.0, step=1e-6):
    """dD/dx, with the chain delay given as a share of tau."""
    return (duty_cycle(x + step, k, 1.0, t_chain_ratio) - duty_cycle(x - step, k, 1.0, t_chain_ratio)) / (2 * step)


def duty_loop_gain(x, k, k_a, t_chain_ratio=0.0):
    """d(mean VOSC)/dVCONT = VDD dD/dx dx/dLTV K_A, where dx/dLTV = 1/VDD."""
    return duty_slope(x, k, t_chain_ratio) * k_a


def duty_loop_pole(x, k, k_a, r_intg, c_intg, t_chain_ratio=0.0):
    return duty_loop_gain(x, k, k_a, t_chain_ratio) / (2 * math.pi * r_intg * c_intg)
