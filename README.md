# iguana-tick

iguana-tick is a crystal-free 16 MHz clock for a microcontroller, built on IHP SG13G2 with the 3.3 V
devices. It is an inverter-based RC relaxation oscillator whose first inverter (INV1) has a logic
transition voltage (LTV) that an integrating loop moves through VCONT, so that the duty cycle of the
timing node follows a ratiometric reference. A 6-bit resistor-string DAC trims the frequency and a
4-bit range select takes up the spread of the resistors and MIM capacitors. The Python package of the
same name sizes the block, writes its netlists with Hdl21, draws its layouts with klayout.db and the
kit's SG13_dev PCells, and runs the ngspice benches that `signoff` holds to the specification.

The circuit follows "A 1.8 V 18.13 MHz Inverter-Based On-Chip RC Oscillator with Flicker Noise
Suppression Using Logic Transition Voltage Feedback" (Ko and Lee, 2019), sections 3.1 to 3.3.

## Commands

| Command | Result |
|---|---|
| `make` | sets up `.venv`, writes the netlists, draws and extracts the layouts, and prints the ltv bench on the extracted ltv_inverter at tt |
| `make test` | the same build, then pytest and the whole `signoff run signoff/iguana_tick.toml`, and fails when signoff fails |

`.ci/run` checks that the machine's tools are present, calls `make test` and prints the open items of
signoff/pending. Both need `PDK_ROOT` to point at the folder that holds ihp-sg13g2.

## Sign-off

The project needs the machine's `signoff` command, which is its sign-off tool. A run is signed off
only when its last line is SIGNOFF PASS. SIGNOFF OPEN means that every item that failed stands in
signoff/pending with its reason. The specification is the locked file signoff/iguana_tick.limits.toml,
which signoff/iguana_tick.toml includes. The project writes no check that signoff makes. The kit's LU.b
rule and its wide-line spacing rules (M1.e, M1.f, Mn.e and the TopMetal2 rule) are judged by the kit's
DRC deck, which signoff runs.

## Stack

| Part | Version | Source |
|---|---|---|
| Python | 3.11 | machine |
| hdl21, ihp-hdl21 | 7.0.0 | PyPI, in `.venv` |
| numpy, scipy, optuna, klayout, matplotlib, psutil, pytest | latest | PyPI, in `.venv` |
| ngspice | 45 | machine |
| KLayout, Magic, netgen | as installed | machine |
| IHP SG13G2 PDK | 0.3.0 | machine, `$PDK_ROOT/ihp-sg13g2` |
| signoff | as installed | machine |

Every Python package that the specification names installs from PyPI into `.venv`. The Hdl21 netlists
use ihp-hdl21's device modules, and the isolbox, which ihp-hdl21 lacks, is declared in
src/iguana_tick/circuits/devices.py as the kit's subcircuit.

## Cells

| Cell | Ports | State |
|---|---|---|
| ltv_inverter | VDD VSS IN OUT VCONT | schematic, layout and ltv bench |
| integrator_ota | VDD VSS INP INN OUT | not built |
| rc_osc | VDD VSS VREF RANGE0 RANGE1 RANGE2 RANGE3 CLK | not built |
| trim_dac | VDD VSS TRIM0 to TRIM5 VREF | not built |
| iguana_tick | VDD VSS TRIM0 to TRIM5 RANGE0 to RANGE3 CLK | not built |

No rhigh section is used in R_OSC so far. The only device kinds are sg13_hv_nmos, sg13_hv_pmos, rppd
and the kit's isolbox and ptap1. The n-well ties are drawn (Activ, contacts and Metal1).

## Period model

src/iguana_tick/model.py holds the model that the sizing and the reports use. R_OSC is driven by an
odd stage of the chain (V_A) and C_OSC by the following even stage, so each toggle kicks VOSC by k VDD,
where k is C_OSC over the total capacitance on VOSC. With x = LTV/VDD and tau = R_OSC times that total,
the two halves and the period are

    t_discharge = tau ln((x + k) / x)
    t_charge    = tau ln((1 - x + k) / (1 - x))
    T           = t_discharge + t_charge + t_chain

and V_A is high for the charge half, so the duty cycle is D = (t_charge + t_chain/2) / T, with the
chain delay split equally between the edges. The mean of VOSC is D VDD, which is what the loop holds.
At k = 1 the period is equation 5 of the reference paper. Its equations 3 and 4 print the exponent of
the discharge without t, and it is read as exp(-t / (R_OSC C_OSC)). The module also gives the inverse
x(D, k), FOM1 and FOM2 (equations 10 and 11, f in Hz and P in W), the zero and pole of equations 8 and
9, the noise transfer of equation 7, and the duty-cycle loop gain d(mean VOSC)/dVCONT = dD/dx K_A with
its pole at that gain over 2 pi R_INTG C_INTG. Equation 9 is kept only as the paper's formula. With the
paper's values it gives 426 kHz (the paper reports a simulated 652.864 kHz), while the duty-cycle
relation gives 16.5 kHz.

