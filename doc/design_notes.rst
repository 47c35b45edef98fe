Design notes
============

Each entry is a failure we met while building the first cut, with its cause and the fix
that is now in the netlists. Figures name the run that showed them.

Power-down translator pull-up lost to leakage
---------------------------------------------

The first pull-up of the fail-safe translator in ``terda_vc`` was a long hv PMOS
(0.3 um by 20 um). With the logic supply at 0 and vdd ramping at ff_hot, the translator
NMOS leaked more below threshold than the PMOS could source, so pdh read as run. vc rose to
0.29 V and the block drew 76 uA (hand run of the vc block over a 10 us ramp, schematic).
A 1.5 MOhm rhigh pull-up in four segments replaced it. It keeps pdh at vdd through the
whole ramp at every corner and costs 1.7 uA while the path runs at tt.

Cascode gate lines floating in power-down
-----------------------------------------

The line drivers of ``terda_ls`` are supplied from vc, which is 0 V in power-down, so
both driver devices are off and the cascode-gate lines cg1 to cg4 float. When vdd ramps,
the drain overlap capacitance of the cascodes lifts the lines. The startup bench at tt
counted 14 wrong states, with lines up to 0.54 V while the logic supply was still at 0 and
0.34 V in power-down. Small hv NMOS clamps on each line, gated by pdh, now hold the lines at
vss whenever the path is down. cg0 is vc itself and is already discharged by the vc
pull-down.

vc lifted by a fast RF supply ramp
----------------------------------

With the logic supply at 0 and vdd ramped in 100 ns, vc rose to 0.12 V at ss_cold, above
the 0.1 V that the startup bench allows (2 wrong states). The 1.5 MOhm pull-up of the
translator charged its own distributed capacitance too slowly, so pdraw lagged vdd, the
first buffer read it as run and pdh went low while the header could already conduct. A
bootstrap capacitor on pdh made it worse (0.17 V), because pdh follows the buffers, not the
ramp. The fix is a 0.2 pF cap_cmim from vdd to pdraw together with a 750 kOhm pull-up, which
carries pdraw up with vdd. The startup bench now counts 0 wrong states at tt, ss_cold and
ff_hot. Power-down entry (pd rising to pdh rising) takes about 100 ns at tt, and vc is
under 0.1 V 164 ns after pd (hand run of the startup deck with pd raised again at 1.6 us).
The running path draws about 3.3 uA through the pull-up at tt (2.5 V across 750 kOhm,
calculated, not simulated).

vc dip at the gain walk above its budget
----------------------------------------

The plan budgets 50 mV of vc droop while the sequencer walks the code up. The whole bench
reads 55 mV at tt, 54 mV at ss_cold and 61 mV at ff_hot (vc_dip_mv), because each cg4 rise
takes about 1.7 pC from the 40 pF filter and the four steps follow one clock apart. The code
4 record starts at 1.52 us, about 0.4 us after the last step (ready rises at 1.11 us), more
than two vc time constants even at ss_cold, so the gain and range rows are not affected.
No fix is in this cut. A larger filter capacitor or slower line drivers would lower the
dip, at the cost of wake-up time or step time.

Bias settling slower than its budget
------------------------------------

The plan asks the common-source bias to settle in under 100 ns after power-down release.
The bias block settles to 99 % in 274 ns at tt and 311 ns at ss_cold (hand run of the bias
block with the real input network). At wake-up iref alone must charge the two 10 pF
coupling capacitors to about 0.62 V, which takes at least 125 ns. The wake-up row is met with
margin (0.28 us at tt, 0.44 us at ss_cold, wakeup bench), so no fix is in this cut. A
fast-charge path from vdd would need a vdd port on the bias block.

Co-simulation bound to a kit cell
---------------------------------

The first Makefile rule compiled the sequencer together with the kit's cell library without
naming a top module, so every unused kit cell became a root. The Icarus shim of d_cosim took
the first root, sg13g2_a21o_1, and ngspice only warned about mismatched port counts (10/3
inputs, 11/1 outputs) and ran on. The rule now passes ``-s terda_sequencer`` and reads the
kit models as libraries (``-l``), and the whole bench checks that ready rises.

Power-down current read during the translator's recharge
--------------------------------------------------------

After the translator change the pd bench read 3.3 uA at ss_cold and 0.46 uA at tt, against
0.014 uA and 0.004 uA before. The operating point is solved before the sequencer's reset
reaches the macro, so pdraw starts low and recharges through 750 kOhm with a time constant
near 270 ns at ss_cold, and the bench averaged from 200 to 400 ns. The bench now runs for
1.5 us and averages from 1 to 1.5 us.

Cascode gate lines lifted by the RF supply ramp
-----------------------------------------------

Once the startup deck read peaks over the ramps themselves, cg1 to cg4 reached 0.18 to
0.20 V at tt, 0.21 to 0.22 V at ss_cold and 0.16 to 0.17 V at ff_hot during a 100 ns RF
ramp with the logic supply at 0, and 0.12 to 0.16 V on a 10 us ramp (startup bench,
schematic, 48, 48 and 32 wrong states). Below about 0.9 V of vdd the pdh buffers cannot
drive, pdh sits near 0.42 of vdd, the line clamps are off, and each line follows vdd at about
22 percent through the cascodes' drain overlap. cg1 peaked as high as cg4, and clamps of 8 um
and 32 um gave 0.197 and 0.209 V, so the clamps were not the cause.

A first fix put a MIM capacitor from each line to vc, which adds no charge to the walk because
the line and vc move together. The lines then stayed under 0.07 V during the ramps, but a path
woken while the logic supply ramped kicked its off lines to 0.58 V as vc rose, before the
line drivers could hold them (16 wrong states at ss_cold). The capacitors now go from each line
to vss, about 0.28 pF a cell (0.28, 0.56, 1.12 and 2.24 pF), about twice the line's own
capacitance. The peaks are 0.065 to 0.067 V at tt, ss_cold and ff_hot, with 0 wrong
states at every corner (startup bench, schematic core, before the layout took the capacitors).
On the extracted core the peaks are 0.068, 0.069 and 0.066 V at tt, ss_cold and ff_hot (CI
run of 750fa35).

vc dip at the gain walk after the hold capacitors
-------------------------------------------------

Each line now takes about three times its former charge from vc when it switches on, so the
dip during the walk to code 4 grew from 58 mV to 143 mV at tt (whole bench, schematic core).
The plan budgets 50 mV. The code 4 record starts more than two vc time constants after the
last step and the time from en to the target gain is 0.88 us at tt, so no row is affected.
On the extracted core the dip is 143, 130 and 149 mV and en to the target gain 0.88, 0.91 and
0.87 us at tt, ss_cold and ff_hot (CI run of 750fa35).
The dip is measured from the higher of vc before the walk and vc at the code 4 record, because
with the shorter wake-up wait vc is still rising when the walk starts (1.426 V against
1.487 V settled at ss_cold).

Extracted core six times slower than the schematic
--------------------------------------------------

Magic writes every finger as an instance of its own, 584 MOS instances for the 100 devices of
the core, and one extracted p1db run took 16.2 CPU minutes at tt against 2.6 on the schematic.
``make extract`` now merges fingers that share their nets, length and finger width into one
instance with ng fingers and the summed junction areas and perimeters
(layout/merge_fingers.py), and both configurations simulate that netlist through the
``extracted`` key. The p1db run then takes 2.8 CPU minutes at tt. The merged netlist has the
same nets and the same 392 wiring capacitors. It gives 0.07 dB more gain than the per-finger
netlist at every code (gain bench at tt, 15.13 against 15.06 dB at 900 MHz, code 4), because a
PSP instance of ng fingers carries less gate capacitance than ng instances of one finger
(25.2 against 29.9 fF for one 16 um lv device at 0.62 V, hand run of the kit model). We sign
off on the merged form, which is how the kit's schematic and the kit's own LVS deck write a
multi-finger device.

