# TERDA

TERDA is a two-path sub-GHz transmit drive amplifier hard macro on IHP SG13G2 for an
802.11af/ah radio. Each path is a pseudo-differential cascode transconductor of 16 identical
unit cells. Gain is set in 6 dB steps by switching the cascode gates of binary groups
(1, 1, 2, 4, 8 cells) between ground and a bias vc, the switched-cascode technique of
Kang and Choi, "A dual-path high linear amplifier for carrier aggregation", ETRI Journal,
2020 (Section 2). The two paths share one off-chip 4:1 transformer and add their drain
currents in its 200 Ohm differential load for carrier aggregation. A small SystemVerilog
sequencer wakes each path, waits, and walks its thermometer code one step per clock.

```
 vdd ──────────────────────────── transformer centre tap (off chip) ─────────┐
                                                                             │
 in1p/n ─► terda_input ─► gp/gn ─► terda_gm (16 cells: 1,1,2,4,8) ─► outp/outn ─► 4:1 ─► 50 Ohm
 iref1 ──► terda_bias ──┘             ▲ cg0 = vc   ▲ cg1..cg4                ▲
 vdd ────► terda_vc (divider 0.66, 40 pF, fail-safe pd) ─► vc ─► 4 x terda_ls  │
 sequencer ─► pd1, g1_1..g1_4 (1.2 V) ───────────────────────────┘            │
         └─► pd2, g2_1..g2_4 ─► path 2, a replica ─────────────────────────────┘
```

## Results

Every figure below comes from the CI run of .ci/run on a clean clone of commit ad64aeb with an
empty HOME (SIGNOFF PASS for signoff/terda.toml, signoff/terda_core.toml and
signoff/terda_core_rc.toml; 32.8 minutes, see CI time). The drawn core terda_core of both paths is simulated extracted
(Magic, capacitance only, fingers merged by `make extract`), and the blocks around it
(terda_bias, terda_input, terda_vc, terda_damp) as schematics with estimated junction areas and
wire loads, so signoff prints those rows as met on the schematic. The terda_core rows run the
same core as layout, and the terda_core_rc rows run it with its wire resistance. The model rows
come from the Verilog-A path model fitted at the same corner, the logic rows from the RTL, and
the flow rows from the routed sequencer. Every bench reaches the macro through the package of
benches/bench.inc (an exposed pad with six vss down bonds, see Benches). Corners: tt (2.5 V,
1.2 V, 27 C), ss_cold (2.25 V, 1.08 V, -40 C, slow passives), ff_hot (2.75 V, 1.32 V, 85 C,
fast passives). Where a row has several values at a corner (steps, cases, mismatch samples)
the table gives their range. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the
same figures as a user reads them, with curves.

