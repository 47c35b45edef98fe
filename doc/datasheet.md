# TERDA datasheet

TERDA is a two-path transmit drive amplifier for the 500 to 900 MHz band on IHP SG13G2. Each
path is a pseudo-differential cascode transconductor of 16 identical unit cells. The gain is
set in four 6 dB steps by switching the cascode gates of cell groups of 1, 2, 4 and 8 between
ground and a bias vc, the switched-cascode technique of Kang and Choi, "A dual-path high linear
amplifier for carrier aggregation", ETRI Journal, 2020 (Section 2). Both paths drive one
off-chip 4:1 transformer, so two carriers add as currents in its 200 Ohm differential load. A
small SystemVerilog sequencer wakes each path, waits for its bias to settle, and walks its gain
code one step per clock to the target.

```
 vdd ──────────────────────────── transformer centre tap (off chip) ─────────┐
                                                                             │
 in1p/n ─► terda_input ─► gp/gn ─► terda_gm (16 cells: 1,1,2,4,8) ─► outp/outn ─► 4:1 ─► 50 Ohm
 iref1 ──► terda_bias ──┘             ▲ cg0 = vc   ▲ cg1..cg4                ▲
 vdd ────► terda_vc (divider 0.66, 40 pF, fail-safe pd) ─► vc ─► 4 x terda_ls  │
 sequencer ─► pd1, g1_1..g1_4 (1.2 V) ───────────────────────────┘            │
         └─► pd2, g2_1..g2_4 ─► path 2, a replica ─────────────────────────────┘
```

## Operation

While en is low the path is powered down. Its vc divider and header are off, iref is steered to
vss and the cascode gate lines are held at ground, so only leakage flows. When en rises the
sequencer releases pd three clocks later, behind its enable synchronizer, waits WAKE_CYCLES = 12 clocks (0.6 us at 20 MHz) for vc and the bias to
settle, and then moves the thermometer code one step per clock toward the target. A later
change of target is followed the same way, once two successive samples of the target pins
agree. ready is high when every enabled path is at its target. en falling raises pd at once and
clears the code, and a path then stays down for at least REST_CYCLES = 8 clocks. While both
paths are disabled and idle the sequencer's own clock is stopped by a kit clock-gate cell, so
clk may keep running in power-down.

| Code | g4..g1 | Conducting cells | Voltage gain at 900 MHz, tt |
|---|---|---|---|
| 0 | 0000 | 1 | -9.1 dB |
| 1 | 0001 | 2 | -3.1 dB |
| 2 | 0011 | 4 | 3.0 dB |
| 3 | 0111 | 8 | 9.0 dB |
| 4 | 1111 | 16 | 15.1 dB |

Targets 5 to 7 are taken as 4.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 2.25 to 2.75 V | RF supply of the vc generators and the pd translators. The drains are fed through the transformer's centre tap from the same supply |
| vdd_logic | supply | 1.08 to 1.32 V | Sequencer, level-shifter inputs, pd inverters |
| vss | ground | | |
| in1p, in1n, in2p, in2n | input | RF | Differential inputs, AC coupled, 100 Ohm on chip |
| outp, outn | output | RF | Open drains of both paths to the transformer primary |
| iref1, iref2 | input | | 100 uA reference current per path, steered to vss in power-down |
| clk | input | vdd_logic | Sequencer clock, 20 MHz nominal |
| rst_n | input | vdd_logic | Asynchronous reset, active low |
| en1, en2 | input | vdd_logic | Path enable. Low, or a missing logic supply, powers the path down |
| target1[2:0], target2[2:0] | input | vdd_logic | Target gain code 0 to 4 |
| ready | output | vdd_logic | Every enabled path is at its target |

The analog macro terda_analog (spice/terda_analog.spice) has pd1, g1_1 to g1_4, pd2 and g2_1 to
g2_4 as ports in place of the sequencer's pins. The sequencer is rtl/terda_sequencer.sv.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| RF supply vdd | 2.25 | 2.5 | 2.75 | V |
| Logic supply vdd_logic | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Carrier frequency | 500 | | 900 | MHz |
| iref | | 100 | | uA |
| clk | | 20 | 50 | MHz |
| Load | 4:1 transformer into 50 Ohm, 200 Ohm differential at the drains | | | |

