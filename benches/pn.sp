pn bench: frequency sensitivity to static offsets at each noise source, loop closed and open, middle code

.include $ROOT/netlist/bench_params.spice
.include $ROOT/benches/noise_fit.sp

* the block's cells wired as in iguana_tick, with a source in series with INV1's input, a current into
* VOSC, a change of R_OSC's conductance and a source in series with VREF
xinv vdd 0 inv_in comp vcont ltv_inverter
xint vdd 0 vref vosc vcont ltv_integrator
xosc vdd 0 range0 range1 range2 range3 vosc comp clk rc_osc
xdac vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 dac_vref trim_dac
cclk clk 0 {clk_load}

vdd vdd 0 {vdd}
vrange0 range0 0 0
vrange1 range1 0 0
vrange2 range2 0 0
vrange3 range3 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* offsets, each switched on in turn with the loop closed, all off when the loop opens, and each
* switched on again in turn with the loop open
.param step_inv=5m step_current=100n step_fraction=5m step_vref=5m
.param settle=1.5u read=0.65u closed_step=0.9u open_settle=0.5u open_step=0.25u
.param t_inv={settle + read} t_current={t_inv + closed_step + read}
.param t_fraction={t_current + closed_step + read} t_vref={t_fraction + closed_step + read}
.param t_open={t_vref + closed_step + read}
.param u_inv={t_open + open_settle + read} u_current={u_inv + open_step + read}
.param u_fraction={u_current + open_step + read} u_vref={u_fraction + open_step + read}
.param t_stop={u_vref + open_step + read}
vinv_shift inv_in vosc pwl(0 0 {t_inv} 0 {t_inv + 1n} {step_inv} {t_open} {step_inv} {t_open + 1n} 0
+ {u_inv} 0 {u_inv + 1n} {step_inv})
iinject 0 vosc pwl(0 0 {t_current} 0 {t_current + 1n} {step_current} {t_open} {step_current}
+ {t_open + 1n} 0 {u_current} 0 {u_current + 1n} {step_current})
vfraction fraction 0 pwl(0 0 {t_fraction} 0 {t_fraction + 1n} {step_fraction} {t_open} {step_fraction}
+ {t_open + 1n} 0 {u_fraction} 0 {u_fraction + 1n} {step_fraction})
bfraction 0 vosc i = v(fraction) * (v(vosc) - v(xosc.va)) / {noise_rosc_ohm}
vref_shift vref dac_vref pwl(0 0 {t_vref} 0 {t_vref + 1n} {step_vref} {t_open} {step_vref}
+ {t_open + 1n} 0 {u_vref} 0 {u_vref + 1n} {step_vref})

* loop open: the mean of VCONT over 500 ns (8 periods) of the closed base window is forced onto
* VCONT through an ideal switch; VCONT's own ripple (about 50 mV peak to peak) is lost with it
bsum 0 vcont_sum i = v(vcont) * v(sum_ctl)
csum vcont_sum 0 1u
vsum_ctl sum_ctl 0 pwl(0 0 {settle + 50n} 0 {settle + 50n + 1n} 1 {settle + 550n} 1 {settle + 550n + 1n} 0)
bhold hold_src 0 v = v(vcont_sum) * 1u / 500n
shold vcont hold_src hold_ctl 0 sampler
vhold_ctl hold_ctl 0 pwl(0 0 {t_open} 0 {t_open + 1n} 1)
.model sampler sw vt=0.5 vh=0.1 ron=1m roff=1e12

* initial values near the locked state; the MIM capacitors' inner nodes need their own, or the
* filter and VCONT start from 0 V and take several microseconds to recover
.param control_start=1.374 filter_start=2.133 first_start=2.415
.ic v(vcont)={control_start} v(xint.plus)={filter_start} v(xint.minus)={filter_start}
+ v(xint.xc_filter.1)={filter_start} v(xint.xc_intg.1)={filter_start}
+ v(xint.first)={first_start} v(xint.xc_comp.1)={first_start}
+ v(xinv.body)=0