The three tables are written by `scripts/results.py CONFIG build/signoff/NAME` from the
values that signoff stored in that run.

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| gain_step | 5.4 to 6.6 dB | 6.02 to 6.114 | 6.02 to 6.113 | 6.02 to 6.116 | schematic | gain |
| gain_step_mismatch | 5.4 to 6.6 dB | 5.938 to 6.131 |  |  | schematic | gain |
| p1db | at least 7 dBm | 14.67 | 12.18 | 16.02 | schematic | p1db |
| oip3 | at least 16 dBm | 26.3 | 23.96 | 27.74 | schematic | oip3 |
| cascode_stress (stretch) | none | 4.265 | 3.59 | 4.8 | schematic | p1db |
| ripple_rf | at most -50 dBc | -66.1 | -65.54 | -65.06 | schematic | ripple |
| ripple_logic | at most -50 dBc | -106 | -104 | -105 | schematic | ripple |
| ripple_rf_mismatch | at most -50 dBc | -66.16 to -66.08 |  |  | schematic | ripple |
| ripple_logic_mismatch | at most -50 dBc | -106.5 to -104.1 |  |  | schematic | ripple |
| wakeup | at most 1 us | 0.303 | 0.5075 | 0.2137 | schematic | wakeup |
| pd_current | at most 10 uA |  |  | 3.141 | schematic | pd |
| quiescent | at most 45 mA | 24.16 |  |  | schematic | quiescent |
| function_typical_gain | at least 12 dB | 15.08 |  |  | schematic | whole |
| function_typical_range | 21.6 to 26.4 dB | 24.11 to 24.4 |  |  | schematic | whole |
| function_gain | at least 12 dB | 15.08 | 15.18 | 14.74 | schematic | whole |
| function_range | 21.6 to 26.4 dB | 24.11 to 24.4 | 24.04 to 24.34 | 24.13 to 24.41 | schematic | whole |
| stability | at most 1 mV | 1.88e-07 to 0.0001687 | 1.839e-07 to 0.0005245 | 1.958e-07 to 3.406e-05 | schematic | stability |
| startup | at most 0 | 0 | 0 | 0 | schematic | startup |
| model_agreement | at most 1 dB | 0.6692 | 0.521 | 0.7676 | schematic | model |
| model_p1db | at least 7 dBm | 15.33 | 12.69 | 16.78 | schematic | model |
| logic_bench | at most 0 | 0 |  |  | schematic | logic |
| logic_reset | at most 0 | 0 |  |  | schematic | logic |
| flow_setup | at least 0 ns | 9.921 |  |  | configured | flow |
| flow_hold | at least 0 ns | 0.099 |  |  | configured | flow |
| flow_route | at most 0 | 0 |  |  | configured | flow |
| aclr (stretch) | at least 45 dBc | 66.61 | 62.26 | 69.15 | schematic | aclr |
| aggregation (stretch) | at most 0.3 dB | 0.007162 to 0.1148 | 0.008705 to 0.1179 | 0.006278 to 0.1104 | schematic | aggregation |
| stability_cm | at most 1 mV | 0 to 0.001 | 0 to 0.001 | 0 to 0.001 | schematic | stability |
| stability_gate | at most 1 mV | 0 to 0.0141 | 0 to 0.017 | 0 to 0.0114 | schematic | stability |
| stability_early_dm | at most 1 mV | 7.264e-06 to 0.06679 | 4.854e-06 to 0.04746 | 1.075e-05 to 0.09147 | schematic | stability |
| stability_early_cm | at most 1 mV | 0 to 0.002 | 0 to 0.002 | 0 to 0.002 | schematic | stability |
| stress_rated | at most 3.6 V | 3.305 | 3.056 | 3.554 | schematic | stress |
| function_target | at most 1 us | 0.8833 | 0.914 | 0.8749 | schematic | whole |
| ripple_rf_settled | at most 0.5 dB | 0.04394 | 0.02424 | 0.08654 | schematic | ripple |
| ripple_logic_settled | at most 0.5 dB | 0.03603 | 0.08661 | 0.07046 | schematic | ripple |
| stability_mu | at least 1 | 1.012 | 1.016 | 1.006 | schematic | mu |
| model_gain | at least 12 dB | 14.79 | 14.94 | 14.45 | schematic | model_ac |

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| p1db_extracted | at least 7 dBm | 14.67 | 12.18 | 16.02 | layout | p1db |

| Row | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| gain_step_rc | 5.4 to 6.6 dB | 5.923 to 6.015 | 5.922 to 6.017 | 5.928 to 6.013 | layout | gain |
| ir_drop_rc (stretch) | at most 10 mV | 6.769 | 6.259 | 7.259 | layout | ir_drop |

The logic and flow rows run at one corner (tt in the table), because the RTL simulates no
process corner and the flow times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5 percent derate. The worst setup slack is 9.92 ns and the worst hold
slack 0.099 ns, at 50 MHz with 1 ns of setup uncertainty.

