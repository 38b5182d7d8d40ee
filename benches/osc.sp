osc bench: trim search, supply staircase, temperatures, code ends and reset code of iguana_tick

.include $ROOT/netlist/bench_params.spice

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 range0 range1 range2 range3 clk iguana_tick
cclk clk 0 {clk_load}

* supply: a DC part and a staircase of nine steps that only the staircase run switches on. The first
* step is long because a restart leaves a tail of about 2 us at slow_rc (README, B2's reading).
.param stair=0 first_dwell=8u dwell=3u edge=20n
vdd vdd vstair {vdd}
vstair vstair 0 pwl(0 0 {first_dwell} 0 {first_dwell + edge} {stair * supply_step}
+ {first_dwell + dwell} {stair * supply_step} {first_dwell + dwell + edge} {2 * stair * supply_step}
+ {first_dwell + 2 * dwell} {2 * stair * supply_step} {first_dwell + 2 * dwell + edge} {3 * stair * supply_step}
+ {first_dwell + 3 * dwell} {3 * stair * supply_step} {first_dwell + 3 * dwell + edge} {4 * stair * supply_step}
+ {first_dwell + 4 * dwell} {4 * stair * supply_step} {first_dwell + 4 * dwell + edge} {5 * stair * supply_step}
+ {first_dwell + 5 * dwell} {5 * stair * supply_step} {first_dwell + 5 * dwell + edge} {6 * stair * supply_step}
+ {first_dwell + 6 * dwell} {6 * stair * supply_step} {first_dwell + 6 * dwell + edge} {7 * stair * supply_step}
+ {first_dwell + 7 * dwell} {7 * stair * supply_step} {first_dwell + 7 * dwell + edge} {8 * stair * supply_step}
+ {first_dwell + 8 * dwell} {8 * stair * supply_step} {first_dwell + 8 * dwell + edge} {9 * stair * supply_step})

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

* the largest voltage across a gate oxide is VOSC's distance from either rail
bgap gap 0 v = v(vdd) - v(xdut.vosc)
rgap gap 0 1meg

* the simulator's temperature, read back to show that each temperature run took effect
btemp tsense 0 v = temper
rtemp tsense 0 1meg

* every run starts from an operating point with the loop's state held at initial values and VOSC at
* its peak, from which the relaxation starts at once with the least disturbance of the loop. A start with uic leaves the string DAC's nodes at
* 0 V, and their charging drags VREF and the integrator far away for several microseconds. The body
* of NM2 is held as well, because the isolbox model has a second DC solution with the p-well near
* -5 V. The first run of a corner takes the typical corner's ratios to VDD, and every later run the
* end state of a settled run.
.param ic_vcont={control_ratio * vdd} ic_plus={0.647 * vdd} ic_minus={0.647 * vdd} ic_first={0.732 * vdd}
+ ic_mirror={0.708 * vdd} ic_tail={0.345 * vdd} ic_bias={0.255 * vdd} ic_body={0.083 * control_ratio * vdd}
+ ic_vosc={(ratio_mid + kick) * vdd}
.ic v(xdut.vosc)={ic_vosc} v(xdut.vcont)={ic_vcont} v(xdut.xint.plus)={ic_plus} v(xdut.xint.minus)={ic_minus}
+ v(xdut.xint.first)={ic_first} v(xdut.xint.mirror)={ic_mirror} v(xdut.xint.tail)={ic_tail}
+ v(xdut.xint.bias)={ic_bias} v(xdut.xinv.body)={ic_body}

* the loop's state, the supply and CLK are all that the bench reads
.save v(clk) v(vdd) i(vdd) v(tsense) v(gap) v(xdut.vosc) v(xdut.vcont) v(xdut.xint.plus) v(xdut.xint.minus)
+ v(xdut.xint.first) v(xdut.xint.mirror) v(xdut.xint.tail) v(xdut.xint.bias) v(xdut.xinv.body)

* a 0.5 ns step with trtol=1 reads within 0.03 % of a four times finer step (README)
.option trtol=1

* 1 TOhm from every node to ground: without it the operating point at sf, -40 C met a singular matrix
* in R_OSC's fixed units once the range units were narrowed (step 7), and the run stopped
.option rshunt=1e12
.csparam corner_vdd={vdd}
.csparam control_ratio={control_ratio}
.csparam peak_ratio={ratio_mid + kick}
.csparam frequency={frequency}
.csparam fine_steps={fine_steps}
.csparam range_steps={range_steps}
.csparam range_mid={range_mid}
.csparam trim_mid={trim_mid}
.csparam reset_range={reset_range}
.csparam reset_trim={reset_trim}
.csparam range_share={range_share}
.csparam fine_span={fine_span}
.csparam supply_low={supply_low}
.csparam supply_high={supply_high}
.csparam supply_step={supply_step}
.csparam stair_first={first_dwell}
.csparam stair_dwell={dwell}

* a fixed code skips the trim search, the code ends and the reset code, for the crossing study
.param fixed_range=-1 fixed_trim=-1
.csparam fixed_range={fixed_range}
.csparam fixed_trim={fixed_trim}


.control
setplot new
set results = $curplot
let limit = 0.03
let periods = 16
let slots = 40
let levels = 10

* one slot per reading; kind 0 is a trim run, 1 a temperature, 2 a fine code end, 3 the reset code
* and 5 a supply point taken again on its own
let reading_f = vector(slots) * 0
let reading_drift = vector(slots) * 0
let reading_idd = vector(slots) * 0
let reading_vox = vector(slots) * 0
let reading_edge = vector(slots) * 0
let kind = vector(slots) * 0 - 1
let run_range = vector(slots) * 0
let run_trim = vector(slots) * 0
let run_supply = vector(slots) * 0
let run_temp = vector(slots) * 0
let temps = vector(5)
let temps[0] = -40
let temps[1] = 0
let temps[2] = 27
let temps[3] = 85
let temps[4] = 125
let stair_f = vector(levels) * 0
let stair_drift = vector(levels) * 0 + 100
let stair_vox = 0

* the end state of the last settled run as ratios to its supply: VCONT, the integrator's plus,
* minus, first, mirror, tail and bias nodes, and NM2's p-well; the first run takes tt's ratios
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
let best_end = end_ratio
let have_end = 0
let temp_read = 0
let m_a = -1
let m_b = -1
let m_c = -1
let m_ab = -1
let m_ac = -1
let m_k = -1
let m_idd = 0
let m_vox = 0
let m_edge = 0

* trim search: the fine step is taken from the fine range's span until two runs of one range code
* measure it, and the range step from the design until a range change measures it
let trim_step = ln(1 + fine_span) / fine_steps
let range_step = range_share
let best_slot = -1
let best_miss = 1e9
let trim_runs = 0
let dead_runs = 0

let simulated = 0
let phase = 0
let slot = 0
let temp_index = 0
let end_index = 0
let fix_index = 0
let next_range = range_mid
let next_trim = trim_mid
if fixed_range >= 0
  let next_range = fixed_range
  let next_trim = fixed_trim
end
let corner_temp = 27
* the reading window is sized from the last reading, and the first one's from three quarters of the
* target
let f_guess = 0.75 * frequency / 0.95

while phase < 6
  * conditions of this run
  let supply = corner_vdd
  let end_supply = corner_vdd
  let temp_now = -999
  let this_range = next_range
  let this_trim = next_trim
  let stair_run = 0
  let pace = 0.95
  if phase > 0
    let this_range = run_range[best_slot]
    let this_trim = run_trim[best_slot]
  end
  if phase = 1
    let temp_now = temps[temp_index]
  end
  if phase = 2
    let supply = supply_high
    let end_supply = supply_high
    let this_trim = end_index * fine_steps
    let pace = 0.85
  end
  if phase = 3
    let this_range = reset_range
    let this_trim = reset_trim
    let pace = 0.65
  end
  if phase = 4
    let supply = supply_low
    let end_supply = supply_low + (levels - 1) * supply_step
    let stair_run = 1
    * from the trimmed run's state, since the reset code's is further from it
    let end_ratio = best_end
  end
  if phase = 5
    let supply = supply_low + fix_index * supply_step
    let end_supply = supply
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
  set temp_v = "$&temp_now"
  set stair_v = "$&stair_run"
  set supply_v = "$&supply"
  set end_supply_v = "$&end_supply"
  let half = supply / 2
  let low10 = supply / 10
  let high90 = supply * 0.9
  set half_v = "$&half"
  set low10_v = "$&low10"
  set high90_v = "$&high90"

  * settle, read, and while the two halves differ by more than C2 allows, start again from the end
  * state with twice the settling time. A restart disturbs the loop in the same way each time, most
  * likely because R_OSC's distributed capacitance starts from the operating point's straight
  * profile, so only a longer settling time helps. A reset drops the previous solution, takes the new
  * initial values and undoes every alter and option, so those come after it.
  let settle = 2e-6
  let tries = 0
  let drift = 100
  let dead = 0
  while drift > limit & tries < 3
    let start0 = end_ratio[0] * supply
    let start1 = end_ratio[1] * supply
    let start2 = end_ratio[2] * supply
    let start3 = end_ratio[3] * supply
    let start4 = end_ratio[4] * supply
    let start5 = end_ratio[5] * supply
    let start6 = end_ratio[6] * supply
    let start7 = end_ratio[7] * supply
    set ic0 = "$&start0"
    set ic1 = "$&start1"
    set ic2 = "$&start2"
    set ic3 = "$&start3"
    set ic4 = "$&start4"
    set ic5 = "$&start5"
    set ic6 = "$&start6"
    set ic7 = "$&start7"
    let peak_start = peak_ratio * supply
    set peak_v = "$&peak_start"
    alterparam ic_vosc = $peak_v
    alterparam ic_vcont = $ic0
    alterparam ic_plus = $ic1
    alterparam ic_minus = $ic2
    alterparam ic_first = $ic3
    alterparam ic_mirror = $ic4
    alterparam ic_tail = $ic5
    alterparam ic_bias = $ic6
    alterparam ic_body = $ic7
    alterparam stair = $stair_v
    reset
    if $temp_v > -998
      option temp = $temp_v
    end
    alter vdd dc = $supply_v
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
    let stop = settle + (periods + 2) / (pace * f_guess)
    if stair_run = 1
      let stop = stair_first + (levels - 1) * stair_dwell
    end
    set stop_v = "$&stop"
    set settle_v = "$&settle"
    let simulated = simulated + stop

    * only strings and constants reach into the transient's own plot
    tran 0.5n $stop_v 0 0.5n
    set tranplot = "$curplot"
    let {$results}.temp_read = v(tsense)[length(time) - 1]
    * a failed measure keeps the value it had, so a missing edge is caught by the -1 left here
    let e_a = -1
    let e_b = -1
    let e_c = -1
    let e_k = -1
    let e_ab = -1
    let e_ac = -1
    if $stair_v = 0
      meas tran e_a when v(clk)=$half_v rise=1 td=$settle_v
      meas tran e_b when v(clk)=$half_v rise=9 td=$settle_v
      meas tran e_c when v(clk)=$half_v rise=17 td=$settle_v
      * the intervals are measured directly, because a measured time keeps seven digits and a
      * crossing after 10 us would fall on a 10 ps grid
      meas tran e_ab trig v(clk) val=$half_v rise=1 td=$settle_v targ v(clk) val=$half_v rise=9 td=$settle_v
      meas tran e_ac trig v(clk) val=$half_v rise=1 td=$settle_v targ v(clk) val=$half_v rise=17 td=$settle_v
      meas tran e_k when v(clk)=$half_v rise=11 td=$settle_v
    end
    * the end state is the mean over the reading window, or the last point where there is none, so
    * that the next start carries no ripple
    let {$results}.end_new[0] = v(xdut.vcont)[length(time) - 1] / $end_supply_v
    let {$results}.end_new[1] = v(xdut.xint.plus)[length(time) - 1] / $end_supply_v
    let {$results}.end_new[2] = v(xdut.xint.minus)[length(time) - 1] / $end_supply_v
    let {$results}.end_new[3] = v(xdut.xint.first)[length(time) - 1] / $end_supply_v
    let {$results}.end_new[4] = v(xdut.xint.mirror)[length(time) - 1] / $end_supply_v
    let {$results}.end_new[5] = v(xdut.xint.tail)[length(time) - 1] / $end_supply_v
    let {$results}.end_new[6] = v(xdut.xint.bias)[length(time) - 1] / $end_supply_v
    let {$results}.end_new[7] = v(xdut.xinv.body)[length(time) - 1] / $end_supply_v
    if e_a > 0 & e_c > e_a
      set mean_from = "$&e_a"
      set mean_to = "$&e_c"
      meas tran mean0 avg v(xdut.vcont) from=$mean_from to=$mean_to
      let {$results}.end_new[0] = mean0 / $end_supply_v
      meas tran mean1 avg v(xdut.xint.plus) from=$mean_from to=$mean_to
      let {$results}.end_new[1] = mean1 / $end_supply_v
      meas tran mean2 avg v(xdut.xint.minus) from=$mean_from to=$mean_to
      let {$results}.end_new[2] = mean2 / $end_supply_v
      meas tran mean3 avg v(xdut.xint.first) from=$mean_from to=$mean_to
      let {$results}.end_new[3] = mean3 / $end_supply_v
      meas tran mean4 avg v(xdut.xint.mirror) from=$mean_from to=$mean_to
      let {$results}.end_new[4] = mean4 / $end_supply_v
      meas tran mean5 avg v(xdut.xint.tail) from=$mean_from to=$mean_to
      let {$results}.end_new[5] = mean5 / $end_supply_v
      meas tran mean6 avg v(xdut.xint.bias) from=$mean_from to=$mean_to
      let {$results}.end_new[6] = mean6 / $end_supply_v
      meas tran mean7 avg v(xdut.xinv.body) from=$mean_from to=$mean_to
      let {$results}.end_new[7] = mean7 / $end_supply_v
    end
    let {$results}.m_a = e_a
    let {$results}.m_b = e_b
    let {$results}.m_c = e_c
    let {$results}.m_k = e_k
    let {$results}.m_ab = e_ab
    let {$results}.m_ac = e_ac
    setplot $results

    if stair_run = 1
      * each step is read over the last periods of its dwell, before the next step's edge
      let level = 0
      let window = (periods + 1) * 1.06 / (reading_f[best_slot] * 1e6)
      while level < levels
        let level_end = stair_first + level * stair_dwell
        let level_start = level_end - window
        let level_half = (supply_low + level * supply_step) / 2
        set level_start_v = "$&level_start"
        set level_half_v = "$&level_half"
        setplot $tranplot
        let e_a = -1
        let e_b = -1
        let e_c = -1
        let e_ab = -1
        let e_ac = -1
        meas tran e_a when v(clk)=$level_half_v rise=1 td=$level_start_v
        meas tran e_b when v(clk)=$level_half_v rise=9 td=$level_start_v
        meas tran e_c when v(clk)=$level_half_v rise=17 td=$level_start_v
        meas tran e_ab trig v(clk) val=$level_half_v rise=1 td=$level_start_v targ v(clk) val=$level_half_v rise=9 td=$level_start_v
        meas tran e_ac trig v(clk) val=$level_half_v rise=1 td=$level_start_v targ v(clk) val=$level_half_v rise=17 td=$level_start_v
        let {$results}.m_a = e_a
        let {$results}.m_b = e_b
        let {$results}.m_c = e_c
        let {$results}.m_ab = e_ab
        let {$results}.m_ac = e_ac
        setplot $results
        if m_a > 0 & m_b > m_a & m_c > m_b & m_c < level_end
          let stair_f[level] = 16e-6 / m_ac
          let stair_drift[level] = abs(8 / (m_ac - m_ab) - 8 / m_ab) / (16 / m_ac) * 100
        end
        let level = level + 1
      end
      set stair_first_v = "$&stair_first"
      setplot $tranplot
      meas tran vosc_top max v(xdut.vosc) from=$stair_first_v to=$stop_v
      meas tran vosc_gap max v(gap) from=$stair_first_v to=$stop_v
      let {$results}.stair_vox = vosc_top
      if vosc_gap > vosc_top
        let {$results}.stair_vox = vosc_gap
      end
      setplot $results
      * the staircase runs once, and a step that did not settle is taken again on its own
      let drift = 0
      let tries = 3
    else
      if m_a <= 0 | m_b <= 0 | m_c <= 0 | m_k <= 0
        let drift = 100
        if tries >= 2
          echo "CLK gave fewer than 17 rising edges after the settling time in run $&slot"
          let dead = 1
          let drift = 0
        end
      else
        let drift = abs(8 / (m_ac - m_ab) - 8 / m_ab) / (16 / m_ac) * 100
        set from_v = "$&m_a"
        set to_v = "$&m_c"
        set idd_to_v = "$&m_k"
        setplot $tranplot
        meas tran current avg i(vdd) from=$from_v to=$idd_to_v
        meas tran vosc_top max v(xdut.vosc) from=$from_v to=$to_v
        meas tran vosc_gap max v(gap) from=$from_v to=$to_v
        meas tran clk_down when v(clk)=$half_v fall=1 td=$from_v
        let period = (e_c - e_a) / 16
        let high_middle = (e_a + clk_down) / 2
        let low_middle = (clk_down + e_a + period) / 2
        set high_middle_v = "$&high_middle"
        set low_middle_v = "$&low_middle"
        meas tran clk_rise trig v(clk) val=$low10_v rise=1 td=$low_middle_v targ v(clk) val=$high90_v rise=1 td=$low_middle_v
        meas tran clk_fall trig v(clk) val=$high90_v fall=1 td=$high_middle_v targ v(clk) val=$low10_v fall=1 td=$high_middle_v
        let {$results}.m_idd = -current * 1e6
        let {$results}.m_vox = vosc_top
        if vosc_gap > vosc_top
          let {$results}.m_vox = vosc_gap
        end
        let {$results}.m_edge = clk_rise * 1e9
        if clk_fall > clk_rise
          let {$results}.m_edge = clk_fall * 1e9
        end
        setplot $results
      end
      let tries = tries + 1
      let settle = settle * 2
    end
    destroy $tranplot

    * the end state starts the next try or run
    if dead = 0
      let end_ratio = end_new
      let have_end = 1
    end
  end

  * the reading
  let kind[slot] = phase
  let run_range[slot] = this_range
  let run_trim[slot] = this_trim
  let run_supply[slot] = supply
  let run_temp[slot] = temp_read
  if stair_run = 0 & dead = 0
    let reading_f[slot] = 16e-6 / m_ac
    let reading_drift[slot] = drift
    let reading_idd[slot] = m_idd
    let reading_vox[slot] = m_vox
    let reading_edge[slot] = m_edge
    let f_now = reading_f[slot]
    * the search aims the next run at the target, so a reading above it must not shorten the window
    * below the target's periods, which a range move from a fast first reading would miss
    if phase = 0
      let f_guess = f_now * 1e6
      if f_guess > frequency
        let f_guess = frequency
      end
    end
    let drift_now = drift
    print slot phase this_range this_trim supply temp_read f_now drift_now m_idd
  end
  if dead = 1
    let dead_runs = dead_runs + 1
  end
  if temp_now > -998 & abs(temp_read - temp_now) > 0.5
    echo "error: run $&slot ran at $&temp_read C, not at $&temp_now C"
    quit 1
  end
  if phase = 0 & trim_runs = 0
    let corner_temp = temp_read
  end

  * the next run
  if phase = 0
    if dead = 1
      echo "error: the oscillator gave no clock in the trim search"
      quit 1
    end
    let trim_runs = trim_runs + 1
    let miss = ln(frequency / (reading_f[slot] * 1e6))
    if abs(miss) < best_miss
      let best_miss = abs(miss)
      let best_slot = slot
      let best_end = end_ratio
    end
    if trim_runs > 1
      let prior = slot - 1
      let moved = ln(reading_f[slot] / reading_f[prior])
      if run_range[prior] = this_range & abs(this_trim - run_trim[prior]) >= 2
        let trim_step = moved / (this_trim - run_trim[prior])
      end
      if run_trim[prior] = this_trim & run_range[prior] ne this_range
        let range_step = moved / (this_range - run_range[prior])
      end
    end
    let want = this_trim + miss / trim_step
    let new_range = this_range
    * the range code that brings the fine code nearest the middle, as the trim at test does, because the
    * DAC's tilt PMOS is sized for the middle of the fine range and its terms of B2 and B3 shrink toward the
    * fast end; range steps take what lies over half a range step from the middle
    if abs(want - trim_mid) > 0.5 * abs(range_step / trim_step) | want > fine_steps - 2 | want < 2
      let new_range = this_range + floor((want - trim_mid) * trim_step / range_step + 0.5)
      if new_range > range_steps
        let new_range = range_steps
      end
      if new_range < 0
        let new_range = 0
      end
      let want = want - (new_range - this_range) * range_step / trim_step
    end
    let new_trim = floor(want + 0.5)
    if new_trim > fine_steps
      let new_trim = fine_steps
    end
    if new_trim < 0
      let new_trim = 0
    end
    let repeat = 0
    let index = 0
    while index <= slot
      if run_range[index] = new_range & run_trim[index] = new_trim
        let repeat = 1
      end
      let index = index + 1
    end
    if best_miss < 0.5 * abs(trim_step) | repeat = 1 | trim_runs >= 6 | fixed_range >= 0
      let phase = 1
      let temp_index = 0
    else
      let next_range = new_range
      let next_trim = new_trim
    end
  else
    if phase = 1
      let temp_index = temp_index + 1
    end
    if phase = 2
      let end_index = end_index + 1
      if end_index >= 2
        let phase = 3
      end
    else
      if phase = 3
        let phase = 4
      else
        if phase = 4
          let phase = 5
          let fix_index = 0
        else
          if phase = 5
            let stair_f[fix_index] = reading_f[slot]
            let stair_drift[fix_index] = reading_drift[slot]
            let fix_index = fix_index + 1
          end
        end
      end
    end
  end

  * the corner's own temperature is the trimmed reading, so it is not run again
  if phase = 1
    let skipping = 1
    while skipping > 0
      let skipping = 0
      if temp_index < 5
        if abs(temps[temp_index] - corner_temp) < 0.5
          let temp_index = temp_index + 1
          let skipping = 1
        end
      end
    end
    if temp_index >= 5
      let phase = 2
      let end_index = 0
      if fixed_range >= 0
        let phase = 4
      end
    end
  end
  * supply steps that did not settle on the staircase are read again on their own
  if phase = 5
    let skipping = 1
    while skipping > 0
      let skipping = 0
      if fix_index < levels
        if stair_drift[fix_index] <= limit
          let fix_index = fix_index + 1
          let skipping = 1
        end
      end
    end
    if fix_index >= levels
      let phase = 6
    end
  end
  let slot = slot + 1
  if slot >= slots
    echo "error: the bench ran out of reading slots"
    quit 1
  end
end

* trim
let f_trimmed_mhz = reading_f[best_slot]
let code = run_trim[best_slot]
let range_code = run_range[best_slot]
let trim_err_pct = (f_trimmed_mhz * 1e6 - frequency) / frequency * 100

* temperature, against the 27 C reading
let temp_f = vector(5) * 0
let index = 0
while index < slot
  if kind[index] = 1 | index = best_slot
    let which = 0
    while which < 5
      if abs(temps[which] - run_temp[index]) < 0.5
        let temp_f[which] = reading_f[index]
      end
      let which = which + 1
    end
  end
  let index = index + 1
end

* reset code
let f_reset_mhz = 0
let index = 0
while index < slot
  if kind[index] = 3
    let f_reset_mhz = reading_f[index]
  end
  let index = index + 1
end

* supply, the largest change between neighbouring steps over the nominal supply's reading
let nominal_level = floor((corner_vdd - supply_low) / supply_step + 0.5)
let sens_pct_per_100mv = vecmax(abs(stair_f[1,levels - 1] - stair_f[0,levels - 2])) / stair_f[nominal_level] * 100 * 0.1 / supply_step
let drift_pct = vecmax(abs(temp_f / temp_f[2] - 1)) * 100
let idd_max_ua = vecmax(reading_idd)
let vox_max_v = vecmax(reading_vox)
if stair_vox > vox_max_v
  let vox_max_v = stair_vox
end
let clk_edge_ns = vecmax(reading_edge)
let settle_pct = vecmax(reading_drift)
if vecmax(stair_drift) > settle_pct
  let settle_pct = vecmax(stair_drift)
end

let simulated_us = simulated * 1e6
print stair_f stair_drift temp_f simulated_us
if fixed_range >= 0
  let f_fixed_mhz = f_trimmed_mhz
  print f_fixed_mhz code range_code sens_pct_per_100mv drift_pct idd_max_ua vox_max_v settle_pct clk_edge_ns
else
  print f_trimmed_mhz code range_code trim_err_pct sens_pct_per_100mv drift_pct idd_max_ua vox_max_v f_reset_mhz settle_pct clk_edge_ns
end
if dead_runs > 0
  echo "error: $&dead_runs runs did not oscillate"
  quit 1
end
if vecmin(temp_f) <= 0 | vecmin(stair_f) <= 0
  echo "error: a temperature or supply step gave no reading"
  quit 1
end
if f_reset_mhz <= 0 & fixed_range < 0
  echo "error: the reset code gave no reading"
  quit 1
end
.endc
.end
