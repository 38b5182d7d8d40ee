startup bench: power-up at the reset code, a code load while CLK runs, and the settled clock at the loaded code

.include $ROOT/netlist/bench_params.spice

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 range0 range1 range2 range3 clk iguana_tick
cclk clk 0 {clk_load}

* supply: a ramp from 0 in the start-up run, flat from the start in the checking runs
.param supply_start=0 ramp=0.5u load_after=2u run_end=8u
vdd vdd 0 pwl(0 {supply_start} {ramp} {vdd})

* code pins at CMOS levels of VDD. Each pin moves from its bit of the reset code to its bit of the
* loaded code in 1 ns from load_at, which the control script sets while the start-up run is paused.
.param load_time=1 load_edge=1n
.func bit(code, weight) {floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))}
vload_at load_at 0 {load_time}
bload load 0 v = min(1, max(0, (time - v(load_at)) / {load_edge}))
vfrom_trim from_trim 0 {reset_trim}
vfrom_range from_range 0 {reset_range}
vto_trim to_trim 0 {load_trim}
vto_range to_range 0 {load_range}
btrim0 trim0 0 v = v(vdd) * (bit(v(from_trim), 1) + (bit(v(to_trim), 1) - bit(v(from_trim), 1)) * v(load))
btrim1 trim1 0 v = v(vdd) * (bit(v(from_trim), 2) + (bit(v(to_trim), 2) - bit(v(from_trim), 2)) * v(load))
btrim2 trim2 0 v = v(vdd) * (bit(v(from_trim), 4) + (bit(v(to_trim), 4) - bit(v(from_trim), 4)) * v(load))
btrim3 trim3 0 v = v(vdd) * (bit(v(from_trim), 8) + (bit(v(to_trim), 8) - bit(v(from_trim), 8)) * v(load))
btrim4 trim4 0 v = v(vdd) * (bit(v(from_trim), 16) + (bit(v(to_trim), 16) - bit(v(from_trim), 16)) * v(load))
btrim5 trim5 0 v = v(vdd) * (bit(v(from_trim), 32) + (bit(v(to_trim), 32) - bit(v(from_trim), 32)) * v(load))
brange0 range0 0 v = v(vdd) * (bit(v(from_range), 1) + (bit(v(to_range), 1) - bit(v(from_range), 1)) * v(load))
brange1 range1 0 v = v(vdd) * (bit(v(from_range), 2) + (bit(v(to_range), 2) - bit(v(from_range), 2)) * v(load))
brange2 range2 0 v = v(vdd) * (bit(v(from_range), 4) + (bit(v(to_range), 4) - bit(v(from_range), 4)) * v(load))
brange3 range3 0 v = v(vdd) * (bit(v(from_range), 8) + (bit(v(to_range), 8) - bit(v(from_range), 8)) * v(load))

* The start-up run begins with every node at 0 V (uic), as at power-up, which also keeps the isolbox
* out of its second DC solution with the p-well near -5 V. The checking runs begin from an operating
* point with the end state of the run before them held. They take no uic, because the kit's MIM cell
* puts its capacitor behind a 55 mOhm resistor on an inner node that .ic cannot name, and with uic
* that capacitor would start empty and lose the integrator's state.
.param ic_vcont=0 ic_plus=0 ic_minus=0 ic_first=0 ic_mirror=0 ic_tail=0 ic_bias=0 ic_body=0 ic_vosc=0
.ic v(xdut.vcont)={ic_vcont} v(xdut.xint.plus)={ic_plus} v(xdut.xint.minus)={ic_minus}
+ v(xdut.xint.first)={ic_first} v(xdut.xint.mirror)={ic_mirror} v(xdut.xint.tail)={ic_tail}
+ v(xdut.xint.bias)={ic_bias} v(xdut.xinv.body)={ic_body} v(xdut.vosc)={ic_vosc}

.save v(clk) v(load) v(xdut.vosc) v(xdut.vcont) v(xdut.xint.plus) v(xdut.xint.minus) v(xdut.xint.first)
+ v(xdut.xint.mirror) v(xdut.xint.tail) v(xdut.xint.bias) v(xdut.xinv.body)

* a 0.5 ns step with trtol=1 reads within 0.03 % of a four times finer step (README)
.option trtol=1
* The checking run's operating point found a singular matrix inside a bypassed R_OSC segment and
* failed in 2 of 40 samples at ss_cold. 1 TOhm from every node to ground lets it converge, and moved
* the start-up run's figures of a sample by about 1e-5 of their values. With it, sample 4 at ss_cold
* shows a solver jump of NM2's p-well at 4.68 us that the run without it does not (README).
.option rshunt=1e12
.csparam supply={vdd}
.csparam frequency={frequency}
.csparam load_after={load_after}
.csparam run_end={run_end}
.csparam load_range={load_range}
.csparam load_trim={load_trim}
.csparam fine_steps={fine_steps}
.csparam range_steps={range_steps}
.csparam fine_span={fine_span}
.csparam range_share={range_share}
.csparam duty_slow={duty_slow}
.csparam duty_fast={duty_fast}
.csparam ltv_slope={ltv_slope}