Design figures printed beside the rows, from the run folders of the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| voltage gain at code 4, 900 MHz and 500 MHz | 15.00, 16.91 dB | 15.16, 17.14 dB | 14.65, 16.50 dB | gain |
| transducer gain at P1dB | 11.53 dB | 12.04 dB | 10.79 dB | p1db |
| output power at which a cascode's peak drain-gate voltage reaches 3.6 V, one carrier | 10.49 dBm | 12.25 dBm | 8.32 dBm | p1db |
| peak envelope power at which a cascode reaches 3.6 V, both paths driven | 10.67 dBm | 12.47 dBm | 8.48 dBm | stress |
| rms drain-gate voltage over all 64 cascodes at the P1dB drive (judged against 3.3 V) | 2.78 V | 2.43 V | 3.10 V | p1db |
| lowest lv drain voltage of a conducting cell at the P1dB drive | 0.36 V | 0.26 V | 0.47 V | p1db |
| quiescent current at the start of every P1dB record | 24.16 mA | 22.31 mA | 25.97 mA | p1db |
| vss current at P1dB, average and rms, one path | 36.97, 37.82 mA | 30.00, 30.39 mA | 41.97, 43.02 mA | p1db |
| drain current at P1dB, average and rms, one side | 18.35, 22.68 mA | 14.89, 17.78 mA | 20.79, 26.02 mA | p1db |
| vss current of both paths at code 4 at the rated peak envelope power, rms | 49.75 mA | 46.10 mA | 53.30 mA | stress |
| peak common-source gate voltage during wake-up (final value) | 0.648 V (0.625) | 0.722 V (0.698) | 0.578 V (0.557) | wakeup |
| iref pin voltage in power-down | | | 15.9 mV | pd |
| logic supply share of the power-down current (sequencer leakage) | | | 3.08 uA | pd |
| power-down entry, pd rising to vc under 0.1 V | 0.17 us | 0.24 us | 0.12 us | whole |
| vc dip during the walk to code 4 | 146 mV | 132 mV | 151 mV | whole |
| frequency and code of the smallest mu | 7.1 GHz, code 4 | 7.1 GHz, code 4 | 7.9 GHz, code 4 | mu |
| model OIP3 against the transistors', error | 26.73 / 26.32 dBm, 0.41 dB | 24.43 / 23.98 dBm, 0.46 dB | 28.00 / 27.78 dBm, 0.22 dB | model |
| model wake-up against the transistors' block run | 0.288 / 0.303 us | 0.485 / 0.501 us | 0.217 / 0.215 us | model |

The peak gate voltage during wake-up includes the 900 MHz carrier on the gate. The peak
drain-gate voltage is taken against the grounded cascode gates of the powered-down path, and
the rated peak envelope power of the macro (8.0 dBm at the load) stays under the stress figure
at every corner (stress_rated). mu stays near 1.01 at every corner because the path is nearly
unilateral and the open drains seen through the transformer model are almost lossless, so the
margin is set by the transformer's losses. The vc dip exceeds the plan's 50 mV budget since the
line hold capacitors were added; doc/design_notes.rst says why no row is affected. The
sequencer's 334 routed cells draw about 3 uA at ff_hot, which dominates the power-down current.

