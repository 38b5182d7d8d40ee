long phase-noise run: the locked oscillator with its noise sources as fixed-seed transient sources, loop closed or held open

.include $ROOT/netlist/bench_params.spice
.include $ROOT/benches/noise_fit.sp

xinv vdd 0 inv_in comp vcont ltv_inverter
xint vdd 0 vref vosc vcont ltv_integrator
xosc vdd 0 range0 range1 range2 range3 vosc comp clk rc_osc
cclk clk 0 {clk_load}

vdd vdd 0 {vdd}
vrange0 range0 0 0
vrange1 range1 0 0
vrange2 range2 0 0
vrange3 range3 0 {vdd}

* VREF is the DAC's middle-code output from the noise bench; the DAC adds no noise of its own in a
* transient, and its noise is the VREF source below
vdac dac_vref 0 {noise_vref_dc}

* 1/f noise as a sum of first-order sections two per decade from fmin up to ftop, each fed by a
* gaussian trrandom source held for a power-of-two number of nanoseconds, so that every breakpoint
* falls on the 1 ns grid of the white sources; trrandom repeats with the run's seed, trnoise does not
.subckt flicker_noise out k=0 fmin=1e3 ftop=30meg
.param ratio=3.16227766 unit=1n
.param f0={fmin} f1={f0 * ratio} f2={f1 * ratio} f3={f2 * ratio} f4={f3 * ratio} f5={f4 * ratio}
.param f6={f5 * ratio} f7={f6 * ratio} f8={f7 * ratio} f9={f8 * ratio} f10={f9 * ratio} f11={f10 * ratio}
.func hold(f) {max(unit, unit * pow(2, floor(log(1 / (20 * f * unit)) / log(2))))}
.func sigma(f) {(f <= ftop) ? sqrt(k * 2 * log(ratio) / (3.14159265 * f) / (2 * hold(f))) : 0}
v0 s0 0 dc 0 trrandom(2 {hold(f0)} 0 {sigma(f0)} 0)
v1 s1 0 dc 0 trrandom(2 {hold(f1)} 0 {sigma(f1)} 0)
v2 s2 0 dc 0 trrandom(2 {hold(f2)} 0 {sigma(f2)} 0)
v3 s3 0 dc 0 trrandom(2 {hold(f3)} 0 {sigma(f3)} 0)
v4 s4 0 dc 0 trrandom(2 {hold(f4)} 0 {sigma(f4)} 0)
v5 s5 0 dc 0 trrandom(2 {hold(f5)} 0 {sigma(f5)} 0)
v6 s6 0 dc 0 trrandom(2 {hold(f6)} 0 {sigma(f6)} 0)
v7 s7 0 dc 0 trrandom(2 {hold(f7)} 0 {sigma(f7)} 0)
v8 s8 0 dc 0 trrandom(2 {hold(f8)} 0 {sigma(f8)} 0)
v9 s9 0 dc 0 trrandom(2 {hold(f9)} 0 {sigma(f9)} 0)
v10 s10 0 dc 0 trrandom(2 {hold(f10)} 0 {sigma(f10)} 0)
v11 s11 0 dc 0 trrandom(2 {hold(f11)} 0 {sigma(f11)} 0)
r0 s0 n0 1k
r1 s1 n1 1k
r2 s2 n2 1k
r3 s3 n3 1k
r4 s4 n4 1k
r5 s5 n5 1k
r6 s6 n6 1k
r7 s7 n7 1k
r8 s8 n8 1k
r9 s9 n9 1k
r10 s10 n10 1k
r11 s11 n11 1k
c0 n0 0 {1 / (6.28318531 * f0 * 1k)}
c1 n1 0 {1 / (6.28318531 * f1 * 1k)}
c2 n2 0 {1 / (6.28318531 * f2 * 1k)}
c3 n3 0 {1 / (6.28318531 * f3 * 1k)}
c4 n4 0 {1 / (6.28318531 * f4 * 1k)}
c5 n5 0 {1 / (6.28318531 * f5 * 1k)}
c6 n6 0 {1 / (6.28318531 * f6 * 1k)}
c7 n7 0 {1 / (6.28318531 * f7 * 1k)}
c8 n8 0 {1 / (6.28318531 * f8 * 1k)}
c9 n9 0 {1 / (6.28318531 * f9 * 1k)}
c10 n10 0 {1 / (6.28318531 * f10 * 1k)}
c11 n11 0 {1 / (6.28318531 * f11 * 1k)}
bsum out 0 v = v(n0) + v(n1) + v(n2) + v(n3) + v(n4) + v(n5) + v(n6) + v(n7) + v(n8) + v(n9) + v(n10) + v(n11)
.ends

* noise sources: white parts held for 1 ns (single-sided density 2 sigma^2 ns), 1/f parts from
* long_fmin up
.param long_fmin=1k white_hold=1n
xinv_flicker inv_flicker flicker_noise k={noise_inv_flicker} fmin={long_fmin}
xfraction_flicker fraction flicker_noise k={noise_fraction_flicker} fmin={long_fmin}
xvref_flicker vref_flicker flicker_noise k={noise_int_flicker + noise_string_flicker} fmin={long_fmin}
vinv_white inv_mid vosc dc 0 trrandom(2 {white_hold} 0 {sqrt(noise_inv_white / (2 * white_hold))} 0)
einv_flicker inv_in inv_mid inv_flicker 0 1
iwhite 0 vosc dc 0 trrandom(2 {white_hold} 0 {sqrt(noise_current_white / (2 * white_hold))} 0)
bfraction 0 vosc i = v(fraction) * (v(vosc) - v(xosc.va)) / {noise_rosc_ohm}
vref_white vref_mid dac_vref dc 0 trrandom(2 {white_hold} 0 {sqrt((noise_int_white + noise_string_white) / (2 * white_hold))} 0)
evref_flicker vref vref_mid vref_flicker 0 1

* initial values near the locked state, the MIM capacitors' inner nodes included
.param control_start=1.374 filter_start=2.133 first_start=2.415
.ic v(vcont)={control_start} v(xint.plus)={filter_start} v(xint.minus)={filter_start}
+ v(xint.xc_filter.1)={filter_start} v(xint.xc_intg.1)={filter_start}
+ v(xint.first)={first_start} v(xint.xc_comp.1)={first_start} v(xinv.body)=0

.param long_open=0 long_hold=3u long_stop=200u
* loop open: the mean of VCONT over the 500 ns (8 periods) before long_hold, forced onto VCONT
* through an ideal switch from long_hold on
bsum 0 vcont_sum i = v(vcont) * v(sum_ctl)
csum vcont_sum 0 1u
vsum_ctl sum_ctl 0 pwl(0 0 {long_hold - 500n} 0 {long_hold - 500n + 1n} 1 {long_hold} 1 {long_hold + 1n} 0)
bhold hold_src 0 v = v(vcont_sum) * 1u / 500n
shold vcont hold_src hold_ctl 0 sampler
vhold_ctl hold_ctl 0 pwl(0 0 {long_hold} 0 {long_hold + 1n} {long_open})
.model sampler sw vt=0.5 vh=0.1 ron=1m roff=1e12

.option trtol=1
.save v(clk) v(vcont)
.csparam supply={vdd}
.csparam long_hold={long_hold}
.csparam long_stop={long_stop}
.csparam long_open={long_open}

.control
tran 0.5n $&long_stop 0 0.5n uic
wrdata clk.data v(clk)
let long_start_s = long_hold
let open_loop = long_open
print supply long_start_s open_loop
.endc
.end