Output capacitance of the drawn core
------------------------------------

The schematic carries no wire load on outp and outn inside the core, only 50 fF a side for
the route to the pads. The drawn output buses and drain straps of the first drawing, a strip
of 34 slots, added about 320 fF a side a path, so the gain at 900 MHz and code 4 fell from 16.1
to 15.1 dB on the extracted core (gain bench at tt), and the steps rose by about 0.1 dB (6.02
to 6.11 dB). The redrawn array adds about 306 fF a side. The gate lines carry more wiring than
estimated and gp and gn less:

======  ==================  ==========================
Net     Extracted, fF       Schematic estimate, fF
======  ==================  ==========================
outp    308                 50 (route to the pads)
outn    305                 50 (route to the pads)
gp      153                 320
gn      148                 320
cg1     204                 20
cg2     235                 40
cg3     287                 80
cg4     324                 160
======  ==================  ==========================

Extracted totals include coupling to neighbouring nets (``make extract`` of the redrawn array
on commit 3b5035f, capacitance only, hold capacitors in place). The largest share of each
output's total, 9 fF a cell and 144 fF a side, couples the cascode's drain to its own source
through the device's fingers and straps, and was the same in the strip. About 90 fF couples to
vss and 56 fF to the cascode lines under the output bus. outp and outn couple by 2.5 fF,
against 51 fF in the strip, where their buses ran side by side.

Layout rules met while drawing the core
---------------------------------------

The first drawings of ``layout/terda_core.tcl`` failed the kit's KLayout deck in a few places,
each fixed in the script:

- The hv generator with joined gates draws its Metal2 gate bar 0.105 um past the column ends
  (M2.b, 454 errors). The gates are now joined by our own Via1 and Via2 stacks between the
  fingers.
- With a gate contact at one end only, the guard ring's pSD came within 0.22 um of a driver's
  gate (pSD.i, pSD.j). The drivers now have gate contacts at both ends.
- Single-finger gate pads and ring tap pads were under the Metal2 minimum area (M2.d). They
  are extended.
- A bare ptap contact strip failed Cnt.c and Cnt.g2. The substrate ring is a 0.6 um ptap with
  its contacts 0.15 um inside.
- The kit's cap_cmim generator limits each side to 30 um, while the rule (MIM.g) bounds the
  area at 5625 um2. The 27.4 by 54.8 um hold capacitor of cg4 is drawn with a raised limit.
  It is one device, because LVS compares perimeter as well as area and two halves in parallel
  would not match it.
- In the array, the via stacks that tie each row's ring to its vss bus ended with their last
  cut at the end of the Metal2 and Metal3 (M2.c1, M3.c1, V2.c1 and V3.c1, 24 errors each).
  Both metals now run 0.3 um past the cuts.

LVS refuses the cparasitic wire loads as ideal elements, so ``make layout`` writes the LVS
netlist of the core and its children without them. The extraction replaces them in every
simulation. The strip's first group order put every cg4 p side on one half of the row. In the
array, the slot table mirrors each cell's sides through the centre. When the driver row moved
above the array, its vc track first stopped at the cg0 spine, left of the drivers, and LVS found
the twelve hv PMOS of the shifters and line drivers without vc. The track now runs the whole
row.

vss resistance of the strip
---------------------------

The strip's vss was one Metal4 bus, 12.6 um wide and about 400 um long, with its only pin at
the left end. Capacitance-only extraction leaves its 2.8 Ohm out. A run at tt with that
resistance added moved the 3 to 4 step from 5.92 to 5.60 dB at 900 MHz, because the drop
under the bus doubles when the eight cells of cg4 turn on and lowers the gate drive of every
conducting cell. The strip extracted with wire resistance read steps from 5.80 to 5.98 dB
(gain bench at tt, hand run of its RC view on commit b233079), and its vss rose by 22.2 mV at
code 4 (ir_drop bench at tt, hand run). The core is now an array whose rows end in TopMetal1
straps on both sides. Its vss rises by 7.2 mV at tt (ir_drop bench, view with wire
resistance), and the steps read 5.92 to 6.02 dB at every corner.
signoff/terda_core_rc.toml holds the steps on the view with wire resistance.

Output buses side by side
-------------------------

The first array gave each row an outp and an outn bus on Metal4, 0.4 um apart, with outp over
the cascodes. outp and outn coupled by 152 fF (outp 485 fF in all), and on the view with wire
resistance the gain at code 4 and 900 MHz fell to 13.08 dB at tt, against 14.18 dB for the
strip (gain bench, hand runs). The rows now alternate between p and n sides, so each row has
one output bus, and the vss strap sits between the outp and outn straps at each side. The
coupling fell to 4.8 fF, but with its bus over the cascodes outp still came to 355 fF, 118 fF
of it to vss. The bus now lies above the cascodes, over the cascode lines, and outp came down
to 308 fF (90 fF to vss, 2.5 fF to outn). The gain at code 4 and 900 MHz on the view with wire
resistance is 14.75 dB at tt in the bench fixture before the package was added, and 14.89 dB
with it (signoff run of terda_core_rc.toml on commit f48f223).

Driver row beside the array
---------------------------

The first array kept the strip's driver row on its left, which left about 18000 um2 empty above
the row and made the cell 41743 um2. The row now sits above the array, starting right of the
cascode spines, with its hold capacitors clear of the TopMetal1 straps. The cell is 217.8 by
146.8 um, 31977 um2. The strip was 22695 um2, and the array's 28 dummy slots take most of the
difference.

Wake-up slower on the extracted core
------------------------------------

The wake-up wait of 12 clocks (0.6 us) was first chosen against 0.447 us, the slowest wake-up
on the schematic (ss_cold). With the drawn core extracted and the hold capacitors in place the
wakeup bench reads 0.506 us at ss_cold (CI run of 750fa35, and the same at the ss_cold
crossing), which leaves 19 percent of margin instead of 34. We kept 12 clocks, because 13 would
move en to the target gain at the ss_lowv_hot crossing from 0.93 us to about 0.98 us (one clock
more, calculated, not run) against the 1 us of the function_target row. The wakeup and
function_target rows check both at every corner.

Sequencer woke again after a one-clock enable
---------------------------------------------

The sequencer's self-checking testbench (benches/logic.py, verif/) found that a path could
leave power-down again three clocks after a short enable. If en fell within the first clock
after pd fell, the rest counter stayed at REST_CYCLES, because it was cleared only on edges
where the path was already awake. The path then spent about 0.15 us in power-down, against
0.24 us of power-down entry at ss_cold, and the clock gate closed at once. The cases
disable_at_clock_0_after_wake and random counted 266 and 747 failures at WAKE_CYCLES = 12 and
REST_CYCLES = 8. The counter is now also cleared on the edge that wakes the path, and every case
of the testbench passes at both parameter sets it runs (12 and 8, and 30 and 20 for a 50 MHz
clock).

Sequencer over its cell budget
------------------------------

The plan gives the sequencer under 200 kit cells. The stock flow's synthesis gives 280 cells
(5031 um2), of which 56 are sg13g2_dfrbpq_1 flip-flops taking 54 percent of the area, and the
routed block has 334 with its clock and repair buffers. Each path holds 28 flip-flops: 12 for
the target synchronizer and the two-sample agreement, 4 each for the rest and wait counts, 4
for the code, 3 for the enable and 1 more. Synthesis for area gave 297 cells, so the count
comes from the RTL. The gates leak about 2.7 uA at ff_hot, which takes the pd bench from
0.084 uA to 2.8 uA (limit 10 uA). We kept the RTL. A lighter agreement check would save about
24 flip-flops.