The design aims for the package's cost were code-4 gain at 900 MHz of at least 15.0 dB, P1dB of
at least 14.5 dBm and OIP3 of at least 26.5 dBm at tt, and function_gain of at least 13 dB at
ss_lowv_hot. This run reads 15.00 dB (14.998), 14.65 dBm and 26.30 dBm, and the crossings run
(doc/crossings.rst) reads function_gain 12.99 dB at ss_lowv_hot. So P1dB meets its aim, and the
gain aim is missed by 0.002 dB, the OIP3 aim by 0.2 dB and the function_gain aim by 0.007 dB, with every limit of the specification
met. doc/design_notes.rst (the package's cost) records the attempts. The whole deck now runs on
the trapezoidal rule, which does not damp the carriers as gear did, so function_gain reads
about 0.03 dB higher than in earlier runs for the same circuit.

The mismatch rows run at tt with fixed seeds in the same CI run (30 samples of the gain bench,
10 of the ripple bench). Every bench at the crossings of the ranges is in
[doc/crossings.rst](doc/crossings.rst), which names the commit of each run: 6dfd5d4 for the pd
bench, and d3065e9 for the others, whose benches, circuits and configurations equal 6dfd5d4's
(the two differ in benches/pd.sp and documents only). Every run finishes there with every row
met. The ripple, wakeup, p1db, oip3 and stress decks have since moved from gear to the
trapezoidal rule at a larger step (2ea3309), and the crossings have not been rerun with them;
CI runs them at tt, ss_cold and ff_hot. [signoff/pending](signoff/pending) lists what is not
built, the crossings of those five decks and the CI time.

## Blocks

| Block | File | Contents |
|---|---|---|
| terda_cell | spice/terda_cell.spice | Two sg13_lv_nmos common-source devices (16/0.2 um) under two sg13_hv_nmos cascodes (60/0.45 um) with one shared cascode gate |
| terda_gm | spice/terda_gm.spice | 16 cells on gate lines cg0 (1), cg1 (1), cg2 (2), cg3 (4), cg4 (8) |
| terda_ls | spice/terda_ls.spice | Input inverter on vdd_logic, cross-coupled hv shifter and line driver on vc |
| terda_core | spice/terda_core.spice, layout/terda_core.tcl | terda_gm, four terda_ls on cg1 to cg4, cg0 tied to vc, line clamps for power-down, MIM hold capacitors of about 0.28 pF a cell on cg1 to cg4. Drawn in Magic and simulated extracted |
| terda_bias | spice/terda_bias.spice | Diode-connected lv reference (7.5 per cell side), 2 kOhm rppd feeds, iref steering and gate clamps in power-down |
| terda_input | spice/terda_input.spice | 100 Ohm rppd termination in two halves with the centre tap on vss through 10 pF, 10 pF cap_cmim coupling per side |
| terda_damp | spice/terda_damp.spice | Common-mode drain snubber (0.2 pF from each drain to a centre node, 51 Ohm to vss) and a 25 pF supply decap with 3 Ohm in series, once for the macro |
| terda_vc | spice/terda_vc.spice | rhigh divider (12.5 kOhm, 0.66), 40 pF filter, hv header and pull-down, fail-safe pd translator into vdd |
| terda_path | spice/terda_path.spice | One path |
| terda_analog | spice/terda_analog.spice | Two paths with outp and outn joined, and terda_damp |
| terda_sequencer | rtl/terda_sequencer.sv | Enable synchronizer, REST_CYCLES power-down hold (8), WAKE_CYCLES wait (12), target taken when two samples agree, code walk, clock gating by sg13g2_lgcp_1 |
| terda_sequencer_gates | flow/, built into build/flow/terda_sequencer_gates.spice | The sequencer synthesized by the stock ORFS flow (280 kit cells), converted to a SPICE netlist of kit cells by flow/gates_to_spice.py for the pd bench |
| terda_path_model | model/terda_path.va | Verilog-A model of one path's transistor blocks, pin for pin with terda_path: per side, a transconductance per conducting cell on that side's half of the input against the model's own vss, Rapp compression with a cubic term, an even-order current that returns through vss, and a tanh drain knee; a centre-tapped input termination, supply sensitivity of gm and of the compression current through the vc filter's pole, output capacitance on and off, a continuous wake-up state, the iref pin. The path's passives (the output routes, and the macro's snubber and decap) stay beside it as in terda_path. Compiled with OpenVAF by `make model`; its parameters are fitted at each corner by the model bench |

## Ports of the analog macro

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 2.25 to 2.75 V | RF supply of the vc generators and translators; the drains are fed through the transformer centre tap |
| vdd_logic | supply | 1.08 to 1.32 V | Level-shifter inputs and the pd inverters |
| vss | ground | | |
| in1p, in1n, in2p, in2n | input | RF | Differential inputs, AC coupled and terminated on chip |
| outp, outn | output | RF | Shared open drains to the transformer primary |
| iref1, iref2 | input | | 100 uA reference current per path, steered to vss in power-down |
| pd1, pd2 | input | vdd_logic | Power-down, active high; a missing logic supply also powers the path down |
| g1_1..g1_4, g2_1..g2_4 | input | vdd_logic | Thermometer gain bits, g_1 first |

The sequencer (clk, rst_n, en1, en2, target1[2:0], target2[2:0], ready) drives pd and the
gain bits. Codes 0 to 4 give 1, 2, 4, 8 and 16 conducting cells; targets 5 to 7 are taken
as 4.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the XSPICE
d_cosim shim for Icarus (`ivlng.so`) and OSDI, Icarus Verilog 13, OpenVAF, Magic 8.3 with the
kit's tech files, netgen and KLayout, Yosys and OpenROAD with the OpenROAD flow scripts and
their ihp-sg13g2 platform under `$FLOW_HOME` (default /opt/orfs/flow), Python 3.11 with numpy
and pytest (matplotlib only for `make datasheet-plots`), and the sign-off tool `signoff`. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

    make          # sequencer RTL, path model, sequencer gate netlist, drawn core, extraction
    make main     # the whole macro with the sequencer, both paths, at tt
    make test     # pytest of the measurement and netlist code