The sequencer's waits are counted in clocks. At another clock rate, scale WAKE_CYCLES and
REST_CYCLES by its frequency over 20 MHz and round up (30 and 20 at 50 MHz).

## Absolute maximum ratings

| Parameter | Limit | Basis |
|---|---|---|
| vdd | 2.75 V | Highest simulated supply. Without signal the powered-down cascodes see vdd itself from drain to gate, so the sg13_hv rating of 3.3 V is a hard upper bound, but nothing between 2.75 and 3.3 V is simulated |
| vdd_logic | 1.32 V | The sg13_lv devices' 1.2 V plus 10 percent, and the highest simulated logic supply |
| Peak envelope power at the load | 8.0 dBm | Rated with both paths driven and the other path at code 3, so that its cg4 cascodes keep their gates grounded while the drains swing. At 8.0 dBm the largest drain-gate voltage over all 128 cascodes is 3.55 V at ff_hot, under 3.6 V (the sg13_hv rating plus 10 percent); the peak reaches 3.6 V at 8.48 dBm (stress bench, row stress_rated, CI run of 6dfd5d4) |
| Temperature | -40 to 85 C | Simulated range |

The rating is a peak envelope power because the cascode stress follows the peak drain swing,
whatever the number of carriers. Two aggregated carriers of equal power therefore may carry
at most 2 dBm each, and an OFDM signal with 9 dB of peak-to-average ratio may average at most
-1 dBm. Up to P1dB the rms drain-gate voltage of a single carrier stays under 3.3 V at every
corner, which is the criterion of the reference article (Section 2), but above the rated power
the peak goes more than 10 percent over the device rating. We take the lower, peak-based figure
as the rating.

## Package

The figures of this datasheet are taken behind the package that the bench fixture states
(`terda_package` in benches/bench.inc). Every pin of the chip has a bond wire of 1 nH and
0.1 Ohm, and each RF pad has 100 fF to the die's vss. The die sits on the package's exposed
pad, and its vss pads are down-bonded to it with six 0.45 nH wires. We count them with a
coupling of 0.3 between every pair, which adjacent wires reach and distant ones do not, so six
wires act as 0.19 nH, and the pad's vias to the board add 0.05 nH. The sequencer's outputs stay
on the die. Both paths return their current through the same down bonds.

| Connection | Package | Inductance | Resistance |
|---|---|---|---|
| vdd, vdd_logic, iref1, iref2 | one bond wire each | 1 nH | 0.1 Ohm |
| in1p, in1n, in2p, in2n, outp, outn | one bond wire each, 100 fF pad | 1 nH | 0.1 Ohm |
| vss | six down bonds to the exposed pad (k = 0.3), pad vias | 0.24 nH | 0.008 Ohm |
| vss, margin case of the stability bench | one bond wire | 1 nH | 0.1 Ohm |

A board must give the exposed pad a ground at least this good. The cells are
pseudo-differential without a tail, so their even-order current returns through vss, and the
ground's inductance costs linearity: OIP3 read 27.0 dBm at tt with an ideal ground against
26.3 dBm behind this package (a hand run of the oip3 deck with the supply decap still on 10 Ohm,
and signoff sim of the oip3 bench). The macro is shown stable behind this package at every corner, in the differential and the common mode, with one path and with
both running, and with vss on a single 1 nH wire as a margin case. The common-mode damping (the
centre-tapped input termination and the drain snubber of terda_damp) is sized for that margin
case.

## Electrical characteristics