.option trtol=1
.csparam frequency={frequency}
.csparam supply={vdd}
.csparam step_inv={step_inv}
.csparam step_current={step_current}
.csparam step_fraction={step_fraction}
.csparam step_vref={step_vref}
.csparam settle={settle}
.csparam closed_step={closed_step}
.csparam open_settle={open_settle}
.csparam open_step={open_step}
.csparam t_inv={t_inv}
.csparam t_current={t_current}
.csparam t_fraction={t_fraction}
.csparam t_vref={t_vref}
.csparam t_open={t_open}
.csparam u_inv={u_inv}
.csparam u_current={u_current}
.csparam u_fraction={u_fraction}
.csparam u_vref={u_vref}
.csparam t_stop={t_stop}

.control
let half = supply / 2
set half_v = "$&half"
tran 0.5n $&t_stop 0 0.5n uic

* frequency from 8 periods after the start of each window, and the drift between its halves
let starts = vector(10)
let starts[0] = settle
let starts[1] = t_inv + closed_step
let starts[2] = t_current + closed_step
let starts[3] = t_fraction + closed_step
let starts[4] = t_vref + closed_step
let starts[5] = t_open + open_settle
let starts[6] = u_inv + open_step
let starts[7] = u_current + open_step
let starts[8] = u_fraction + open_step
let starts[9] = u_vref + open_step
let f_all = vector(10) * 0
let drift_all = vector(10) * 0
let index = 0
while index < 10
  let start = starts[index]
  set start_v = "$&start"
  let edge_a = -1
  let edge_b = -1
  let edge_c = -1
  meas tran edge_a when v(clk)=$half_v rise=1 td=$start_v
  meas tran edge_b when v(clk)=$half_v rise=5 td=$start_v
  meas tran edge_c when v(clk)=$half_v rise=9 td=$start_v
  if edge_a < 0 | edge_b < 0 | edge_c < 0
    echo "error: CLK gave fewer than 9 rising edges after $start_v s"
    quit 1
  end
  let f_all[index] = 8 / (edge_c - edge_a)
  let drift_all[index] = abs(4 / (edge_c - edge_b) - 4 / (edge_b - edge_a)) / f_all[index] * 100
  if index eq 0
    set from_v = "$&edge_a"
    set to_v = "$&edge_c"
    meas tran vcont_v avg v(vcont) from=$from_v to=$to_v
    meas tran vosc_mean_v avg v(vosc) from=$from_v to=$to_v
    meas tran va_mean avg v(xosc.va) from=$from_v to=$to_v
    meas tran vref_v avg v(vref) from=$from_v to=$to_v
    meas tran vcont_ripple_v pp v(vcont) from=$from_v to=$to_v
  end
  if index eq 5
    set from_v = "$&edge_a"
    set to_v = "$&edge_c"
    meas tran vcont_open_v avg v(vcont) from=$from_v to=$to_v
    meas tran vcont_open_ripple_v pp v(vcont) from=$from_v to=$to_v
  end
  let index = index + 1
end

let f_closed_mhz = f_all[0] * 1e-6
let f_open_mhz = f_all[5] * 1e-6
let duty = va_mean / supply
print f_closed_mhz f_open_mhz vcont_v vcont_open_v vosc_mean_v vref_v duty

* sensitivities in Hz per V, per A and per unit fraction of R_OSC
let sens_closed_inv = (f_all[1] - f_all[0]) / step_inv
let sens_closed_current = (f_all[2] - f_all[1]) / step_current
let sens_closed_fraction = (f_all[3] - f_all[2]) / step_fraction
let sens_closed_vref = (f_all[4] - f_all[3]) / step_vref
let sens_open_inv = (f_all[6] - f_all[5]) / step_inv
let sens_open_current = (f_all[7] - f_all[6]) / step_current
let sens_open_fraction = (f_all[8] - f_all[7]) / step_fraction
let sens_open_vref = (f_all[9] - f_all[8]) / step_vref
print sens_closed_inv sens_closed_current sens_closed_fraction sens_closed_vref
print sens_open_inv sens_open_current sens_open_fraction sens_open_vref
let settle_pct = vecmax(drift_all)
print settle_pct
.endc
.end