Path model fit
--------------

The path model (model/terda_path.va) is fitted by the model bench from block runs at each
corner. Three fits failed on the way, each found by comparing the fitted model with the
transistors at the same corner in the model bench.

- A plain Rapp law on the output current matched the transistors' P1dB but had almost no third
  order at back-off, and the ACLR bench read 76 dBc at tt. The transistors' gain drop grows as
  the square of the drive at low levels before it steepens near 1 dB, so the law now has a
  cubic term in its denominator. The compression fit is within 0.003 dB rms at tt, ACLR reads
  68 dBc, and a two-tone run of the model by hand gave OIP3 26.9 dBm against 27.1 dBm on the
  transistors (oip3 bench, tt).
- The model's P1dB was 0.54 dB off at ff_hot, because the rppd termination is lower there and
  takes less than half of the drive. The input resistance is now fitted from the input's share
  of the drive, and the error is 0.003 dB.
- The model's gain at code 4 was 0.11 dB high at tt. The powered-down path of the fixture loads
  the output with more drain capacitance than a running one (693 against 641 fF a side), which
  the model now carries as cout_off. The gain agrees within 0.02 dB.

The compression (isat, order and cubic) used to be fitted to the same 900 MHz sweep through the
fixture whose P1dB the model_agreement row then compared, so that row could not fail. It is now
fitted to a block run of one path at code 4 with its drains held at vdd through the bench's
zero-volt sources, driven at 900 MHz from -30 dBm until two neighbouring levels bracket 1 dB of
transconductance drop. The fit reads the fundamental of the differential drain current against
that of the pin voltage, because the model's law acts on the current that gm times the pin
voltage would give. The limit at 0.95 vdd (isat_vdd) comes from two levels of the same run at
that supply. The model bench then runs the fitted model through the static fixture, with the
same source, package and transformer, and compares its P1dB with the p1db bench run on the
transistors in a folder of its own.

The table gives the figures of the model bench (``signoff sim signoff/terda.toml model --corner
CORNER --samples 0 -j 1``, one run folder a corner, not kept). The model's figures come
from the fitted model, the transistors' from the schematic with terda_core extracted.

======= ========== ================ ========== ========== ======= =============
Corner  Model P1dB Transistors P1dB P1dB error OIP3 error CPU min Folder
======= ========== ================ ========== ========== ======= =============
tt      15.38 dBm  13.52 dBm        1.86 dB    +2.06 dB   16.4    model_tt
ss_cold 12.30 dBm  11.04 dBm        1.26 dB    +1.46 dB   19.3    model_ss_cold
ff_hot  17.46 dBm  15.15 dBm        2.31 dB    +2.70 dB   16.4    model_ff_hot
======= ========== ================ ========== ========== ======= =============

The fit itself converges at all three corners (0.002 to 0.003 dB rms), and the model's own
held-drain run follows the transistors' within 0.007 dB. Through the fixture, however, the model
is optimistic by 1.3 to 2.3 dB, so model_agreement is missed at every corner. We take that miss
as real. With its drains held, the transconductor loses 1 dB of current at about 5.6 dBm of
drive at tt, while behind the transformer the transistors' gain is 1 dB down at about 3.7 dBm.
In the p1db bench of the same run the lv drain of cell 15 falls from 0.65 V at -30 dBm to
0.39 V at P1dB, so the drain swing reaches back through the cascodes into the transconductor,
which the held drains never see. The model's law acts on the current alone and cannot carry that
part of the compression. A knee in the drain voltage, fitted from a second held-drain run at a
lower drain voltage, would be the next step. Most of the CPU time is the transistors' p1db deck
(about 9 minutes a corner), and the fit takes 2.4 to 3.3 minutes.

Planted fault for the model
---------------------------

The first slip chosen for the model's fault, the reference diode of terda_bias given as
23.3 um instead of 2.33 um, was not caught by the model_p1db row. Each cell then runs at about a
fifteenth of its current and the gain at code 4 falls by about 15 dB, but the pseudo-differential
cells have no tail current, so at that bias the gain rises with drive (by 7 to 9.5 dB against
-30 dBm at the three corners) and no 1 dB compression point exists up to 10 dBm of drive. The
model bench then stops with a fit error, which signoff rightly counts as no catch. A diode 10
times too narrow also expands. A vc divider leg 10 times too wide (vc near 0.95 of vdd) leaves
P1dB at 14.7, 14.3 and 15.0 dBm (p1db bench, tt, ss_cold, ff_hot), so P1dB is not set by the
cascode knee either, and no plausible slip in terda_bias, terda_input or terda_vc brings it under
7 dBm. The planted fault is now an input coupling slip that costs about 4 dB of gain, caught by
the project row model_gain, and the model bench searches the drive up to 16 dBm so that it still
finds the compression point of a path with less gain.

CI over 30 minutes
------------------

With the model, ACLR, logic and flow benches and the gate-level pd bench added, the CI run of
f52e239 took 29 minutes on a clean clone and a run of a573eb0, with the same benches, took
34.6 minutes because the machine ran every bench about 20 percent slower. Two benches were made
cheaper without changing what they measure. The oip3 tones moved from 697 and 703 MHz (1 MHz
bins, a 1 us record) to 696 and 702 MHz, which puts both tones and their third-order products on
6 MHz bins, so one 167 ns record after 200 ns of settling serves. OIP3 read 27.11, 24.53 and
28.61 dBm at tt, ss_cold and ff_hot against 27.10, 24.52 and 28.61 dBm before (hand runs with
signoff sim). The wakeup deck's largest step went from 10 to 20 ps, about 55 points a carrier
cycle, and the wake-up read 0.3020, 0.5058 and 0.2132 us against 0.3020, 0.5058 and 0.2132 us.
The post script's oip3 test now builds its signal on a grid of at most 10 ps, as the deck steps,
because the short record no longer averages away the interpolation error of a 25 ps grid.

The run of 85f12b9 with those changes still took 33 minutes on the same slow machine. Its last
6.5 minutes were the fault run of coupling_unit, which reran the whole model bench at every
corner two at a time, each run searching the drive up to 12 dBm. The model_gain row now reads
its figure from model_ac, a bench of the model fit's AC block runs alone, which gives the same
gain (15.112 dB at tt) in about 11 seconds a corner, and catches the slip at every corner
(11.1, 11.6 and 10.5 dB). The largest steps of the whole and ripple decks were doubled as
well, to 40 and 20 ps. The whole bench then read gain 15.196 and 15.324 dB, range 24.10 to
24.40 and 24.03 to 24.34 dB and en to target 0.883 and 0.911 us at tt and ss_cold, against
15.206 and 15.335 dB, 24.09 to 24.39 and 24.02 to 24.33 dB and 0.883 and 0.912 us before. The
ripple sidebands moved by at most 0.01 dB at the three corners.
The CI run of 1bd6c97 with all of these changes took 19 minutes on a clean clone (126 CPU
minutes), with the fault phase down from 6.5 to 1.9 minutes.

Common-mode oscillation behind the package
------------------------------------------

With the package of the fixture (1 nH and 0.1 Ohm on every pin, vss on two wires, 100 fF RF
pads) the macro oscillated in common mode near 4.1 GHz at code 4. The loop is the common-source
devices of both paths with their sources on the die's vss: the ground wires carry their
common-mode current, and the input wires, which the 100 Ohm termination does not load in common
mode, resonate with the gate capacitance, so the devices present a negative resistance to the
die's vss. The old kick bench could not see it, because it kicked the differential mode of a
symmetric circuit with one path down.