`make bench BENCH=p1db CORNER=ss_cold` runs one bench at one corner, `make signoff` runs
`signoff run signoff/terda.toml`, and `make ci` runs the CI script `.ci/run`, which builds
the RTL, the path model, the sequencer's gate netlist and the layout, runs the tests and runs `signoff run` on every configuration in
signoff/. `make layout-plot` renews the layout picture from the GDS, and `make datasheet-plots
RUNS=build/signoff/terda/spec` the datasheet's curves from a finished sign-off run. `make logic`
runs the sequencer's testbench, reset test and d_cosim walk. `make crossings` and
`make mismatch` run the benches at the crossings of the ranges and a 250-sample mismatch run
of the gain bench, outside CI, and write doc/crossings.rst.

The sequencer counts its waits in clocks of the 20 MHz clock: WAKE_CYCLES = 12 (0.6 us,
against a slowest wake-up of 0.51 us) and REST_CYCLES = 8 (0.4 us of pd before a path may wake
again, against a slowest power-down entry of 0.24 us). For another clock, scale both by its
frequency over 20 MHz and round up, for example 30 and 20 at 50 MHz.

## Layout

One path's core, terda_core, is drawn by layout/terda_core.tcl with the kit's Magic device
generators and no router. The transconductor is an array of six rows of ten slots at 12 by
19 um, where each slot is one side of a cell, an lv common-source device under its hv cascode.
The 28 slots of the outer ring are dummies with every terminal on vss, so every active slot has
a neighbour of the same kind on each side. A cell's p and n sides sit at points mirrored through
the array centre, which puts the centroid of every group at the centre in both directions. The
four active rows alternate between p and n sides, so each row has one output bus and outp never
runs beside outn. The script's slot table reads, from the top row down (group, then side):

| Row | Slots 1 to 8 |
|---|---|
| 4 | 4n 4n 3n 1n 2n 3n 4n 4n |
| 3 | 4p 4p 3p 0p 2p 3p 4p 4p |
| 2 | 4n 4n 3n 2n 0n 3n 4n 4n |
| 1 | 4p 4p 3p 2p 1p 3p 4p 4p |

cg2, cg3 and cg4 each have as many p sides in row 1 as in row 3, centred in x, so their p sides
share one centroid half a row below the centre and their n sides one half a row above it.

Each row has its own ptap ring, tied to vss at both ends, gp and gn on Metal3 under the
common-source devices, the five cascode lines on Metal2 with a vss shield line between vc (cg0)
and cg1, an 8 um vss bus on Metal4 over the lv devices, and an output bus above the cascodes of
3.8 um Metal4 and 2.6 um Metal5, tied by Via4 at every slot. Every bus ends in TopMetal1 straps
on both sides of the array, one each for outn, vss and outp, with vss between the two outputs.
The cascode lines come down from the driver row on Metal3 spines left of the array, with a vss
spine between the vc and cg1 spines, and gp and gn leave on Metal2 spines right of it. The
driver row (four level shifters with their line clamps and hold-down devices, and the hold
capacitors on the MIM layers above them) sits above the array. The cell is 237.6 by 156.8 um
(37260 um2).

| Port | Place | Layer |
|---|---|---|
| outp, outn, vss | left and right straps, whole length | TopMetal1 |
| gp, gn | bottom edge, right of the array (gate side) | Metal2 |
| vc, vdd_logic, pdh | left end of the driver row | Metal4 |
| g1 to g4 | input track of each level shifter | Metal4 |

The level above may join the straps on one side only, and every bus is sized for that.

![terda_core layout](doc/terda_core_layout.png)

### Bus sizing

Every bus and via array is sized in the script for one path at ff_hot and code 4 at the P1dB
drive, which carries more current than the rated output. The currents are the p1db bench's
figures at ff_hot behind the exposed-pad package (`signoff sim signoff/terda.toml p1db
--corner ff_hot` on commit 04b7da2, P1dB 16.01 dBm): 41.96 mA average and 43.01 mA rms in vss,
all of which returns through the core's vss, and 20.79 mA average and 26.02 mA rms in a drain.
The kit's current
densities are from the SG13G2 Process Specification, Rev. 1.2, section 2.15 (11 years at
105 C): 2 mA/um for Metal2 to Metal5, 15 mA/um for TopMetal1, 0.4 mA a cut for Via1 to Via4
and 1.4 mA a cut for TopVia1. They are DC limits, and the kit gives none for rms current, so
the larger of average and rms is held to them. Each strap carries the whole current of its
net, and every row bus is checked as if fed from one end, where it carries its whole row: half
the slots of one side, 25.24 / 2 = 12.62 mA rms at ff_hot. The vss row bus returns the same
current as the output row bus of its row. The script counts the
cuts that Magic draws in each via area (the counts agree with the GDS), writes every check to
build/layout/magic.log and stops when one falls short:

