* stand-ins for the integrator bench: an amplifier of known gain and offset, and a resistive VCONT load
.subckt ltv_integrator VDD VSS VREF VOSC VCONT
vshift shifted VREF {standin_offset}
eamp VCONT VSS VOSC shifted {standin_gain}
rsupply VDD VSS {standin_supply_r}
.ends

.subckt ltv_inverter VDD VSS IN OUT VCONT
rload VCONT body 1meg
rbody body VSS 100k
rout IN OUT 1meg
.ends