A first fix split the termination into two 50 Ohm halves with the centre tap on vss through
10 pF. It made every one-path case stable, but with both paths at code 4 the macro still
oscillated at every corner (2.9 V peak to peak on the drains at ff_hot with one vss wire, hand
run of the packaged kick bench, schematic blocks, extracted core). Gate resistors, larger
centre-tap capacitors and capacitors on the cascode gate lines did not help. Capacitance from the
gates to vss did, but costs as much gain differentially as it damps in common mode. The drains
were the place that responded: ``terda_damp`` puts 0.25 pF from each drain to a centre node with
40 Ohm to vss, which each drain sees differentially only as 0.25 pF, and a 25 pF supply decap
with 10 Ohm in series, which turns the vdd wire into a second, damped return. Both are in each
path. The packaged kick bench then read under 0.02 mV at 200 ns in every case at ss_cold and
ff_hot (hand runs of the stability bench, schematic blocks, extracted core).
The snubber costs about 1.1 dB of gain at 900 MHz (14.0 against 15.1 dB at code 4 at tt, gain
bench, schematic blocks) and the steps stay at 6.02 to 6.11 dB. The design review keeps the loop
worked through.

The supply decap draws about 1.3 mA while vdd ramps in 100 ns, which the startup bench counted
as a wrong state (4 at tt), because it read the whole RF current against 1 mA during the ramps.
The bench now reads the drain current there, where a conducting cell shows, and still holds the
whole RF current to 10 uA in power-down.

Bond wires on the sequencer's outputs
-------------------------------------

The first packaged fixture put a 1 nH wire on pd and the gain bits as well, which are nets from
the sequencer to the analog macro on the same die. Each wire rang near 70 GHz against the few
fF of a level-shifter input with a Q in the thousands, so the whole bench at tt still ran after
28 CPU minutes against 9.4 before the package (signoff sim, stopped by hand). Those nets now
pass through 1 Ohm without a wire, and the package keeps its wires on the chip's pins.

The package's cost
------------------

With ``terda_damp`` in each path the two paths' drains, which are joined, carried 0.5 pF each
to the snubber's centre node, and the cells' even-order current returned through the two vss
wires (0.5 nH). Against 697a321, the design before the package, the CI run of eba051b read P1dB
13.52 against 14.96 dBm, OIP3 25.07 against 27.1 dBm and code-4 gain at 900 MHz 14.28 against
15.1 dB at tt. The cells are pseudo-differential with no tail, so at 4 dBm of drive the vss wires
carried 9.8 mA at 1.8 GHz, which lands on the sources of the common-source devices.

The aims were code-4 gain at 900 MHz of at least 15.0 dB, P1dB of at least 14.5 dBm and OIP3 of
at least 26.5 dBm at tt, and function_gain of at least 13 dB at ss_lowv_hot. The attempts, each a
``signoff sim`` run at tt of the bench named (schematic blocks, extracted core):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain (dB)
     - P1dB (dBm)
     - OIP3 (dBm)
   * - eba051b, a snubber in each path, vss on two 1 nH wires
     - 14.28
     - 13.52
     - 25.07
   * - One snubber for the macro (0.25 pF, 40 Ohm), vss on four 0.5 nH down bonds to an
       exposed pad with k = 0.3 between every pair
     - 14.90
     - 14.42
     - 25.90
   * - Snubber cut to 0.2 pF with 60 Ohm
     - 15.02
     - 14.52
     - 25.99
   * - Six 0.45 nH down bonds, supply decap with 3 Ohm instead of 10 Ohm
     - 15.02
     - 14.67
     - 26.31
   * - The same in the CI run of 00048ef, with the core's vc shield, line hold-downs and wider
       output buses
     - 14.998
     - 14.66
     - 26.30

The stated package is now an exposed pad: the die's vss pads are down-bonded to it with six
0.45 nH wires, counted with a coupling of 0.3 between every pair (adjacent wires couple about
that much, distant ones less), and the pad reaches the board through 0.05 nH of vias, 0.24 nH in
all. The single 1 nH vss wire stays as the stability bench's margin case, and it sets the
snubber. With 0.15 pF and 40 to 100 Ohm that case still rang at 2.6 mV 20 ns after a
common-mode kick at tt, with 0.12 pF it oscillated, and 0.2 pF with 60 Ohm reads at most 0.002
mV there at tt, ss_cold and ff_hot. At the crossing sf_highv_cold (sf, 2.75 V, -40 C) the same case read
1.063 mV against the 1 mV of stability_early_cm (crossings run of 33a7092), while every case on
the down bonds read 0.081 mV or less. The ring had decayed to 0.001 mV at 200 ns.