Every figure below comes from the CI run of .ci/run on a clean clone of commit 6dfd5d4
(`signoff run signoff/terda.toml`), unless the Run column names another. Min and max are taken
over the corners tt (2.5 V, 1.2 V, 27 C), ss_cold (2.25 V, 1.08 V, -40 C, slow passives) and
ff_hot (2.75 V, 1.32 V, 85 C, fast passives), and Typ is tt. Source names the netlist. In
"extracted" rows the drawn core terda_core is simulated as extracted (capacitance only) and the
blocks around it (terda_bias, terda_input, terda_vc, terda_damp) as schematics with estimated
junction areas and wire loads. "model" rows come from the Verilog-A path model fitted at the
same corner. One path runs into the 4:1 transformer model with the other path powered down, at
900 MHz and code 4, behind the package above, unless a condition says otherwise.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Voltage gain | code 4, 900 MHz | 14.65 (ff_hot) | 15.00 | 15.16 (ss_cold) | dB | | extracted | gain |
| Voltage gain | code 4, 500 MHz | 16.50 (ff_hot) | 16.91 | 17.14 (ss_cold) | dB | | extracted | gain |
| Gain step | each of four, 500 and 900 MHz | 6.02 | 6.02 to 6.11 | 6.12 | dB | 5.4 to 6.6 | extracted | gain |
| Gain step, mismatch | 30 samples at tt | 5.94 | | 6.13 | dB | 5.4 to 6.6 | extracted | gain |
| Gain step, wire resistance | each of four, 500 and 900 MHz, core extracted with resistance | 5.92 | 5.92 to 6.02 | 6.02 | dB | 5.4 to 6.6 | extracted with R | gain (terda_core_rc) |
| Whole-macro gain | both paths, after the sequencer's walk to code 4, smaller carrier | 14.74 (ff_hot) | 15.08 | 15.18 (ss_cold) | dB | at least 12 | extracted | whole |
| Gain range | code 0 to code 4, 500 and 900 MHz carriers | 24.04 | 24.11 to 24.40 | 24.41 | dB | 21.6 to 26.4 | extracted | whole |
| Gain shift from the other path | other path off and on, AC | 0.006 | 0.007 to 0.115 | 0.118 | dB | at most 0.3 (stretch) | extracted | aggregation |
| Output P1dB | 50 Ohm load | 12.17 (ss_cold) | 14.65 | 16.00 (ff_hot) | dBm | at least 7 | extracted | p1db |
| Transducer gain at P1dB | | 10.79 (ff_hot) | 11.53 | 12.04 (ss_cold) | dB | | extracted | p1db |
| OIP3 | 696 and 702 MHz, about -6 dBm a tone | 23.96 (ss_cold) | 26.30 | 27.74 (ff_hot) | dBm | at least 16 | extracted | oip3 |
| RF supply ripple sideband | 20 mV at 10 MHz on vdd, 0 dBm out | -66.1 (tt) | -66.1 | -64.2 (ss_cold) | dBc | at most -50 | extracted | ripple |
| Logic supply ripple sideband | 20 mV at 10 MHz on vdd_logic, 0 dBm out | -107.4 (ss_cold) | -104.6 | -103.8 (ff_hot) | dBc | at most -50 | extracted | ripple |
| Ripple sidebands, mismatch | 10 samples at tt, worst | | -66.1 (RF), -104.0 (logic) | | dBc | at most -50 | extracted | ripple |
| Wake-up | pd release to within 0.5 dB of final, code 4 | 0.21 (ff_hot) | 0.30 | 0.51 (ss_cold) | us | at most 1 | extracted | wakeup |
| Enable to target gain | en rising to within 0.5 dB of code 4, with the sequencer at 20 MHz | 0.87 (ff_hot) | 0.88 | 0.91 (ss_cold) | us | at most 1 | extracted | whole |
| Power-down entry | pd rising to vc under 0.1 V | 0.12 (ff_hot) | 0.17 | 0.24 (ss_cold) | us | | extracted | whole |
| Quiescent RF supply current | one path, code 4 | 22.3 (ss_cold) | 24.2 | 26.0 (ff_hot) | mA | at most 45 at tt | extracted | quiescent, p1db |
| Power-down current | both supplies, both paths down, sequencer as kit cells with the clock running | | | 3.14 | uA | at most 10 at ff_hot | extracted, sequencer as gates | pd |
| of which logic supply | | | | 3.08 | uA | | extracted, sequencer as gates | pd |
| Stability factor mu | smallest over 10 MHz to 10 GHz, codes 0 and 4 | 1.006 (ff_hot) | 1.012 | 1.016 (ss_cold) | | at least 1 | extracted | mu |
| Ringing after an input kick | 200 ns after, ten packaged kick cases | | 0.0002 | 0.0005 (ss_cold) | mV | at most 1 | extracted | stability |
| Ringing 20 ns after a kick | differential output, common-mode drain | | 0.067, 0.002 | 0.092 (ff_hot), 0.002 | mV | at most 1 (project rows) | extracted | stability |
| Wrong states at power-up | both supply orders, 100 ns and 10 us ramps | | 0 | 0 | | 0 | extracted | startup |
| Peak drain-gate voltage of a cascode | at the P1dB drive | 3.59 (ss_cold) | 4.26 | 4.80 (ff_hot) | V | recorded | extracted | p1db |
| Peak drain-gate voltage at the rated peak envelope power | both paths driven, 8.0 dBm | 3.06 (ss_cold) | 3.31 | 3.55 (ff_hot) | V | at most 3.6 (project row) | extracted | stress |
| Model P1dB | | 12.69 (ss_cold) | 15.33 | 16.78 (ff_hot) | dBm | at least 7 | model | model |
| Model P1dB error against transistors | same corner | 0.52 (ss_cold) | 0.67 | 0.77 (ff_hot) | dB | at most 1 | model and extracted | model |
| Model OIP3 error against transistors | same corner | 0.22 (ff_hot) | 0.41 | 0.46 (ss_cold) | dB | | model and extracted | model |
| Model voltage gain | code 4 | 14.45 (ff_hot) | 14.79 | 14.94 (ss_cold) | dB | at least 12 (project row) | model | model_ac |
| ACLR | 6 MHz multitone at 900 MHz, -5 dBm out, 6 MHz offset, worse side | 62.3 (ss_cold) | 66.6 | 69.2 (ff_hot) | dBc | at least 45 (stretch) | model | aclr |
| Sequencer setup slack | 50 MHz clock with 1 ns uncertainty, 5 percent derate, routed | 9.92 (slow) | | 10.56 (fast) | ns | at least 0 | routed netlist with parasitics | flow |
| Sequencer hold slack | same | 0.099 (fast) | | 0.375 (slow) | ns | at least 0 | routed netlist with parasitics | flow |
| Sequencer route violations | after detailed routing | | 0 | | | 0 | routed layout | flow |
| Sequencer testbench failures | every case, two parameter sets, and the d_cosim walk of the model | | 0 | | | 0 | RTL | logic |
| Unknown outputs after reset | five reset scenarios, kit clock-gate model | | 0 | | | 0 | RTL | logic |

