trim sweep bench: the frequency of iguana_tick at a run of fine codes or range codes

.include $ROOT/netlist/bench_params.spice

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 range0 range1 range2 range3 clk iguana_tick
cclk clk 0 {clk_load}

vdd vdd 0 {vdd}

* code pins at CMOS levels of the supply as it steps
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
bt0 trim0 0 v = v(t0) * v(vdd)
bt1 trim1 0 v = v(t1) * v(vdd)
bt2 trim2 0 v = v(t2) * v(vdd)
bt3 trim3 0 v = v(t3) * v(vdd)
bt4 trim4 0 v = v(t4) * v(vdd)
bt5 trim5 0 v = v(t5) * v(vdd)
br0 range0 0 v = v(r0) * v(vdd)
br1 range1 0 v = v(r1) * v(vdd)
br2 range2 0 v = v(r2) * v(vdd)
br3 range3 0 v = v(r3) * v(vdd)

* every run starts from an operating point with the loop's state held at initial values and VOSC at
* 0 V, from which the relaxation starts at once. A start with uic leaves the string DAC's nodes at
* 0 V, and their charging drags VREF and the integrator far away for several microseconds. The body
* of NM2 is held as well, because the isolbox model has a second DC solution with the p-well near
* -5 V. The first run of a corner takes the typical corner's ratios to VDD, and every later run the
* end state of a settled run.
.param ic_vcont={control_ratio * vdd} ic_plus={0.647 * vdd} ic_minus={0.647 * vdd} ic_first={0.732 * vdd}
+ ic_mirror={0.708 * vdd} ic_tail={0.345 * vdd} ic_bias={0.255 * vdd} ic_body={0.083 * control_ratio * vdd}
.ic v(xdut.vosc)=0 v(xdut.vcont)={ic_vcont} v(xdut.xint.plus)={ic_plus} v(xdut.xint.minus)={ic_minus}
+ v(xdut.xint.first)={ic_first} v(xdut.xint.mirror)={ic_mirror} v(xdut.xint.tail)={ic_tail}
+ v(xdut.xint.bias)={ic_bias} v(xdut.xinv.body)={ic_body}

* the loop's state, the supply and CLK are all that the bench reads
.save v(clk) v(vdd) i(vdd) v(xdut.vosc) v(xdut.vcont) v(xdut.xint.plus) v(xdut.xint.minus)
+ v(xdut.xint.first) v(xdut.xint.mirror) v(xdut.xint.tail) v(xdut.xint.bias) v(xdut.xinv.body)

* a 0.5 ns step with trtol=1 reads within 0.03 % of a four times finer step (README)
.option trtol=1

* 1 TOhm from every node to ground: without it the operating point at fs met a singular matrix once
* R_OSC's range units were narrowed (step 7), as the osc bench's did at sf
.option rshunt=1e12


.param sweep_kind=0 sweep_first=0 sweep_count=4
.csparam corner_vdd={vdd}
.csparam control_ratio={control_ratio}
.csparam frequency={frequency}
.csparam fine_steps={fine_steps}
.csparam range_steps={range_steps}
.csparam range_mid={range_mid}
.csparam trim_mid={trim_mid}
.csparam sweep_kind={sweep_kind}
.csparam sweep_first={sweep_first}
.csparam sweep_count={sweep_count}

.control
setplot new
set results = $curplot
let limit = 0.03
let periods = 16
set supply_v = "$&corner_vdd"
let half = corner_vdd / 2
set half_v = "$&half"

* tt's ratios to VDD start the first code, and each later code starts from the last one's end state
let end_ratio = vector(8)
let end_ratio[0] = control_ratio
let end_ratio[1] = 0.647
let end_ratio[2] = 0.647
let end_ratio[3] = 0.732
let end_ratio[4] = 0.708
let end_ratio[5] = 0.345
let end_ratio[6] = 0.255
let end_ratio[7] = 0.083 * control_ratio
let end_new = vector(8) * 0
let m_a = -1
let m_b = -1
let m_c = -1
let dead_runs = 0
* the window is sized from the last reading, with room for a range step
let f_guess = 0.7 * frequency

