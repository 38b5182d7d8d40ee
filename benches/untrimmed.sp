untrimmed bench: the settled frequency of iguana_tick at the middle code, range 8 and fine 32

.include $ROOT/netlist/bench_params.spice

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 range0 range1 range2 range3 clk iguana_tick
cclk clk 0 {clk_load}

vdd vdd 0 {vdd}

* code pins at CMOS levels of VDD
.param hold_range=8 hold_trim=32
.func bit(code, weight) {floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))}
vtrim0 trim0 0 {vdd * bit(hold_trim, 1)}
vtrim1 trim1 0 {vdd * bit(hold_trim, 2)}
vtrim2 trim2 0 {vdd * bit(hold_trim, 4)}
vtrim3 trim3 0 {vdd * bit(hold_trim, 8)}
vtrim4 trim4 0 {vdd * bit(hold_trim, 16)}
vtrim5 trim5 0 {vdd * bit(hold_trim, 32)}
vrange0 range0 0 {vdd * bit(hold_range, 1)}
vrange1 range1 0 {vdd * bit(hold_range, 2)}
vrange2 range2 0 {vdd * bit(hold_range, 4)}
vrange3 range3 0 {vdd * bit(hold_range, 8)}

* Every try starts from an operating point with the loop's state held and VOSC at its peak, as on
* the osc bench, and takes no uic, because uic would leave the DAC's string and the MIM plates empty.
* NM2's p-well is held to keep the isolbox out of its second DC solution near -5 V. The first try
* takes tt's ratios to VDD, and every later try the mean state of the last reading window.
.param ic_vcont={control_ratio * vdd} ic_plus={0.647 * vdd} ic_minus={0.647 * vdd} ic_first={0.732 * vdd}
+ ic_mirror={0.708 * vdd} ic_tail={0.345 * vdd} ic_bias={0.255 * vdd} ic_body={0.083 * control_ratio * vdd}
+ ic_vosc={(ratio_mid + kick) * vdd}
.ic v(xdut.vosc)={ic_vosc} v(xdut.vcont)={ic_vcont} v(xdut.xint.plus)={ic_plus} v(xdut.xint.minus)={ic_minus}
+ v(xdut.xint.first)={ic_first} v(xdut.xint.mirror)={ic_mirror} v(xdut.xint.tail)={ic_tail}
+ v(xdut.xint.bias)={ic_bias} v(xdut.xinv.body)={ic_body}

.save v(clk) v(xdut.vosc) v(xdut.vcont) v(xdut.xint.plus) v(xdut.xint.minus) v(xdut.xint.first)
+ v(xdut.xint.mirror) v(xdut.xint.tail) v(xdut.xint.bias) v(xdut.xinv.body)

* a 0.5 ns step with trtol=1 reads within 0.03 % of a four times finer step (README)
.option trtol=1
.csparam supply={vdd}
.csparam frequency={frequency}
.csparam hold_range={hold_range}
.csparam hold_trim={hold_trim}
.csparam start_vcont={ic_vcont}
.csparam start_plus={ic_plus}
.csparam start_minus={ic_minus}
.csparam start_first={ic_first}
.csparam start_mirror={ic_mirror}
.csparam start_tail={ic_tail}
.csparam start_bias={ic_bias}
.csparam start_body={ic_body}

.control
setplot new
set results = $curplot
let limit = 0.03
let periods = 16
let tries_allowed = 4
let half = supply / 2
set half_v = "$&half"

let end_state = vector(8)
let end_state[0] = start_vcont
let end_state[1] = start_plus
let end_state[2] = start_minus
let end_state[3] = start_first
let end_state[4] = start_mirror
let end_state[5] = start_tail
let end_state[6] = start_bias
let end_state[7] = start_body
let end_new = vector(8) * 0
let m_a = -1
let m_c = -1
let m_ab = -1
let m_ac = -1

* the first window allows for a clock down to three quarters of 16 MHz, and each later one is sized
* from the last reading
let f_guess = 0.75 * frequency
let settle = 2e-6
let settle_used = settle
let tries = 0
let drift = 100
let f_read = -1
let simulated = 0