The snubber's resistor sets that case more sharply than its capacitor. Hand runs of the one-wire
common-mode case alone at sf_highv_cold (the stability deck cut to that case, kit resistance at
the crossing's wcs corner) read 2.9 mV at 34 Ohm, 0.80 mV at 43, 0.61 mV at 47, 0.57 mV at 51,
1.06 mV at 60, 2.9 mV at 69 and 64 mV at 96 Ohm, and 1.27 V at 140 Ohm, where the loop is
close to oscillating. The resistor does not load the differential signal, so we cut it to 51
Ohm (rppd 10 by 1.71 um) at no cost in gain (code-4 gain at 900 MHz 14.998 dB at tt in the
CI runs of 00048ef and 6dfd5d4). The same case then read at most 0.005 mV at tt,
ss_cold, ff_hot and the six other crossings (hand runs), and the whole stability bench is rerun
at every corner in CI and at every crossing.

The gain aim is missed by 0.002 dB in the CI run, after the core's own changes took 0.02 dB.
function_gain at ss_lowv_hot read 13.01 dB on the third attempt (signoff sim of the crossings
configuration, whole deck at reltol 1e-4) and 12.97 dB in the crossings run of 33a7092, with the
core's changes and the whole deck at reltol 2e-4. The crossings run of d3065e9, with the whole
deck on the trapezoidal rule, which does not damp the carriers, reads 12.99 dB, so that aim is
missed by 0.007 dB.
OIP3 misses its aim by 0.2 dB, and the ground is what is left. The same oip3 deck with the vss
inductance set to 1 fH read 27.04 dBm (hand run at the snubber of the third attempt). The
supply decap gives the even-order current a second return through the vdd wire, so its series
resistor matters: 10, 3 and 1 Ohm read 26.15, 26.31 and 26.40 dBm. We kept 3 Ohm, which
leaves the 1 nH vdd wire and the 25 pF at a Q of about 2, because 1 Ohm leaves a supply
resonance near 1 GHz with a Q of 6. A 13 pF decap tuned with the vdd wire to 1.4 GHz read 26.21
dBm. The remaining ways to the aim are a ground with less inductance than a QFN exposed pad
gives, or a tail for the cells, which the architecture does not have.

Path model per side, behind the package
---------------------------------------

The held-drain run that the compression used to be fitted to had an ideal vss. The cells are
pseudo-differential without a tail, so the even-order current of each side returns through
the die's vss and the package's two vss wires, and the ground that bounces at twice the carrier
takes gain from both sides. The model's law acted on the differential current alone and could
not carry that, which is most of the 1.3 to 2.3 dB miss in the table above.

The model now gives each drain its own current, driven by its own input against the model's
vss pin:

.. code-block:: text

   i_side = knee(v_drain, i) * (idc + odd(v_in) + even(v_in))
   odd    = Rapp law with the cubic term, on 2 gm v_in, as before
   even   = cells * even_cell * v_in^2 / sqrt(1 + (v_in / even_limit)^2)
   knee   = tanh(v_drain / (knee_v + knee_r * i_side))

With the sides driven in antiphase and an ideal ground, the odd part gives exactly the old
differential law, and the even part leaves through vss. Four more things were needed to get
the package's effect right.

- The input termination is split at a centre tap that goes to vss through rin_cm and cin_cm,
  fitted to the path's common-mode input admittance at 1.8 GHz (about 18 - j13 Ohm at tt).
- The model's path keeps the passives of terda_path (snubber, supply decap and wire loads) and
  replaces only the four transistor blocks. The decap makes the vdd wire a second return for the
  even-order current. Without it the model lost 1.55 dB of held-drain transconductance at 4 dBm
  against the transistors' 0.91 dB, and with it 1.31 dB (hand runs at tt). cout, cout_off and
  gout are now what the transistor blocks add to the passives' own admittance.
- gm and isat follow the supply through a 111 ns pole (the vc filter, calculated). Applied at
  RF, the supply sensitivity turned the ground bounce into gain modulation, and the fit came out
  different with different defaults of gm_vdd and isat_vdd.
- The iref pin carries the 50 fF route of terda_bias. Without it the model's 15 dBm level at
  ff_hot stopped on its first step with 'timestep too small' at the iref bond wire.

All the block runs of the fit go through terda_package as bench.inc defines it, so a change of
the package or of where the snubber sits is picked up by the next run. The compression comes
from path 1 of the macro at code 4, path 2 down, with the board side of both drain wires held at
vdd. The closed-form fit of the odd and even parts leaves the package out, so the model is run in
the same packaged block and the targets (gain drop and second harmonic of the common drain
current) are moved by the difference, four rounds in all. The best round follows the
transistors' drops within 0.01 dB and their second harmonic within 0.3 dB at every corner.

The knee comes from a DC output characteristic of the same packaged block, both drain wires
swept together from 0.1 V to vdd, once at the bench's reference current (12 mA a side at tt)
and once with 233 uA added (35 mA a side). Above 1.5 V the current rises by about 1 percent a
volt, which is output conductance that gout already carries, so a straight line through that
part is divided out first. What is left is small where the drains swing at P1dB. At 35 mA the
current at 1.0 V is only 0.2 percent under the line, against 1.6 percent under its value at
vdd. The knee is fitted at tt as knee_v = 0.18 V and knee_r = 3.5 Ohm.

The comparison stays a prediction. Nothing is fitted to the 900 MHz fixture sweep. The model
is swept first at every integer level from -8 to 16 dBm. The transistors' sweep then starts on
the two levels about the model's compression point and steps until two levels 1 dB apart bracket
1 dB of compression, where the p1db bench's 1 dB steps bracket it too. It took 4 levels at each
corner and gave the p1db bench's own figures (13.521 dBm at tt as in run base_tt, 11.04 and
15.15 dBm at ss_cold and ff_hot as in the table above). OIP3 comes from the
oip3 bench's tones and record after 40 ns of settling instead of 200 ns. On the transistors at tt
it read 25.098 dBm against 25.069 dBm from the oip3 bench (run base_tt).

The attempts are listed below. Each ran ``signoff sim signoff/terda.toml model --corner CORNER
--samples 0 -j 1`` into its own run folder (not kept), one for each attempt and corner.
The model's figures come from the fitted model, the transistors' from the schematic with
terda_core extracted. The errors are model minus transistors, and model_agreement judges the
size of the P1dB error.

======= ======= ======= ========== =========== ========== ========== =======
Attempt Commit  Corner  Model P1dB Trans. P1dB P1dB error OIP3 error CPU min
======= ======= ======= ========== =========== ========== ========== =======
1       26ae919 tt      13.91 dBm  13.52 dBm   +0.39 dB   +0.13 dB   6.25
1       26ae919 ff_hot  15.74 dBm  15.15 dBm   +0.59 dB   +0.11 dB   6.63
2       d6ef6f0 tt      13.96 dBm  13.52 dBm   +0.44 dB   +0.05 dB   6.47
2       d6ef6f0 ss_cold 11.31 dBm  11.04 dBm   +0.26 dB   +0.23 dB   6.24
3       c3ecf42 tt      13.95 dBm  13.52 dBm   +0.43 dB   +0.15 dB   6.77
3       c3ecf42 ff_hot  stopped
4       1b5708e tt      13.95 dBm  13.52 dBm   +0.43 dB   +0.15 dB   6.77
4       1b5708e ss_cold 11.36 dBm  11.04 dBm   +0.32 dB   +0.43 dB   6.03
4       1b5708e ff_hot  15.76 dBm  15.15 dBm   +0.61 dB   +0.06 dB   6.89
======= ======= ======= ========== =========== ========== ========== =======

Attempt 3 stopped at ff_hot with 'timestep too small' in the model's sweep. Attempts 1 and 2
fitted with the supply sensitivity applied at RF. An ss_cold run of attempt 1
used the defaults of attempt 2 for its model runs, so it is left out. The previous bench took
9.3 CPU minutes at tt on the same machine (run base_tt of eba051b, whose model figures do not
count because the model was rebuilt while it ran), about 5 of them in the p1db deck and 2.8 in
the oip3 deck. Now the fit takes 3.1 to 3.6 CPU minutes a corner, the transistors' four P1dB
levels about 1.5 and their two-tone run about 1.6.

Attempt 4 meets model_agreement at tt, ss_cold and ff_hot. The model still reads P1dB 0.3 to
0.6 dB high, and its gain at code 4 is 0.22 to 0.24 dB under the transistors' at every corner
(14.05 against 14.28 dB at tt), as it was before this change (0.19 dB in run base_tt). With the
new law the aclr bench reads 62.8, 59.2 and 65.5 dBc at tt, ss_cold and ff_hot against 68.1,
63.3 and 71.5 dBc before (runs aclr_tt, aclr_ss_cold and aclr_ff_hot of 1b5708e), because the
ground bounce adds third order at back-off. The aclr bench runs the same fit, which takes it to
5.1 to 6.1 CPU minutes a corner.

Even-order fit at sf_highv_cold
-------------------------------

At the sf_highv_cold crossing (sf, 2.75 V, -40 C) the model and aclr benches stopped with
"even-order fit did not converge, 1.040 dB rms left", although every transistor run had
finished. There the second harmonic of the common drain current turns from square law to
linear over less drive than the even law's square root allows, so the law leaves 0.26 dB rms
on the measured harmonics, against 0.15 dB at tt. That alone is well inside the 1 dB limit.

The packaged rounds made it grow. Each round multiplied the last round's targets by the
transistors' harmonic over the model's. The model never follows the part of the targets that
the law cannot carry, so that part was added once more in every round, and the rms rose by the
first round's misfit each time. Replayed in Python on the saved records, the four rounds gave
0.26, 0.52, 0.78 and 1.04 dB at sf_highv_cold (run sf1) and 0.15, 0.31, 0.47 and 0.63 dB at tt
(run tt_old), where the bench reported the 0.63 dB of its best round. After the first round
the fitted scale and limit moved by about 1 percent at most, so only the rms figure ran away.

The targets of each round are now the measurements less what the package did to the last
round's law, that is, the model's packaged result against the closed form at the same
parameters. The gain drops are moved the same way. Where the law fits exactly, both updates
give the same targets. The even-order rms now stays at the first round's value (0.16 dB at tt,
0.26 dB at sf_highv_cold), and its 1 dB limit is unchanged.