| Command | Prints |
|---|---|
| `iguana-tick model --vdd 1.8 -r 17k -c 1.4p --ltv 0.9 --k 1 [--delay 0]` | f_mhz, period_ns, duty_cycle, vosc_low_v, vosc_high_v |
| `iguana-tick fom --phase-noise=-60.09 --offset 1k --frequency 18.13meg --power 245.7u` | fom1, fom2 |

Values take SI suffixes (f, p, n, u, m, k, meg, g). A value out of range ends the command with a
message and exit status 2. tests/cases/period_ideal.sp simulates R_OSC and C_OSC with an ideal
comparator and ideal switches at x = 0.65 and k = 0.3 (tau = 100 ns). ngspice gives a period of
99.846 ns and a duty cycle of 0.61996, against 99.853 ns and 0.61995 from the model, and
tests/test_model.py holds both to 0.1 %.

## ltv_inverter

INV1 stacks PM1 and PM2 above OUT and NM2 and NM1 below it, all gated by IN. NM2 sits in the kit's
isolbox, whose n-ring is tied to VDD. Section 3.3 of the reference paper describes the auxiliary path in
words only. It is read here as a second inverter of VCONT (PM3 and NM3) with an rppd source resistor
on each device and its drains on OUT, so that a rising VCONT removes pull-up current, adds pull-down
current and lowers the LTV, as in the paper's Figure 7b. NM2's p-well is fed from VCONT through a
divider of rppd units (33 in series, 3 to VSS), which keeps its forward bias at 0.083 of VCONT. The
body adds about 0.004 of VDD to the span and the auxiliary inverter the rest. The sizes and the
search that chose them are in reports/ltv_first_cut.md.

| Device | W (um) | L (um) | Nets (d g s b) |
|---|---|---|---|
| PM1 | 3.0 | 1.5 | p IN VDD VDD |
| PM2 | 3.0 | 1.5 | OUT IN p VDD |
| NM2 | 0.3 | 5.5 | OUT IN n body |
| NM1 | 0.3 | 5.5 | n IN VSS VSS |
| PM3 | 2.2 | 1.5 | OUT VCONT sp VDD |
| NM3 | 0.4 | 0.7 | OUT VCONT sn VSS |
| RP, RN | rppd units of 0.5 by 30 | | 6 from VDD to sp, 13 from sn to VSS |
| divider | rppd units of 0.5 by 30 | | 33 from VCONT to body, 3 from body to VSS |
| isolbox | 5.5 (w) | 10.3 (l) | body VDD VSS |

The layout (37.6 um by 41.4 um, 1559 um2) places the 55 resistor units side by side at a 0.68 um
pitch above a channel of Metal1 tracks, and the devices in one row below it. NM1 and NM3 sit in a ring
of ptap1 bars on VSS, PM1 to PM3 in one n-well with a drawn n+ ring on VDD, and NM2 with a ptap1 body
tap inside the isolbox. Every port is labelled on Metal1 in the top cell.

### Extraction and LVS

Magic does not extract the kit's isolbox, and signoff's LVS stops at the isolbox of the schematic
(see the 'tool:' row of signoff/pending). `iguana-tick extract` therefore runs Magic's flat extraction
itself and adds the isolbox, sized from the drawn n-well ring and connected to the nets that Magic
finds at a contact of the ring, of the p-well tap and of the substrate tap. The capacitance that Magic
leaves on each resistor body is moved half to each end of the resistor. signoff simulates this netlist
(`extracted` in signoff/iguana_tick.toml). `iguana-tick lvs` matches its capacitance-free twin against
netlist/ltv_inverter.spice with netgen and the kit's setup, and stands in for signoff's LVS of this cell.

### ltv bench

benches/ltv.sp ties OUT to IN in one copy, so that the inverter settles at its LTV, and holds IN at VDD
in a second copy, where NM2's junctions see the most forward bias. It sweeps VCONT from 0 to VDD and
prints ltv_span_v (the LTV at VCONT = 0.3 V less the LTV at VCONT = VDD - 0.3 V), ltv_mid_v (the LTV
at VDD/2), k_a (the magnitude of dLTV/dVCONT at VDD/2) and body_current_ua (the largest current into
the p-well other than through its divider). The body current includes the isolbox's own leakage and has
a floor of about 0.3 nA from the divider's nonlinearity.

| Corner | ltv_span_v (L1) | body_current_ua (C3, at most 0.01) |
|---|---|---|
| tt | 0.841 | 0.00020 |
| ss_cold | 0.878 | 0.00013 |
| ff_hot | 0.885 | 0.00032 |
| sf | 0.828 | 0.00020 |
| fs | 0.852 | 0.00020 |
| slow_rc | 0.864 | 0.00020 |
| fast_rc | 0.824 | 0.00020 |

The figures come from `signoff run signoff/iguana_tick.toml` on the extracted layout
(build/signoff/iguana_tick/spec/values.csv), at the commit that added the cell. C3 is a row of the
project's own configuration. It bounds the current into NM2's p-well, because the kit models its
junctions as diodes only and leaves out the parasitic npn to the n-ring.

The kit's isolbox model has a second DC solution with the p-well several volts below VSS, which ngspice finds from
a resistive drive. A bench that holds this cell must set the p-well's node (`.nodeset`) near 0 V or
start from a transient.