At the crossings of the ranges (slow and fast silicon hot at the low supplies, each process with
the passives of the other extreme, slow and the skewed corners cold at their worst supply),
every bench of signoff/terda.toml that takes a corner was rerun from clean clones (make
crossings, schematic blocks around the extracted core): the pd bench at commit 6dfd5d4 and the
others at d3065e9, whose benches and circuits equal 6dfd5d4's. doc/crossings.rst gives every
verdict. Every run finishes and every row is met. The weakest point for large signal is slow and
hot at the low supply, with P1dB 9.45 dBm, OIP3 20.97 dBm and function_gain 12.99 dB. The
one-wire margin case with a common-mode kick reads 0.569 mV 20 ns after the kick at
sf_highv_cold (stability_early_cm, at most 1 mV), and the model's P1dB error there is 0.84 dB.

The sequencer is timed at 50 MHz, 2.5 times its 20 MHz nominal clock. It has 280 kit cells after
synthesis and 334 after routing (with clock and repair buffers) on a 164.5 by 164.5 um die.

## Behavioural model

model/terda_path.va is a Verilog-A model of one path's transistor blocks (terda_input,
terda_bias, terda_vc and terda_core), with the pins of terda_path in the same order (vdd,
vdd_logic, vss, inp, inn, outp, outn, iref, pd, g1, g2, g3, g4). A deck that swaps it in for
terda_path must keep the path's passives beside it, as the model bench does: the output routes,
and the macro's snubber and decap (terda_damp). `make model` compiles it with OpenVAF for
ngspice. Each drain carries its own current, driven by its own half of the input against the
model's vss pin, so the even-order current leaves through vss and the package's wires as it
does on transistors. The current is gm per conducting cell times 1 + g1 + 2 g2 + 4 g3 + 8 g4
cells, compressed by a Rapp law with a cubic term, plus an even-order term, and a tanh knee
takes it down as the drain nears the common-source devices' saturation. The input termination
is centre-tapped to vss. gm and the compression current follow vdd through the pole of the vc
filter, and the gain follows a wake-up state that lags pd by tau_wake and counts only past
wake_on. The defaults in the file are not a fit at any corner, so set every parameter from the
table below, or from the card that the model bench prints at the corner.

