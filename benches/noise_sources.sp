noise sources: INV1 at its LTV, R_OSC, the integrator and the VREF string, by .noise at the middle code

.include $ROOT/netlist/bench_params.spice

* operating point of the locked loop at tt, middle code (loop bench)
.param noise_vcont=1.376 noise_bias=2.0

vdd vdd 0 {vdd}

* INV1 biased at its own LTV: a huge inductor closes IN to OUT at DC, a huge capacitor grounds the
* feedback at every frequency of interest, and vinv in series with IN is the input of the noise run
xinv1 vdd 0 inv_in inv_out inv_cont ltv_inverter
vinv_cont inv_cont 0 {noise_vcont}
lfeed inv_out inv_feed 1e9
cfeed inv_feed 0 1
vinv inv_in inv_feed dc 0 ac 1

* R_OSC path with the chain held (COMP low leaves V_A low), VOSC forced through a sense source, and
* its current turned into a voltage by a noiseless current-controlled source
xosc vdd 0 0 0 0 vdd rosc_vosc osc_comp osc_clk rc_osc
vosc_comp osc_comp 0 0
cosc_clk osc_clk 0 {clk_load}
vrosc rosc_force 0 dc {noise_bias} ac 1
vrosc_sense rosc_force rosc_vosc 0
hrosc rosc_current 0 vrosc_sense 1

* integrator: VREF is the noise input, and a noiseless DC path from VCONT back to VOSC holds VCONT
* near the loop's value while VOSC is grounded for AC
.param mid_duty={duty_slow - trim_mid / fine_steps * (duty_slow - duty_fast)}
xint vdd 0 int_vref int_vosc int_cont ltv_integrator
vint_ref int_vref 0 dc {mid_duty * vdd} ac 1
bint_feed int_drive 0 v = {mid_duty * vdd + noise_vcont} - v(int_cont)
lint_feed int_drive int_vosc 1e9
cint_feed int_vosc 0 1

* VREF string at the middle code (TRIM5 high), on a supply of its own as the noise input
vdac dac_vdd 0 dc {vdd} ac 1
xdac dac_vdd 0 0 0 0 0 0 dac_vdd dac_vref trim_dac

.ic v(xinv1.body)=0
.nodeset v(xinv1.body)=0 v(inv_out)=2.2 v(inv_feed)=2.2 v(int_cont)={noise_vcont}

.csparam noise_vcont={noise_vcont}
.csparam noise_bias={noise_bias}

.control
op
let ltv_v = v(inv_out)
let vcont_int_v = v(int_cont)
let rosc_kohm = noise_bias / abs(i(vrosc_sense)) / 1000
let vref_dac_v = v(dac_vref)
let body_v = v(xinv1.body)
let first_v = v(xint.first)
print ltv_v vcont_int_v rosc_kohm vref_dac_v body_v first_v

* input-referred noise of INV1 at its LTV
noise v(inv_out) vinv dec 10 1 100meg
setplot noise1
wrdata noise_inv1.data inoise_spectrum onoise_spectrum

* short-circuit current noise of the R_OSC path into VOSC, in A/sqrt(Hz)
noise v(rosc_current) vrosc dec 10 1 100meg
setplot noise3
wrdata noise_rosc.data onoise_spectrum

* integrator noise referred to VREF
noise v(int_cont) vint_ref dec 10 1 100meg
setplot noise5
wrdata noise_integrator.data inoise_spectrum

* open-circuit noise of the VREF string
noise v(dac_vref) vdac dec 10 1 100meg
setplot noise7
wrdata noise_vref.data onoise_spectrum
.endc
.end