| Item | Current, mA | Needs | Drawn |
|---|---|---|---|
| vss strap, TopMetal1, each side | 43.01 | 2.87 um | 6.0 um |
| outp and outn straps, TopMetal1, each side | 26.02 | 1.73 um | 4.0 um |
| vss row bus, Metal4 | 13.01 | 6.50 um | 8.0 um |
| output row bus, Metal4 and Metal5 | 13.01 | 6.50 um | 3.8 + 3.0 um |
| vss row to strap, Via4 and TopVia1 | 13.01 | 33 and 10 cuts | 192 and 54 cuts |
| output row to strap, Via4 and TopVia1 | 13.01 | 33 and 10 cuts | 56 and 12 cuts |
| slot source strap, Metal3 | 1.63 | 0.81 um | 2.6 um |
| slot source strap, Via3 and Via2 | 1.63 | 5 and 5 cuts | 20 and 15 cuts |
| slot lv drain, Via2 | 1.63 | 5 cuts | 6 cuts |
| slot drain riser, Metal3 | 1.63 | 0.81 um | 1.0 um |
| slot drain riser Via3, drain strap Via2 | 1.63 | 5 and 5 cuts | 16 and 14 cuts |

The cascode lines, gp, gn and the driver row's tracks carry only charge and leakage, and keep
the widths of the strip.

### Extracted views

`make layout` writes build/layout/terda_core.gds and the LVS netlist, and `make extract` runs
`signoff extract` and merges the extracted fingers of each device into one instance
(layout/merge_fingers.py), which signoff/terda.toml and signoff/terda_core.toml simulate in
place of the schematic core (capacitance only). signoff/terda_core_rc.toml extracts the core
with its wire resistance itself (`make rc` builds what it reads). The fingers then end on
different nodes and cannot be merged, so that view runs only the gain bench and ir_drop, an
operating point of path 1 at code 4 whose figure ir_drop_mv is the largest rise of any piece of
the core's vss net over its vss port (benches/ir_drop.py). The largest rise sits at a source
finger of a common-source device, where the current enters the net.

### Results of the redrawn core