Each run below is ``signoff sim signoff/terda.toml model --corner CORNER --samples 0 -j 1``
(signoff/crossings/terda.toml for sf_highv_cold) into its own run folder, which is not kept.
The errors are model minus transistors.

======== ======= ============= ========== ========== ======= ======================
Run      Commit  Corner        P1dB error OIP3 error CPU min Result
======== ======= ============= ========== ========== ======= ======================
sf1      c1270df sf_highv_cold                       3.0     stopped in the fit
sf2      c9919fe sf_highv_cold +0.84 dB   -0.04 dB   9.2     model_agreement met
tt_old   c1270df tt            +0.67 dB   +0.41 dB   7.5     model_agreement met
tt2      c9919fe tt            +0.67 dB   +0.41 dB   6.6     model_agreement met
ss2      c9919fe ss_cold       +0.52 dB   +0.46 dB   6.1     model_agreement met
ff2      c9919fe ff_hot        +0.77 dB   +0.21 dB   9.0     model_agreement met
======== ======= ============= ========== ========== ======= ======================

At tt the P1dB error moved from 0.671 to 0.669 dB on the same netlists (runs tt_old and tt2),
and ss_cold and ff_hot read 0.522 and 0.767 dB as in the last CI run. At sf_highv_cold the
model reads 17.51 dBm against the transistors' 16.68 dBm, close to the 0.84 dB of
ss_highv_cold. Its held-drain second harmonic is within 0.43 dB of the transistors' there,
against 0.26 to 0.29 dB at the three CI corners. The aclr bench at sf_highv_cold (``signoff sim signoff/crossings/terda.toml aclr
--corner sf_highv_cold --samples 0 -j 1``, run aclr_sf2 of c9919fe) reads 67.7 dBc in 4.9 CPU
minutes.

cg1 lifted by vc at ss_bcs_cold
-------------------------------

At the ss_bcs_cold crossing the startup bench counted 4 wrong states on commit eba051b: cg1 of
both paths reached 0.1028 V in the two cases that wake a path while the logic supply ramps
after the RF supply (``signoff sim signoff/crossings/terda.toml startup --corner ss_bcs_cold``).
Two things added up. While vc rises, the power-down clamps are already off and the line
driver's pull-down xdrn turns on only once latch_b has followed vc up through the 1 um load, so
a line whose bit is low sits on its hold capacitor alone. In the drawn core the vc row lines
and spine (cg0) also ran 0.4 um from those of cg1, which took 67 fF from vc against 5 to 8 fF
for the other lines. On the 0.55 pF of cg1, less at bcs, that is 0.1 V.

We fixed both. A vss line now runs between the vc and cg1 lines in every row, and a vss spine
between their spines up to the driver row's vss track. The vc row lines run only in the two
rows that hold a cg0 side and only as far as its slot. Beside a shield along every row they put
67 fF more on vc and slowed the wake-up at tt from 0.3029 to 0.3036 us. The shield keeps its
full length, because without it cg1 lost 27 fF and rose to 92.5 mV on a 100 ns RF ramp with the
logic supply at 0 (ss_bcs_cold). Each ``terda_ls`` has a 1 um hv NMOS
(xkeep) from its line to vss, gated by inb. It holds the line low whenever the bit is low and
the logic supply is up, and the fail-safe translator needs that supply before vc can rise, so
the line no longer waits for the latch. Coupling from vc to each line (``make extract``,
capacitance only):

======  ==================  ===========
Line    eba051b, fF         Now, fF
======  ==================  ===========
cg1     67.2                4.4
cg2     5.2                 4.5
cg3     6.0                 4.7
cg4     7.8                 5.1
======  ==================  ===========

The startup bench now counts 0 wrong states at ss_bcs_cold and at tt, and cg1 peaks at 1.7 mV
in the case that failed. xkeep also holds the low lines while the RF supply ramps after the
logic supply, where they now peak at 5 to 27 mV against 80 to 86 mV before (ss_bcs_cold). The
peaks of about 80 mV with the logic supply still at 0 are unchanged, because inb is then low
and the hold capacitors carry the lines as before.

Output row buses fed from one side
----------------------------------

The layout script sized its straps on the premise that the level above may meet the core on
one side only, but it checked each output row bus for half of its row's current, as if fed
from both ends. One row holds half the slots of one side, so fed from one end a row bus
carries 25.24 / 2 = 12.62 mA rms at ff_hot (p1db bench at P1dB, 25.23 mA on the new
layout in ``signoff run signoff/terda_core.toml``), which needs 6.31 um of
metal at 2 mA/um against the 3.8 um of Metal4 drawn. The vss row bus returns the same
current, not a quarter of the die's 42.6 mA, and its 8 um already covers it. Every row bus,
its cuts into the straps and the slot straps are now checked on that premise, and the script
writes each line of the arithmetic to magic.log:

=========================  =======  ========  ================================
Wire                       mA rms   Needed    Drawn
=========================  =======  ========  ================================
Output row bus             12.62    6.31 um   3.8 um Metal4 and 2.6 um Metal5
vss row bus                12.62    6.31 um   8.0 um Metal4
Output row to strap        12.62    32 Via4   56 Via4, 12 TopVia1 (10 needed)
vss row to strap           12.62    32 Via4   192 Via4, 54 TopVia1
Output strap               25.24    1.68 um   4.0 um TopMetal1
vss strap                  42.6     2.84 um   6.0 um TopMetal1
=========================  =======  ========  ================================

The Metal4 and Metal5 bars have the same sheet resistance and are tied by Via4 at every slot,
so they share the current by width. One 6.6 um Metal4 bus added 31 fF to each output and two
3.8 um bars 17 fF. With the narrower Metal5 bar and the shorter vc lines, outp comes to
310.9 fF against 307.5 fF on eba051b. The gain at tt reads 14.267 against 14.284 dB at 900 MHz
and code 4, and 16.605 against 16.614 dB at 500 MHz, with the steps at 6.021 to 6.115 dB as
before (gain bench, ``signoff sim signoff/terda.toml gain --corner tt`` on both commits). The
wake-up at tt reads 0.3033 against 0.3029 us (wakeup bench, same command). The row pitch went
from 19 to 21 um for the shield and the Metal5 bar, and the driver row from 46 to 51 um a block
for xkeep, so the cell is now 237.6 by 156.8 um, 37260 um2.

Gain lost in the source contacts
--------------------------------

The view with wire resistance read 0.40 dB less gain than the capacitance-only view at code 0
(-7.907 against -7.506 dB at 500 MHz, tt, commit eba051b), where the vss drop at code 4 cannot
be the cause. We ran the gain deck at code 0 and 500 MHz by hand on the netlist that ``signoff
sim signoff/terda_core_rc.toml gain`` wrote, with one class of wire resistors shorted at a time:

=======================================  ==========
Change to the netlist                     Gain, dB
=======================================  ==========
None                                      -7.907
Every resistor shorted                    -7.555
vss resistors shorted                     -7.580
NMOS sources on vss tied to the port      -7.580
MOS bodies tied to the port               -7.907
=======================================  ==========

The 0.05 dB left with every resistor shorted is the per-finger devices of that view. The rest
is degeneration of the common-source devices. A current driven into the vss resistor network
found 7.3 Ohm from each source column to the port, nearly all of it between the device
terminal and the Metal3 strap, and the script gave the sources only the two inner columns with three
Via2 each, so 3.7 Ohm a side. The sources now take the three other columns with five Via2
each, and the drains the two inner columns with two each (4 cuts for 1.58 mA). The view with
wire resistance reads -7.809 dB at code 0 against -7.513 dB with capacitance only (gain at tt,
``signoff run signoff/terda_core_rc.toml`` and ``signoff sim signoff/terda.toml``), a gap of
0.30 dB. Most of what is left is the generator's own contacts, Via1 and Metal1 and Metal2
columns, which the script does not draw and which Magic now extracts as 6.7 Ohm a column. At code 4 the view reads 16.073 against
15.989 dB at 500 MHz and 13.738 against 13.660 dB at 900 MHz, and its steps 5.929 to
6.015 dB. Its vss rises by 6.3 to 7.3 mV at code 4 over the three corners (ir_drop bench, same
run).

