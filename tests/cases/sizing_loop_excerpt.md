# Sizing report

A hand-written excerpt with one row of each table that the report reader needs, and the loop's time constant.

| Quantity | Value | Bound | Decided by |
|---|---|---|---|
| final.tau_ns | 58.5699 | period 62.5000 ns at ratio_mid | period model |
| loop.time_constant_tt_ns | 600.00 | R_INTG C_INTG over the duty-cycle gain | loop model |

| Corner | LTV/VDD at low VCONT | LTV/VDD at high VCONT | LTV/VDD at VDD/2 | L1 span (V) | Body current (uA) |
|---|---|---|---|---|---|
| tt | 0.84062 | 0.14917 | 0.54678 | 2.2818 | 0.000195 |

| Variable | Low | High | Chosen |
|---|---|---|---|
| stack_n_w | 0.3 | 3 | 0.42 |

| Term | Current (uA) | Basis |
|---|---|---|
| R_OSC path | 10.698 | k C_tot VDD f, C_tot = 0.601 pF |

| Corner | t_r (ns) | t_f (ns) | VCONT (V) | Static current (uA) | Mean current (uA) | B2 share (%/0.1 V) | B3 drift (%) | t_r at top and VDD max (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.3927 | 0.8015 | 1.3882 | 54.835 | 53.328 | 0.6771 | 2.2485 | 9.4465 |