.control
setplot new
set results = $curplot
set numdgt = 10
set wr_singlescale
set wr_vecnames
let limit = 0.03
let trim_limit = 0.5
let half = supply / 2
let sample = $seed - 40 * floor($seed / 40)
let pre_from = load_after - 0.5e-6
let tail_from = run_end - 1e-6
set half_v = "$&half"
set supply_v = "$&supply"
set sample_v = "$&sample"
set after_v = "$&load_after"
set end_v = "$&run_end"
set pre_v = "$&pre_from"
set tail_v = "$&tail_from"

* start-up run, paused at 2 us to place the load. Sample n loads n/40 of a period after the first
* CLK rise past 2 us, with the period of the four rises before; a clock that is not running by then
* takes the nominal period from 2 us.
stop when time > $after_v
tran 0.5n $end_v 0 0.5n uic
set startplot = "$curplot"
let pre_a = -1
let pre_b = -1
meas tran pre_a when v(clk)=$half_v rise=1 td=$pre_v
meas tran pre_b when v(clk)=$half_v rise=5 td=$pre_v
let period = 1 / frequency
let first_rise = load_after
if pre_a > 0 & pre_b > pre_a
  let period = (pre_b - pre_a) / 4
  let first_rise = pre_b + period * ceil((load_after - pre_b) / period)
  let f_reset_mhz = 1e-6 / period
  print f_reset_mhz
end
let load_at = first_rise + $sample_v / 40 * period
let load_us = load_at * 1e6
print load_us
set load_v = "$&load_at"
delete all
alter vload_at dc = $load_v
resume

* the end's period sets the length of the checking reading
let tail_a = -1
let tail_b = -1
meas tran tail_a when v(clk)=$half_v rise=1 td=$tail_v
meas tran tail_b when v(clk)=$half_v rise=5 td=$tail_v
let tail_period = 1 / frequency
if tail_a > 0 & tail_b > tail_a
  let tail_period = (tail_b - tail_a) / 4
end
set tail_period_v = "$&tail_period"

* NM2's p-well through the ramp and the load, the forward bias of its junction to NM2's source
meas tran body_top max v(xdut.xinv.body)
let body_forward_mv = body_top * 1000
print body_forward_mv

wrdata startup_clk.data v(clk)
let last = length(time) - 1
let end0 = v(xdut.vcont)[last]
let end1 = v(xdut.xint.plus)[last]
let end2 = v(xdut.xint.minus)[last]
let end3 = v(xdut.xint.first)[last]
let end4 = v(xdut.xint.mirror)[last]
let end5 = v(xdut.xint.tail)[last]
let end6 = v(xdut.xint.bias)[last]
let end7 = v(xdut.xinv.body)[last]
let end8 = v(xdut.vosc)[last]
set ic0 = "$&end0"
set ic1 = "$&end1"
set ic2 = "$&end2"
set ic3 = "$&end3"
set ic4 = "$&end4"
set ic5 = "$&end5"
set ic6 = "$&end6"
set ic7 = "$&end7"
set ic8 = "$&end8"
setplot $results
destroy $startplot