Buses behind the exposed pad
----------------------------

The exposed-pad ground raised P1dB at ff_hot from 15.15 to 16.01 dBm, so the drains carry more
current at the P1dB drive that sets every bus: 26.02 mA rms against 25.24 mA (p1db bench at
ff_hot, signoff sim on commit 04b7da2). From one side a row's output bus then carries 13.01 mA,
which needs 6.50 um of metal against the 6.4 um drawn, and each slot's lv drain carries 1.63 mA
through 4 Via2 cuts rated at 1.6 mA. The layout script stopped on the second. The Metal5 bar of
the output bus went from 2.6 to 3.0 um and the drain's two Via2 columns from 0.9 to 1.3 um, 6
cuts in all. DRC and LVS of terda_core pass (signoff run signoff/terda_core.toml --only drc,lvs).

pd bench at the crossings
-------------------------

The pd bench stopped with 'Timestep too small' at 85.3 ns at ff_wcs_hot, and at the cold
crossings it had not finished after 30 minutes (ss_bcs_cold: 17 CPU minutes and still inside
the first microsecond). With abstol 1e-10 the hot run finishes. At -40 C the nodes of the
powered-down blocks float on leakage, and a copy of the cold deck with reltol 1e-3 had reached
only 14 ns after 13 CPU minutes. 1 TOhm from every node to ground (rshunt) gives them a DC
path: ss_bcs_cold then finished in 8.8 CPU minutes (0.22 uA), and ff_wcs_hot read 3.133 uA
against 3.130 uA without the shunts, in 9.3 CPU minutes (signoff sim of the crossings
configuration).

The crossings run of 33a7092 then stopped at ff_lowv_hot (fast, 2.25 V, 85 C, 1.08 V logic)
with 'Timestep too small' at 260 ns, on a rising clock edge, at the same internal node of the
clock's input buffer (xin_clk.net1), and at fs_lowv_cold at 360 ns, also on a rising edge, at
an internal node of a sequencer cell (xseq.x0.net1). Both crossings stay open in
signoff/pending. Hand runs of
the failing deck with itl4 = 100 and with gmin = 1e-11 were started and stopped at 60 ns, before
the edge, to leave the cores to the crossings and CI runs, so neither is shown to help yet.

The failing deck, run by hand with ngspice from a copy of run.sp that prints the accepted points,
steps the same way at every clock edge. After the corner of the pulse it takes 100 ps and then 200
ps, while the clock is still under the buffers' threshold and nothing bends, and then it tries 382
ps, which would carry the whole clock tree through its switching in one step. Newton does not
converge there, and ngspice cuts the step by 8 and starts again from the last iterate of the failed
attempt, not from the last accepted point. At the earlier edges that 48 ps retry converged. At
260.3 ns at ff_lowv_hot the failed iterate gave NaN in the next solution, and every retry down to
5e-20 s solved to NaN again. The last point took 1212 iterations, which is 12 attempts of 101, and
at 360.3 ns at fs_lowv_cold it took the same. The node in the message is left from the first failed
attempt and points at no faulty cell. A copy that paused at 259 ns and then switched on ``set
ngdebug`` got past 260 ns, because the pause changed the steps, and stopped the same way at 310.3
ns at xin_rst.net1, a node that does not move. It reported "node clk is nan" only after the pause
(clk is simply the first node that is not held by a source). The initial operating point is the
all-zero one ahead of the supply ramps and plays no part.

ngspice raises any iteration limit under 100 to 100, so itl4 = 100 is what ran already. The PSP103
code of the kit's transistors uses its own fixed Gmin of 1e-15 S, so the gmin option does not reach
the kit cells. A shunt of 1 pS on every node cannot bound a failed iterate either, so the shunts
stay. A largest step on the tran line would have to stay near the 48 ps that converged for all of
the 1.3 us, about 27,000 points against about 4,700 now. We did not run those three.

The clock source now has 5 pF at its output. The 1 ns ramp reaches the input buffer rounded by 250
ps, the charge on the capacitor bends from the corner of the pulse on, and the truncation error
holds the steps to 7 to 120 ps through each edge, so no step crosses the threshold at once. At
ff_lowv_hot a hand copy took 19,833 Newton iterations for 4,680 points over 1.3 us, where the old
deck took 19,602 for 1,882 points up to 260 ns. The clock stays a 50 Ohm source with a real ramp,
and the input buffer regenerates its edge for the clock gate.

The runs below are ``signoff sim CONFIG pd --corner CORNER --samples 0 -j 1``, with the crossings
configuration at the two crossings and signoff/terda.toml at the CI corners, each into its own
run folder (not kept), once with the old deck and once with the 5 pF. CPU
minutes are the user time of each run.

=============  ===================  =======  =================  =======
Corner         ipd before, uA       CPU min  ipd with 5 pF, uA  CPU min
=============  ===================  =======  =================  =======
ff_lowv_hot    stopped at 260.3 ns  4.2      2.5367             9.8
fs_lowv_cold   stopped at 360.3 ns  4.9      0.23205            9.3
tt             0.30191              9.8      0.30515            9.5
ss_cold        0.22161              9.4      0.22163            9.5
ff_hot         3.1332               10.0     3.1370             9.8
=============  ===================  =======  =================  =======

The RF share and iref_pin_mv stay within 0.1 percent at the CI corners, and ipd moves by 0.01
percent at ss_cold, 0.12 percent at ff_hot and 1.07 percent at tt, all of it in the logic share.
The 1 percent at tt is the step error of the average on the clock edges, not a change of the clock.
A deck of the clock path alone at tt (the input buffer and the sequencer's clock gate,
written by hand and not kept) reads 0.24046 uA without and 0.24035 uA with the 5 pF when no step
exceeds 2 ps, and 0.24239 and 0.24503 uA with the bench's own steps. The stopped gated clock
(gated_clock_mv, about 1 mV) moves by up to 0.04 mV, and gain_max_mv stays under 5 uV.

The 5 pF was not enough. In the CI run of 61ef89b, where only the snubber's resistor had changed
in the circuit, the deck stopped at ff_hot with 'Timestep too small' at 385.6 ns at
xseq.x0.net1, again on a clock edge. Hand copies of that run.sp read the same stop without
change, stopped at 85.6 ns on the trapezoidal rule and at 60.7 ns with a largest step of 0.5
ns, and crept past 18 CPU minutes with trtol = 1 or with maxord = 1 before we stopped them.
With 0.1 fF from every node to ground (cshunt = 1e-16) the copy finished and read 3.141 uA,
and with 1 fF 3.197 uA, the extra in the logic share from charging the shunts on the clock
edges. We kept 0.1 fF, next to the cells' own femtofarads on every node. The deck with the 5 pF
and cshunt read (signoff sim, one run a corner): tt 0.3095 uA, ss_cold 0.2281 uA, ff_lowv_hot
2.5414 uA and fs_lowv_cold 0.2366 uA, 0.2 to 2.9 percent above the deck with the 5 pF alone,
all in the logic share. The crossings run names the result at every crossing.

CI over 30 minutes, again
-------------------------

