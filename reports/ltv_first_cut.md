# First-cut sizes of ltv_inverter

These were the sizes of the first cut, chosen for span alone. Step 5 of `iguana-tick size` replaced
them with sizes chosen for the decision delay as well (reports/sizing.md). The first cut's delays on
the decision bench are in the README (section ltv_inverter).

## Circuit

INV1 is a stacked inverter (PM1 and PM2 above OUT, NM2 and NM1 below it) with NM2 in the kit's
isolbox. Section 3.3 of the reference paper describes the auxiliary path only in words: PM3 and NM3
take VCONT at their gates and reach the main inverter through a resistor at each source. It is read
here as a second inverter of VCONT, with an rppd source resistor on each device (RP of 6 units, RN of
13 units), whose drains join OUT. Each device then acts as a degenerated current source, so the net
current that the path adds to OUT falls almost linearly as VCONT rises, and the LTV falls with it.
This is the sense of the paper's Figure 7b, where the LTV falls from 1.183 V to 1.02 V as VCONT rises
from 1 V to 1.4 V. A first reading with the drains on the middle nodes of the stacks was simulated and
reached only 0.07 of VDD of span, because a device in parallel with PM1 or NM1 can at most bypass it.

NM2's p-well is fed from VCONT through a divider of 33 rppd units with a 3-unit shunt to VSS, so it
stays at 0.083 of VCONT, which is 0.30 V at a VCONT of 3.6 V. The body then adds about 0.004 of VDD to the span,
and PM3 and NM3 carry the rest.

## Method

The sizes were chosen from DC sweeps of the self-biased inverter (OUT tied to IN, as in the ltv bench)
over VCONT, at the seven corners of the specification and at ss, 2.7 V, 125 C and ff, 3.6 V, -40 C,
which the supply and temperature steps of B2 and B3 reach. The targets were an LTV above 0.74 of VDD
at VCONT = 0.3 V and below 0.60 of VDD at VCONT = VDD - 0.3 V under every condition, which covers the
fine range of x (0.62 to 0.72) with 0.02 to spare on each side. The slope of LTV/VDD was kept below
0.5 per volt, and the largest self-biased supply current at the ff conditions was minimised. An
Optuna TPE search (seed 2, 600 trials) over the eight device sizes and the two source resistors gave
the starting point, which was rounded to the values in design/iguana_tick.toml. The search script
was an exploration outside the repository. The sizing step of `iguana-tick size` will replace it.

The open-loop gain of INV1 at its LTV with VCONT = VDD/2 is about 117 at tt, 124 at ss_cold and 93 at
ff_hot, so the inverter still acts as a comparator with the auxiliary path attached.

## Results on the schematic

`signoff sim signoff/iguana_tick.toml ltv --schematic --corner C` for each corner gave:

| Corner | LTV at VCONT = 0.3 V | LTV at VCONT = VDD - 0.3 V | ltv_span_v | ltv_mid_v | k_a | body_current_ua |
|---|---|---|---|---|---|---|
| tt | 2.660 V (0.806 VDD) | 1.818 V (0.551 VDD) | 0.841 | 2.213 | 0.510 | 0.00020 |
| ss_cold | 2.218 V (0.821 VDD) | 1.340 V (0.496 VDD) | 0.878 | 1.651 | 0.605 | 0.00013 |
| ff_hot | 2.967 V (0.824 VDD) | 2.082 V (0.578 VDD) | 0.885 | 2.589 | 0.537 | 0.00032 |
| sf | 2.684 V (0.813 VDD) | 1.856 V (0.563 VDD) | 0.828 | 2.265 | 0.530 | 0.00020 |
| fs | 2.632 V (0.798 VDD) | 1.780 V (0.539 VDD) | 0.852 | 2.161 | 0.491 | 0.00020 |
| slow_rc | 2.663 V (0.807 VDD) | 1.798 V (0.545 VDD) | 0.864 | 2.184 | 0.510 | 0.00020 |
| fast_rc | 2.658 V (0.805 VDD) | 1.833 V (0.556 VDD) | 0.824 | 2.240 | 0.512 | 0.00020 |

The body current is read as the VCONT current of the copy with OUT low, less the current of the
divider shunt, whose resistance is taken at VCONT = 0.3 V. The reading therefore includes the
isolbox's own leakage and the divider's small nonlinearity. At ff_hot it gave 0.32 nA where direct
probes in series with NM2's body pin gave 0.07 nA, so the reading has a floor of about 0.3 nA. With
a 3-unit series leg, which forward-biases the p-well, the reading and the direct probes agree to
0.002 % at 8.1 uA (tests/test_ltv_bench.py).