* checking runs: the loaded code, then, where it misses 16 MHz by more than trim_limit, the code that
* the model's fine step gives for the measured error
let trim_step = ln(1 + fine_span) / fine_steps
let runs = 1
let run = 0
let settled = 0
let trim_err = 0
let fixed = 0
let fixed_err = 0
let m_a = -1
let m_b = -1
let m_c = -1
set code_range_v = "$&load_range"
set code_trim_v = "$&load_trim"
while run < runs
  * settle, read 24 periods, and settle longer from the end state while the two halves differ by
  * more than C2 allows. A reset takes the new initial values and undoes every alter.
  set run_v = "$&run"
  let settle = 1e-6
  let tries = 0
  let drift = 100
  let dead = 0
  while drift > limit & tries < 3
    let stop = settle + 26 * 1.1 * $tail_period_v
    set stop_v = "$&stop"
    set settle_v = "$&settle"
    alterparam ic_vcont = $ic0
    alterparam ic_plus = $ic1
    alterparam ic_minus = $ic2
    alterparam ic_first = $ic3
    alterparam ic_mirror = $ic4
    alterparam ic_tail = $ic5
    alterparam ic_bias = $ic6
    alterparam ic_body = $ic7
    alterparam ic_vosc = $ic8
    alterparam supply_start = $supply_v
    alterparam load_time = -1
    reset
    alter vto_range dc = $code_range_v
    alter vto_trim dc = $code_trim_v
    tran 0.5n $stop_v 0 0.5n
    set tranplot = "$curplot"
    * a failed measure keeps the value it had, so a missing edge is caught by the -1 left here
    let e_a = -1
    let e_b = -1
    let e_c = -1
    meas tran e_a when v(clk)=$half_v rise=1 td=$settle_v
    meas tran e_b when v(clk)=$half_v rise=13 td=$settle_v
    meas tran e_c when v(clk)=$half_v rise=25 td=$settle_v
    if $run_v = 0
      wrdata settled_clk.data v(clk)
    end
    let last = length(time) - 1
    let end0 = v(xdut.vcont)[last]
    let end1 = v(xdut.xint.plus)[last]
    let end2 = v(xdut.xint.minus)[last]
    let end3 = v(xdut.xint.first)[last]
    let end4 = v(xdut.xint.mirror)[last]
    let end5 = v(xdut.xint.tail)[last]
    let end6 = v(xdut.xint.bias)[last]
    let end7 = v(xdut.xinv.body)[last]
    let end8 = v(xdut.vosc)[last]
    set ic0 = "$&end0"
    set ic1 = "$&end1"
    set ic2 = "$&end2"
    set ic3 = "$&end3"
    set ic4 = "$&end4"
    set ic5 = "$&end5"
    set ic6 = "$&end6"
    set ic7 = "$&end7"
    set ic8 = "$&end8"
    let {$results}.m_a = e_a
    let {$results}.m_b = e_b
    let {$results}.m_c = e_c
    setplot $results
    destroy $tranplot
    if m_a < 0 | m_b < 0 | m_c < 0
      let drift = 100
      if tries >= 2
        echo "CLK gave fewer than 25 rising edges after the settling time in checking run $run_v"
        let dead = 1
        let drift = 0
      end
    else
      let drift = abs(12 / (m_c - m_b) - 12 / (m_b - m_a)) / (24 / (m_c - m_a)) * 100
    end
    let tries = tries + 1
    let settle = settle * 2
  end

  if dead = 0 & run = 0
    let f_trimmed_mhz = 24e-6 / (m_c - m_a)
    let trim_err_pct = (f_trimmed_mhz * 1e6 - frequency) / frequency * 100
    let settle_pct = drift
    print f_trimmed_mhz trim_err_pct settle_pct
    set from_v = "$&m_a"
    set to_v = "$&m_c"
    let trim_err = trim_err_pct
    let settled = drift le limit
    if settled = 1 & abs(trim_err) > trim_limit
      * trim steps to the target, and whole range steps for what the fine range cannot reach
      let fix_trim = load_trim + floor(ln(frequency / (f_trimmed_mhz * 1e6)) / trim_step + 0.5)
      let shift = 0
      if fix_trim > fine_steps
        let shift = ceil((fix_trim - fine_steps) * trim_step / range_share)
      end
      if fix_trim < 0
        let shift = -ceil(-fix_trim * trim_step / range_share)
      end
      let fix_range = load_range + shift
      let fix_trim = fix_trim - floor(shift * range_share / trim_step + 0.5)
      let fix_range = fix_range * (fix_range gt 0)
      let fix_range = fix_range - (fix_range - range_steps) * (fix_range gt range_steps)
      let fix_trim = fix_trim * (fix_trim gt 0)
      let fix_trim = fix_trim - (fix_trim - fine_steps) * (fix_trim gt fine_steps)
      let range_fixed = fix_range
      let trim_fixed = fix_trim
      print range_fixed trim_fixed
      set code_range_v = "$&fix_range"
      set code_trim_v = "$&fix_trim"

      * the loop's state moved by the change of duty cycle that the new code asks for
      let duty_change = (load_trim - fix_trim) / fine_steps * (duty_slow - duty_fast)
      let start0 = $ic0 - duty_change * supply / ltv_slope
      let start1 = $ic1 + duty_change * supply
      let start2 = $ic2 + duty_change * supply
      set ic0 = "$&start0"
      set ic1 = "$&start1"
      set ic2 = "$&start2"
      let runs = 2
    end
  end
  if dead = 0 & run = 1
    let f_fixed_mhz = 24e-6 / (m_c - m_a)
    let fixed_err_pct = (f_fixed_mhz * 1e6 - frequency) / frequency * 100
    let fixed_settle_pct = drift
    print f_fixed_mhz fixed_err_pct fixed_settle_pct
    let fixed = drift le limit
    let fixed_err = fixed_err_pct
  end
  let run = run + 1
end

* what the post script reads besides the two clocks
if settled = 0
  set from_v = "-1"
  set to_v = "-1"
end
echo "supply = $supply_v" > startup_reading.txt
echo "run_end = $end_v" >> startup_reading.txt
echo "load_at = $load_v" >> startup_reading.txt
echo "settled = $&settled" >> startup_reading.txt
echo "settled_from = $from_v" >> startup_reading.txt
echo "settled_to = $to_v" >> startup_reading.txt
echo "trim_err_pct = $&trim_err" >> startup_reading.txt
echo "fixed = $&fixed" >> startup_reading.txt
echo "fixed_err_pct = $&fixed_err" >> startup_reading.txt
.endc
.end