The CI run of eba051b took 36.8 minutes (244 CPU minutes). The model bench then took 16 to 19 CPU
minutes a corner, because it reran the transistors' full p1db and oip3 decks. It now searches
the transistors' P1dB from the model's own compression point (4 levels instead of 13) and
settles its two tones for 40 ns, and takes 5.5 to 7.6 CPU minutes a corner. The stability bench
went from about 20 to 7.7 CPU minutes at tt, because the better damped loop lets the solver take
longer steps. The whole bench runs at reltol 2e-4 with its carriers from 450 ns (15.5 against
20.8 CPU minutes at tt). The RC view's gain bench went to two frequencies and back to three,
because ngspice's ac lin 2 gave one point.

The CI run of 00048ef with these changes still took 38.4 minutes on a clean clone (235 CPU
minutes, user and system time of the whole script). The exposed-pad ground and the model's
packaged fit cost time elsewhere: aclr now runs the packaged fit (4.0 to 4.8 CPU minutes a
corner), and the whole bench still takes about 15 CPU minutes a corner. Bringing the run under
30 minutes needs about 50 CPU minutes less. The largest single step left is the whole bench at
reltol 1e-3 (7.7 against 20.8 CPU minutes at tt), which read the code-4 gain 0.06 dB under the
reltol 1e-4 run. We did not take it, because function_gain at ss_lowv_hot sits within 0.01 dB
of its 13 dB design aim. The README gives each bench's budget beside its measured time.

CI over 30 minutes, a third time
--------------------------------

We cut CPU time in the benches without dropping a row, a corner, a kick case or a mismatch
sample. Each change was checked against the bench's own figures at the corner named (``signoff
sim``, schematic blocks with the extracted core):

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Figures against the old deck
     - CPU minutes
   * - whole deck on the trapezoidal rule at reltol 5e-4, KLU
     - gain 15.080 against 15.052 dB at tt (gear damped the carriers), range, target time and
       vc dip unchanged; ss_cold 15.177 against 15.148 dB
     - 6.1 against 12.4 at ss_cold
   * - p1db sweep ends at the first level with 1.5 dB of peak-to-peak compression, 10 ns of
       settling before each record instead of 20 ns, KLU
     - P1dB 14.650 against 14.659 dBm at tt, 12.171 against 12.172 at ss_cold, 15.998 against
       16.011 at ff_hot
     - 2.6 at tt and 2.3 at ss_cold, against 5.7 at ss_cold
   * - stress records after 10 ns of settling instead of 20 ns, KLU
     - vdg_peak_rated_v 3.5537 against 3.5539 V at ff_hot, 3.0555 against 3.0556 V at
       ss_cold
     - 2.6 at ss_cold against 4.8
   * - KLU in the oip3, ripple, wakeup and stability decks
     - oip3 23.963 dBm at ss_cold and ripple -66.09 and -104.60 dBc at tt, as before
     - about 12 percent less
   * - ``signoff run -j 9`` in .ci/run
     - signoff shares the jobs among the three faults of terda.toml, which now run their
       corners at once
     - faults 139 s against 215 s of wall time

KLU stays out of three kinds of deck. The startup deck's operating point at the supplies'
start failed with it at ss_bcs_cold, the pd deck crept and had not finished after 27 CPU
minutes at ff_lowv_hot, and the model's own decks stopped in their first picosecond at tt and
ss_cold (the path model's own runs, which keep the sparse solver). Two cuts did not hold. The
ripple deck on gear with its largest step at 40 ps read the
logic sideband at -88.8 against -104.6 dBc and missed ripple_logic_settled, and the model
bench with 10 ns of settling stopped with 'Timestep too small' in the model's own sweep at tt.

The CI run of 61ef89b on a clean clone with an empty HOME took 35.6 minutes (38.4 before): the
build and tests 2.2 minutes, the benches 30.9 and the faults 2.3. Its only failure was the pd
bench at ff_hot (pd bench at the crossings). The last run to end was the model bench at
ff_hot, which started 20.6 minutes in and took 10.3 minutes beside the aclr and stress runs. So the 30-minute aim is still
missed by about 6 minutes. What is left is the model bench (6 to 9 CPU minutes a corner, the
transistors' block runs for its fit most of it), the aclr bench, which repeats that fit, and
the RC view's gain bench (about 4.5 CPU minutes a corner at tt, 9 to 15 minutes of wall time
beside the other runs).

CI over 30 minutes, a fourth time
---------------------------------

The CI run of 8554499 on the project's CI machine took 1857 seconds (31 minutes), just over
the aim, and our own clean-clone run of 61ef89b took 35.6 minutes. Each configuration's
benches packed the cores well by then, so only less CPU could help. Two things had set the
cost. The RC view's operating points failed their first Newton attempt and went through
dynamic gmin stepping, which took three quarters of the gain deck's time. And gear at a
10 to 20 ps largest step held most transients to their step limit, so a tighter or looser
tolerance changed nothing (the wake-up deck on the trapezoidal rule at 20 ps took as long as
on gear).

We moved the transients that carry a steady carrier to the trapezoidal rule at a larger step.
Each change was read against the old deck at tt, one ngspice at a time on the machine with up
to five others, and then through ``signoff sim`` at tt:

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Change
     - Figures against the old deck (tt)
     - CPU seconds, new against old
   * - ripple: trapezoidal, 30 ps
     - rf sideband -66.10 against -66.08 dBc, logic sideband -105.8 against -104.6 dBc,
       record deltas 0.04 and 0.04 dB against 0.05 and 0.09 dB
     - 77 against 133
   * - wakeup: trapezoidal at reltol 5e-4, 40 ps
     - wake_us 0.302975 against 0.302976
     - 116 against 249
   * - p1db: trapezoidal, 20 ps
     - P1dB 14.669 against 14.650 dBm (gear damped the carrier), gain and drain figures
       within 0.01 dB
     - 129 against 174
   * - oip3: trapezoidal, 20 ps
     - OIP3 26.300 against 26.302 dBm, IM3 -65.496 dBc as before
     - 92 against 181
   * - stress: trapezoidal, 20 ps
     - vdg_peak_rated_v 3.3054 against 3.3049 V, tone levels within 0.006 dB
     - 104 against 170

Three further cuts did not hold or did not pay. The ripple deck on the trapezoidal rule at
40 ps read the rf sideband at -65.44 dBc, 0.65 dB off, with record deltas of 0.12 dB, so it
stays at 30 ps. The stability deck on the trapezoidal rule took 451 against 455 CPU seconds
with the same figures, so it stays on gear at 20 ps, where its ring is resolved. KLU in the
transistors' block runs of the model bench took 97 against 95 CPU seconds for the packaged
sweep, and the aclr bench's multitone on gear at 20 ps instead of 10 ps moved ACLR by 0.7 dB,
so both stay as they were. Together the kept changes take about 30 CPU minutes out of about 210 in a CI run.

The RC view's decks went straight to source stepping at first (``noopiter gminsteps=0``),
which read every gain within 0.0001 dB at tt in 56 against 231 CPU seconds. In the clean-clone
CI run of 2ea3309 source stepping failed at ss_cold, ngspice fell back to a transient
operating point and had not finished after 30 minutes, so terda_core_rc failed. Both decks are
back on ngspice's default order (Newton, then gmin stepping, then source stepping). That run
otherwise signed off terda.toml and terda_core.toml and took 33.6 minutes. The CI run of
ad64aeb on a clean clone, with the RC decks back, signed off all three configurations in 32.8
minutes, because the model bench at ff_hot still ends last (it started 17.6 minutes into the
benches and took 10.1).
The next cut is the model bench's transistor runs on the p1db bench's solver and step, which
was written but not run, so it is not in.