* settle and read, and while the halves differ by more than C2 allows, start again from the mean
* state of the window with twice the settling time
while drift > limit & tries < tries_allowed
  let stop = settle + (periods + 2) / f_guess
  set stop_v = "$&stop"
  set settle_v = "$&settle"
  let simulated = simulated + stop
  let settle_used = settle
  let start0 = end_state[0]
  let start1 = end_state[1]
  let start2 = end_state[2]
  let start3 = end_state[3]
  let start4 = end_state[4]
  let start5 = end_state[5]
  let start6 = end_state[6]
  let start7 = end_state[7]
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
  tran 0.5n $stop_v 0 0.5n
  set tranplot = "$curplot"

  * a failed measure keeps the value it had, so a missing edge is caught by the -1 left here
  let e_a = -1
  let e_c = -1
  let e_ab = -1
  let e_ac = -1
  meas tran e_a when v(clk)=$half_v rise=1 td=$settle_v
  meas tran e_c when v(clk)=$half_v rise=17 td=$settle_v
  * the intervals are measured directly, because a measured time keeps seven digits
  meas tran e_ab trig v(clk) val=$half_v rise=1 td=$settle_v targ v(clk) val=$half_v rise=9 td=$settle_v
  meas tran e_ac trig v(clk) val=$half_v rise=1 td=$settle_v targ v(clk) val=$half_v rise=17 td=$settle_v

  * end state, the window's mean where there is one
  let {$results}.end_new[0] = v(xdut.vcont)[length(time) - 1]
  let {$results}.end_new[1] = v(xdut.xint.plus)[length(time) - 1]
  let {$results}.end_new[2] = v(xdut.xint.minus)[length(time) - 1]
  let {$results}.end_new[3] = v(xdut.xint.first)[length(time) - 1]
  let {$results}.end_new[4] = v(xdut.xint.mirror)[length(time) - 1]
  let {$results}.end_new[5] = v(xdut.xint.tail)[length(time) - 1]
  let {$results}.end_new[6] = v(xdut.xint.bias)[length(time) - 1]
  let {$results}.end_new[7] = v(xdut.xinv.body)[length(time) - 1]
  if e_a > 0 & e_c > e_a
    set mean_from = "$&e_a"
    set mean_to = "$&e_c"
    meas tran mean0 avg v(xdut.vcont) from=$mean_from to=$mean_to
    meas tran mean1 avg v(xdut.xint.plus) from=$mean_from to=$mean_to
    meas tran mean2 avg v(xdut.xint.minus) from=$mean_from to=$mean_to
    meas tran mean3 avg v(xdut.xint.first) from=$mean_from to=$mean_to
    meas tran mean4 avg v(xdut.xint.mirror) from=$mean_from to=$mean_to
    meas tran mean5 avg v(xdut.xint.tail) from=$mean_from to=$mean_to
    meas tran mean6 avg v(xdut.xint.bias) from=$mean_from to=$mean_to
    meas tran mean7 avg v(xdut.xinv.body) from=$mean_from to=$mean_to
    let {$results}.end_new[0] = mean0
    let {$results}.end_new[1] = mean1
    let {$results}.end_new[2] = mean2
    let {$results}.end_new[3] = mean3
    let {$results}.end_new[4] = mean4
    let {$results}.end_new[5] = mean5
    let {$results}.end_new[6] = mean6
    let {$results}.end_new[7] = mean7
  end
  let {$results}.m_a = e_a
  let {$results}.m_c = e_c
  let {$results}.m_ab = e_ab
  let {$results}.m_ac = e_ac
  setplot $results
  destroy $tranplot

  let end_state = end_new
  let drift = 100
  if m_a > 0 & m_c > m_a & m_ab > 0 & m_ac > m_ab
    let drift = abs(8 / (m_ac - m_ab) - 8 / m_ab) / (16 / m_ac) * 100
    let f_read = 16e-6 / m_ac
    let f_guess = 0.95 * 16 / m_ac
    echo "try $&tries: settling $&settle s, $&f_read MHz, drift $&drift %"
  else
    * too few edges for a reading, so the next window allows for half the frequency
    let f_guess = f_guess / 2
    echo "try $&tries: settling $&settle s, fewer than 17 CLK rises in the window"
  end
  let tries = tries + 1
  if drift > limit
    let settle = settle * 2
  end
end

if f_read <= 0
  echo "error: CLK gave no reading after $&tries tries"
  quit 1
end
let f_untrimmed_mhz = f_read
let settle_pct = drift
let settle_us = settle_used * 1e6
let simulated_us = simulated * 1e6
let range_code = hold_range
let fine_code = hold_trim
print f_untrimmed_mhz settle_pct settle_us tries simulated_us range_code fine_code
.endc
.end
