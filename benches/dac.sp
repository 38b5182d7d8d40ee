dac bench: VREF of trim_dac at each of the 64 trim codes, loaded by the integrator's input

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 vref trim_dac
vdd vdd 0 {vdd}

.include $ROOT/netlist/bench_params.spice

* the integrator's input as the load: R_REF into the minus input, which holds C_INTG to VCONT and
* the gate of the input device; at DC it draws no current, so R_REF's units are one piece here
xref vref minus 0 rppd w={ref_w * 1e-6} l={ref_l * 1e-6}
xintg minus vcont cap_cmim w={intg_w * 1e-6} l={intg_l * 1e-6}
xpair mirror minus tail 0 sg13_hv_nmos w={pair_w * 1e-6} l={pair_l * 1e-6} ng=1
vcont vcont 0 {control_ratio * vdd}
vmirror mirror 0 {0.708 * vdd}
vtail tail 0 {0.345 * vdd}

* code pins at the rails, so that the bit inverters drive the gates as in the oscillator
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0
.csparam corner_vdd={vdd}

.control
setplot new
set results = $curplot
let levels = vector(64) * 0
let code = 0
while code < 64
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b4 = floor(code / 16) - 2 * floor(code / 32)
  let b5 = floor(code / 32) - 2 * floor(code / 64)
  let p0 = b0 * corner_vdd
  let p1 = b1 * corner_vdd
  let p2 = b2 * corner_vdd
  let p3 = b3 * corner_vdd
  let p4 = b4 * corner_vdd
  let p5 = b5 * corner_vdd
  set p0_v = "$&p0"
  set p1_v = "$&p1"
  set p2_v = "$&p2"
  set p3_v = "$&p3"
  set p4_v = "$&p4"
  set p5_v = "$&p5"
  alter vt0 dc = $p0_v
  alter vt1 dc = $p1_v
  alter vt2 dc = $p2_v
  alter vt3 dc = $p3_v
  alter vt4 dc = $p4_v
  alter vt5 dc = $p5_v
  op
  let {$results}.levels[{$results}.code] = v(vref)
  destroy $curplot
  setplot $results
  let code = code + 1
end

* one line a code, which the post script reads
echo "" > dac_levels.txt
let code = 0
while code < 64
  let level = levels[code]
  set code_v = "$&code"
  set level_v = "$&level"
  echo "$code_v $level_v" >> dac_levels.txt
  let code = code + 1
end
let vref_top = levels[0]
let vref_bottom = levels[63]
print vref_top vref_bottom
.endc
.end