The rows of signoff/terda_core.toml (p1db_extracted) and signoff/terda_core_rc.toml
(gain_step_rc, ir_drop_rc) are in the Results tables, from the same CI run. On the view with
wire resistance the code-4 gain reads 0.30 dB under the capacitance-only view at code 0, most
of it the device generator's own source contacts (doc/design_notes.rst). The planted fault
layout_gate_line is caught by lvs in the same run.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| gain | AC at 500 and 900 MHz, path 1 at codes 0 to 4 | step_db (8 values) |
| p1db | Up to 13 drive levels at 900 MHz and code 4 (1 dB steps near compression, ending at the first level with 1.5 dB of peak-to-peak compression), a reset, 10 ns of settling and a 10 ns record each, with the currents in the vss and drain bond wires | p1db_dbm, vdg_peak_v, vdg_rms_v, lv_drain_min_v, vdg_rated_pout_dbm, iq_ma, vss_avg_ma, vss_rms_ma, drain_avg_ma, drain_rms_ma (each level and at P1dB) |
| stress | Both paths driven, 900 and 800 MHz carriers on 100 MHz bins, eight levels with path 2 at code 3 (its cg4 cascodes grounded), then eight with both at code 4, a 10 ns record after 10 ns each | vdg_peak_rated_v at the rated peak envelope power, pep_at_rating_dbm, vss_avg_rated_ma, vss_rms_rated_ma, per-level figures |
| oip3 | Two tones at 696 and 702 MHz, about -6 dBm each, one 167 ns record on 6 MHz bins after 200 ns | oip3_dbm, im3_dbc |
| ripple | 20 mV at 10 MHz on each supply in turn, 0 dBm at 900 MHz, two 100 ns records | rf_sideband_dbc, logic_sideband_dbc, record deltas |
| wakeup | pd released at 50 ns, 900 MHz carrier | wake_us, cs_gate_peak_v |
| pd | Both paths down, the sequencer as its routed kit cells with the 20 MHz clock running | ipd_ua, ipd_logic_ua, iref_pin_mv, pd_min_v, gated_clock_mv |
| quiescent | Path 1 at code 4 without signal | iq_ma |
| whole | Sequencer RTL in d_cosim, both paths, 500 and 900 MHz carriers: reset, power-down, enable with target 4, wake-up and walk, record, walk down to 0, record | gain_db, range_db, target_us, pd_entry_us, vc_dip_mv |
| stability | Differential and common-mode kicks into path 1's board pins: path 1 at codes 0 and 4 with path 2 down, codes 4 and 4, 4 and 0, and codes 4 and 4 on one vss wire | ring_mv, ring_cm_mv, ring_gate_mv (200 ns after), early_dm_mv, early_cm_mv (20 to 22 ns after) |
| mu | S-parameters from the differential input to the 50 Ohm side of the transformer, codes 0 and 4, 10 MHz to 10 GHz | mu_min |
| startup | 100 ns and 10 us ramps of each supply in both orders, pd low and undefined while the logic supply ramps, peaks over the ramps | wrong_bits |
| aggregation | AC gain of each path with the other down and running | shift_db |
| model | Command bench. Block runs of one path at the corner behind the package (AC gain per code at two supplies, a DC output characteristic for the knee, compression at 900 MHz with the drains' board side held at vdd, a wake-up), the fit with four rounds of the model in the same packaged block, then the fitted model through the same source and transformer against the transistors' P1dB (searched from the model's compression point, two levels 1 dB apart) and OIP3 (the oip3 bench's tones after 40 ns) | p1db_dbm, p1db_error_db, oip3_error_db, gain_code4_db, step_db, wake_us, fitted parameters |
| model_ac | Command bench. The AC block runs of the model bench alone, the small-signal parameters fitted from them, and the model's gain per code through the fixture against the transistors' | gain_code4_db, gain_error_db, step_db |
| aclr | Command bench. The model fitted behind the package as in the model bench, then 59 tones 100 kHz apart at 900 MHz with seeded phases at -5 dBm output, 10 us coherent record | aclr_dbc, lower and upper side |
| logic | Command bench, no corner. Self-checking SystemVerilog testbench around a reference model in Icarus (36 directed and random cases at WAKE_CYCLES 12 and REST_CYCLES 8, 54 at 30 and 20), the reset test with the kit's clock-gate model, and the RTL in d_cosim driving the path model | failures, unknown_outputs, cosim_step_db |
| flow | Command bench, no corner. flow/run.sh through the stock ORFS flow to a routed block, then OpenSTA on the routed netlist and parasitics, one corner at a time | setup_slack_ns, hold_slack_ns, route_violations |

Every bench reaches the macro through the package that benches/bench.inc states as
``terda_package``: a bond wire of 1 nH and 0.1 Ohm on every pin of the chip (vdd, vdd_logic,
the RF pins and iref), 100 fF from each RF pad (in1p to in2n, outp, outn) to the die's vss, and
vss on the package's exposed pad through six 0.45 nH down bonds (coupling 0.3 between every
pair) and 0.05 nH of vias, 0.24 nH in all. pd and the gain bits come from the sequencer on the
same die, so they reach the analog macro without a wire. The stability bench also runs vss on
one 1 nH wire as a margin case. Gains are taken at the board side of the wires.

One-path benches instantiate terda_analog with the other path powered down. The transformer
(two coupled 100 nH primary halves and a 100 nH secondary, k = 0.995, Q = 30 at 700 MHz as a
shunt loss, 0.5 Ohm per winding, 0.5 pF per primary terminal), the 50 Ohm antiphase sources,
the reference current and the kit sg13g2_buf_1 logic drivers are bench elements in
benches/bench.inc. Large-signal figures come from coherently sampled transients read by
benches/post.py.

## Planted faults

