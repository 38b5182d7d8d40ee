# reference points of the period model, the figures of merit and the loop formulas

# reference paper, section 3.1 (Figure 6): maximum at LTV = VDD/2
[paper_period]
vdd = 1.8
resistance = 17e3
capacitance = 1.4e-12
ltv = 0.9
k = 1.0
f_mhz = 19.123
tolerance_mhz = 0.001

# reference paper, section 4 and Table 1
[[fom]]
phase_noise = -60.09
offset = 1e3
f_osc = 18.13e6
power = 245.7e-6
fom1 = 151.35
fom2 = 108.7

[[fom]]
phase_noise = -106.27
offset = 100e3
f_osc = 18.13e6
power = 245.7e-6
fom1 = 157.53
fom2 = 108.7

# reference paper, section 3.3: K_A, K_VCO, gamma, R_INTG and C_INTG
[paper_loop]
k_a = 0.41
k_vco = 41.8e6
gamma_v_per_mhz = 0.38
r_intg = 1.26e6
c_intg = 1.93e-12
ltv = 1.1
vdd = 1.8
k = 1.0
equation_9_khz = 426.0
duty_pole_khz = 16.5

# ideal relaxation core of tests/cases/period_ideal.sp
[ideal_core]
vdd = 3.3
x = 0.65
k = 0.3
resistance = 100e3
capacitance = 1e-12

# ideal relaxation core with edge delays of tests/cases/period_delay.sp
[delay_core]
vdd = 3.3
x = 0.67
k = 0.28
resistance = 100e3
capacitance = 0.64e-12
delay = 3e-9

# dT/dt_rise and dT/dt_fall on the delay core at t_rise = 1 ns and t_fall = 1.5 ns
[edge_weights]
t_rise = 1e-9
t_fall = 1.5e-9
open = [1.340, 2.046]
held = [1.158, 2.351]
tolerance = 0.01