| Parameter | Meaning | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| rin | differential input resistance | 96.9 | 105.2 | 88.6 | Ohm |
| rin_cm, cin_cm | centre tap of the input termination to vss | 0.1, 6.73 | 0.1, 6.48 | 0.1, 6.87 | Ohm, pF |
| gm_cell | transconductance per conducting cell | 4.68 | 4.84 | 4.44 | mS |
| gm_vdd | relative change of gm with vdd, through the vc pole | 0.160 | 0.232 | 0.125 | 1/V |
| isat | compression current at 16 cells | 89.3 | 66.1 | 89.7 | mA |
| isat_vdd | relative change of isat with vdd | 1.10 | 1.40 | 0.91 | 1/V |
| order | Rapp order | 1.96 | 1.78 | 2.87 | |
| cubic | cubic term of the compression | 1.125 | 1.0 | 1.25 | |
| even_cell, even_limit | even-order current per cell, and its limit voltage | 8.07, 0.386 | 8.68, 0.302 | 6.93, 0.464 | mA/V2, V |
| knee_v, knee_r | drain knee voltage and its rise with current | 0.181, 3.48 | 0.135, 3.33 | 0.229, 3.62 | V, Ohm |
| cout, cout_off | drain capacitance per side added to the path's passives, running and powered down | 535, 587 | 545, 600 | 525, 573 | fF |
| gout | output conductance | 24.1 | 31.8 | 17.1 | uS |
| idc_cell | drain current per conducting cell | 0.749 | 0.693 | 0.801 | mA |
| tau_wake | wake-up time constant | 60 | 85 | 54 | ns |
| wake_on | wake-up state at which the gain starts | 0.85 | 0.94 | 0.67 | |

The fitted values above were printed by the model bench in the CI run of 6dfd5d4 (fitted
parameters are printed by every run and not stored). The model has no noise, no AM-PM
and no memory beyond its output capacitance and wake-up state.

## Typical curves

Every curve comes from the runs of the CI run named above, with the drawn core extracted and
the blocks around it as schematics. The plots are made by scripts/datasheet_plots.py from the
run folders of that run.

Output power and transducer gain against available input power at 900 MHz and code 4. The
crosses mark P1dB.

![P1dB](datasheet_p1db.png)

Voltage gain at every code against frequency. The band is shaded.

![gain against frequency](datasheet_gain.png)

Output spectrum with a 20 mV, 10 MHz tone on vdd at 0 dBm output and 900 MHz.

![ripple spectrum](datasheet_ripple.png)

Wake-up. The 900 MHz output at code 4 against its final value after pd is released.

![wake-up](datasheet_wakeup.png)

Layout of one path's core, terda_core (603.6 by 37.6 um).

![terda_core layout](terda_core_layout.png)

## Status of the rows

Every binding row of the specification is met at every corner in the CI run above, and so
are the project's own rows (the settled ripple records, the function target time, the
stability factor and the model's gain). No row is unmet, and no row is listed as pending.

Two rows are stretch rows, printed and gating nothing. ACLR on the model is 63.3 dBc at worst
(ss_cold) against 45 dBc. The multitone has a lower peak-to-average than the OFDM waveform and
the model has no AM-PM, memory or noise, so this figure is optimistic for a real 802.11af
channel. The gain shift of one path when the other turns on is 0.12 dB at worst against 0.3 dB.

Not simulated: noise (ngspice has no periodic noise analysis, and no .noise estimate is made
here), a full spectral-mask check with the OFDM waveform, supplies above 2.75 V, and the
antenna and density rules of the layout.
