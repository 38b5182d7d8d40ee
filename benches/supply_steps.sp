supply steps bench: CLK of iguana_tick_split while the supplies of its parts follow a schedule

.include $ROOT/netlist/bench_params.spice

* the schedule sets code_range, code_trim, start_supply and stop_time, and drives the seven supplies
* vinv1, vint, vdac, vchain, vdrive, vrange and vclk as PWL sources; it is written into each run
.include schedule.spice

xdut vinv1 vint vdac vchain vdrive vrange vclk 0 trim0 trim1 trim2 trim3 trim4 trim5 range0 range1 range2 range3 clk
+ iguana_tick_split
cclk clk 0 {clk_load}

* code pins at CMOS levels of the part that reads them
bt0 trim0 0 v = ({floor(code_trim / 1) - 2 * floor(code_trim / 2)}) * v(vdac)
bt1 trim1 0 v = ({floor(code_trim / 2) - 2 * floor(code_trim / 4)}) * v(vdac)
bt2 trim2 0 v = ({floor(code_trim / 4) - 2 * floor(code_trim / 8)}) * v(vdac)
bt3 trim3 0 v = ({floor(code_trim / 8) - 2 * floor(code_trim / 16)}) * v(vdac)
bt4 trim4 0 v = ({floor(code_trim / 16) - 2 * floor(code_trim / 32)}) * v(vdac)
bt5 trim5 0 v = ({floor(code_trim / 32) - 2 * floor(code_trim / 64)}) * v(vdac)
br0 range0 0 v = ({floor(code_range / 1) - 2 * floor(code_range / 2)}) * v(vrange)
br1 range1 0 v = ({floor(code_range / 2) - 2 * floor(code_range / 4)}) * v(vrange)
br2 range2 0 v = ({floor(code_range / 4) - 2 * floor(code_range / 8)}) * v(vrange)
br3 range3 0 v = ({floor(code_range / 8) - 2 * floor(code_range / 16)}) * v(vrange)

* the loop's state starts at tt's ratios to the first supply, as on the osc bench
.param ic_vcont={control_ratio * start_supply} ic_plus={0.647 * start_supply} ic_minus={0.647 * start_supply}
+ ic_first={0.732 * start_supply} ic_mirror={0.708 * start_supply} ic_tail={0.345 * start_supply}
+ ic_bias={0.255 * start_supply} ic_body={0.083 * control_ratio * start_supply}
+ ic_vosc={(ratio_mid + kick) * start_supply}
.ic v(xdut.vosc)={ic_vosc} v(xdut.vcont)={ic_vcont} v(xdut.xint.plus)={ic_plus} v(xdut.xint.minus)={ic_minus}
+ v(xdut.xint.first)={ic_first} v(xdut.xint.mirror)={ic_mirror} v(xdut.xint.tail)={ic_tail}
+ v(xdut.xint.bias)={ic_bias} v(xdut.xinv.body)={ic_body}

.save v(clk) v(vclk)
.option trtol=1
.csparam stop_time={stop_time}
.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop_time 0 0.5n
wrdata clock.data v(clk) v(vclk)
let simulated_us = stop_time * 1e6
print simulated_us
.endc
.end