* sweep_kind 0 steps the fine code at the middle range code, 1 the range code at the middle fine code
let step = 0
while step < sweep_count
  let this_trim = trim_mid
  let this_range = range_mid
  if sweep_kind = 0
    let this_trim = sweep_first + step
  else
    let this_range = sweep_first + step
  end
  let b0 = this_trim - 2 * floor(this_trim / 2)
  let b1 = floor(this_trim / 2) - 2 * floor(this_trim / 4)
  let b2 = floor(this_trim / 4) - 2 * floor(this_trim / 8)
  let b3 = floor(this_trim / 8) - 2 * floor(this_trim / 16)
  let b4 = floor(this_trim / 16) - 2 * floor(this_trim / 32)
  let b5 = floor(this_trim / 32) - 2 * floor(this_trim / 64)
  let c0 = this_range - 2 * floor(this_range / 2)
  let c1 = floor(this_range / 2) - 2 * floor(this_range / 4)
  let c2 = floor(this_range / 4) - 2 * floor(this_range / 8)
  let c3 = floor(this_range / 8) - 2 * floor(this_range / 16)
  set b0_v = "$&b0"
  set b1_v = "$&b1"
  set b2_v = "$&b2"
  set b3_v = "$&b3"
  set b4_v = "$&b4"
  set b5_v = "$&b5"
  set c0_v = "$&c0"
  set c1_v = "$&c1"
  set c2_v = "$&c2"
  set c3_v = "$&c3"
  let settle = 2e-6

  * settle and read, and while the halves differ by more than C2 allows, start again from the end
  * state with twice the settling time
  let tries = 0
  let drift = 100
  while drift > limit & tries < 3
    set settle_v = "$&settle"
    let stop = settle + (periods + 2) / f_guess
    set stop_v = "$&stop"
    let start0 = end_ratio[0] * corner_vdd
    let start1 = end_ratio[1] * corner_vdd
    let start2 = end_ratio[2] * corner_vdd
    let start3 = end_ratio[3] * corner_vdd
    let start4 = end_ratio[4] * corner_vdd
    let start5 = end_ratio[5] * corner_vdd
    let start6 = end_ratio[6] * corner_vdd
    let start7 = end_ratio[7] * corner_vdd
    set ic0 = "$&start0"
    set ic1 = "$&start1"
    set ic2 = "$&start2"
    set ic3 = "$&start3"
    set ic4 = "$&start4"
    set ic5 = "$&start5"
    set ic6 = "$&start6"
    set ic7 = "$&start7"
    alterparam ic_vcont = $ic0
    alterparam ic_plus = $ic1
    alterparam ic_minus = $ic2
    alterparam ic_first = $ic3
    alterparam ic_mirror = $ic4
    alterparam ic_tail = $ic5
    alterparam ic_bias = $ic6
    alterparam ic_body = $ic7
    reset
    alter vt0 dc = $b0_v
    alter vt1 dc = $b1_v
    alter vt2 dc = $b2_v
    alter vt3 dc = $b3_v
    alter vt4 dc = $b4_v
    alter vt5 dc = $b5_v
    alter vr0 dc = $c0_v
    alter vr1 dc = $c1_v
    alter vr2 dc = $c2_v
    alter vr3 dc = $c3_v
    tran 0.5n $stop_v 0 0.5n
    set tranplot = "$curplot"
    let e_a = -1
    let e_b = -1
    let e_c = -1
    meas tran e_a when v(clk)=$half_v rise=1 td=$settle_v
    meas tran e_b when v(clk)=$half_v rise=9 td=$settle_v
    meas tran e_c when v(clk)=$half_v rise=17 td=$settle_v
    * the end state is the mean over the reading window, or the last point where there is none, so
    * that the next start carries no ripple
    let {$results}.end_new[0] = v(xdut.vcont)[length(time) - 1] / $supply_v
    let {$results}.end_new[1] = v(xdut.xint.plus)[length(time) - 1] / $supply_v
    let {$results}.end_new[2] = v(xdut.xint.minus)[length(time) - 1] / $supply_v
    let {$results}.end_new[3] = v(xdut.xint.first)[length(time) - 1] / $supply_v
    let {$results}.end_new[4] = v(xdut.xint.mirror)[length(time) - 1] / $supply_v
    let {$results}.end_new[5] = v(xdut.xint.tail)[length(time) - 1] / $supply_v
    let {$results}.end_new[6] = v(xdut.xint.bias)[length(time) - 1] / $supply_v
    let {$results}.end_new[7] = v(xdut.xinv.body)[length(time) - 1] / $supply_v
    if e_a > 0 & e_c > e_a
      set mean_from = "$&e_a"
      set mean_to = "$&e_c"
      meas tran mean0 avg v(xdut.vcont) from=$mean_from to=$mean_to
      let {$results}.end_new[0] = mean0 / $supply_v
      meas tran mean1 avg v(xdut.xint.plus) from=$mean_from to=$mean_to
      let {$results}.end_new[1] = mean1 / $supply_v
      meas tran mean2 avg v(xdut.xint.minus) from=$mean_from to=$mean_to
      let {$results}.end_new[2] = mean2 / $supply_v
      meas tran mean3 avg v(xdut.xint.first) from=$mean_from to=$mean_to
      let {$results}.end_new[3] = mean3 / $supply_v
      meas tran mean4 avg v(xdut.xint.mirror) from=$mean_from to=$mean_to
      let {$results}.end_new[4] = mean4 / $supply_v
      meas tran mean5 avg v(xdut.xint.tail) from=$mean_from to=$mean_to
      let {$results}.end_new[5] = mean5 / $supply_v
      meas tran mean6 avg v(xdut.xint.bias) from=$mean_from to=$mean_to
      let {$results}.end_new[6] = mean6 / $supply_v
      meas tran mean7 avg v(xdut.xinv.body) from=$mean_from to=$mean_to
      let {$results}.end_new[7] = mean7 / $supply_v
    end
    let {$results}.m_a = e_a
    let {$results}.m_b = e_b
    let {$results}.m_c = e_c
    setplot $results
    destroy $tranplot
    let tries = tries + 1
    let settle = settle * 2
    let drift = 100
    if m_a > 0 & m_b > m_a & m_c > m_b
      let drift = abs(8 / (m_c - m_b) - 8 / (m_b - m_a)) / (16 / (m_c - m_a)) * 100
      let end_ratio = end_new
    end
  end
  set code_v = "$&this_trim"
  if sweep_kind = 1
    set code_v = "$&this_range"
  end
  if drift > limit
    echo "code $code_v did not settle after three tries"
    let dead_runs = dead_runs + 1
  else
    let f_code_{$code_v}_mhz = 16e-6 / (m_c - m_a)
    let f_guess = 0.95 * 16 / (m_c - m_a)
    let drift_code_{$code_v}_pct = drift
    print f_code_{$code_v}_mhz drift_code_{$code_v}_pct
  end
  let step = step + 1
end
if dead_runs > 0
  echo "error: $&dead_runs codes gave no settled reading"
  quit 1
end
.endc
.end