| Fault | Patch | Slip | Caught by |
|---|---|---|---|
| divider_leg (signoff/terda.toml) | tests/faults/divider_leg.patch | upper leg of the vc divider 7.59 um long instead of 5.79 um, vc about 9 percent low | startup row at every corner (vc of the running path against 0.66 of vdd) |
| layout_gate_line (signoff/terda_core.toml) | tests/faults/layout_gate_line.patch | one cell of cg3 contacted to the cg4 line in the layout script | lvs |
| coupling_unit (signoff/terda.toml) | tests/faults/coupling_unit.patch | the four input coupling units 17.7 um square instead of 57.7 um, about 4 dB less drive at the gates | model_gain row at every corner (the gain at code 4 of the model fitted by model_ac under 12 dB) |
| logic_wake_short (signoff/terda.toml) | tests/faults/logic_wake_short.patch | the wake-up wait compares with WAKE_CYCLES - 2, so the first step comes one clock early | logic_bench row (the testbench's failures) |

## CI time

CI aims at 30 minutes and does not meet it yet. The CI run of .ci/run on a clean clone of
commit ad64aeb took 32.8 minutes on 8 cores with the machine to itself (35.6 minutes for
61ef89b before): 2.5 minutes for the build and tests, 27.7 for the benches of the three
configurations side by side and 2.5 for the faults. At the 6.6 cores that the three
configurations keep busy side by side, 30 minutes hold about 195 CPU minutes, so every bench
has a budget of CPU minutes per run, and the budgets with about 14 minutes for the build, the
tests and the faults add up to that. The table gives each budget beside two measurements: the
CPU time of one run at ss_cold from the crossings run (doc/crossings.rst, `signoff sim` with one
job, with the CI run of 6dfd5d4 and other crossings beside it, so a few tens of percent above a
run alone), and the sum of the wall spans of the bench's run folders in the CI run of ad64aeb,
where up to 18 runs shared the 8 cores. The crossings ran the ripple, wakeup, p1db, oip3 and
stress decks on gear before they moved to the trapezoidal rule, which takes 25 to 55 percent
less CPU at tt (design notes, CI over 30 minutes, a fourth time), so their measured column is
high. The measured column is empty where the crossings run has no run of that bench: logic and
flow take no corner, and the core's configurations are not run at the crossings (their p1db is
the same deck as terda.toml's). In CI the pd bench runs at ff_hot only.

| Configuration | Bench | Runs in CI | Budget, CPU min a run | Budget, CPU min | Measured, CPU min a run at ss_cold | CI wall span, min (sum of runs) |
|---|---|---|---|---|---|---|
| terda | gain | 33 | 0.15 | 4.95 | 0.2 | 6.2 |
| terda | p1db | 3 | 4 | 12 | 2.2 | 12.9 |
| terda | oip3 | 3 | 2.5 | 7.5 | 2.7 | 11.3 |
| terda | ripple | 13 | 1.8 | 23.4 | 3.1 | 36.6 |
| terda | wakeup | 3 | 3.5 | 10.5 | 5.4 | 11.3 |
| terda | quiescent | 1 | 0.1 | 0.1 | 0.1 | 0.1 |
| terda | stability | 3 | 6 | 18 | 7.8 | 31.3 |
| terda | stress | 3 | 3.5 | 10.5 | 2.5 | 5.8 |
| terda | startup | 3 | 1.5 | 4.5 | 2.0 | 7.4 |
| terda | aggregation | 3 | 0.1 | 0.3 | 0.1 | 0.2 |
| terda | whole | 3 | 9 | 27 | 7.5 | 31.2 |
| terda | pd | 1 | 7 | 7 | 10.0 | 14.4 |
| terda | mu | 3 | 0.1 | 0.3 | 0.1 | 0.2 |
| terda | logic | 1 | 2 | 2 |  | 3.1 |
| terda | flow | 1 | 2 | 2 |  | 2.0 |
| terda | model | 3 | 5 | 15 | 8.2 | 27.1 |
| terda | model_ac | 3 | 0.3 | 0.9 | 0.2 | 0.6 |
| terda | aclr | 3 | 3.5 | 10.5 | 5.0 | 17.5 |
| terda_core | p1db | 3 | 4 | 12 | 2.2 | 13.2 |
| terda_core_rc | gain | 3 | 3 | 9 |  | 39.2 |
| terda_core_rc | ir_drop | 3 | 1 | 3 |  | 11.2 |
| all | build, tests and the three faults of terda.toml | | | 14.5 | | |
| | Total | | | 195 | | 32.8 min wall |

The last run to end in the run of ad64aeb was the model bench at ff_hot, which starts late in
signoff's order (its rows follow the stability and start-up rows), 17.6 minutes into the
benches, and ran 10.1 minutes beside the aclr runs. The model bench and the aclr bench, which
repeats the model's packaged fit, are the ones to work on next. doc/design_notes.rst (CI over
30 minutes, a third time and a fourth time) gives what was cut and what is left.