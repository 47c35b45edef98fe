* shared bench elements

* levels above the core; a configuration that lists these cells drops the copies
.include $ROOT/spice/terda_analog.spice
.include $ROOT/spice/terda_path.spice
.include $ROOT/spice/terda_bias.spice
.include $ROOT/spice/terda_input.spice
.include $ROOT/spice/terda_vc.spice
.include $ROOT/spice/terda_damp.spice

* 4:1 output transformer, centre-tapped primary, Q = 30 at 700 MHz as a shunt loss
* (30 x 2 pi x 700 MHz x 100 nH = 13.2 kOhm across each winding)
.subckt terda_balun_open outp outn ct load
rs1 outp p1 0.5
rs2 ct p2 0.5
rs3 load s1 0.5
l1 p1 ct 100n
l2 p2 outn 100n
l3 s1 0 100n
k12 l1 l2 0.995
k13 l1 l3 0.995
k23 l2 l3 0.995
rq1 outp ct 13.2k
rq2 ct outn 13.2k
rq3 load 0 13.2k
cp outp 0 0.5p
cn outn 0 0.5p
.ends terda_balun_open

* the same with its 50 Ohm termination
.subckt terda_balun outp outn ct load
xopen outp outn ct load terda_balun_open
rload load 0 50
.ends terda_balun

* antiphase 50 Ohm sources; vd is the differential open-circuit voltage
.subckt terda_source inp inn drive
bp sp 0 v = 0.5 * v(drive)
bn sn 0 v = -0.5 * v(drive)
rp sp inp 50
rn sn inn 50
.ends terda_source

* logic input through a kit buffer on vdd_logic, 1 ns edges from the source
.subckt terda_logic in out vdd_logic vss
rsrc in a 50
xbuf out a vdd_logic vss sg13g2_buf_1
.ends terda_logic

* reference current, ideal 100 uA with 1 MOhm in parallel
.subckt terda_iref out
iref 0 out 100u
rpar out 0 1meg
.ends terda_iref

* Package: a bond wire of 1 nH and 0.1 Ohm on every pin of the chip and 100 fF from each RF
* pad to the die's vss. The die sits on the package's exposed pad, and its vss pads are down-bonded
* to it. The board-side pins come first, the die's pads second.
* vss_bonds down bonds in parallel, each vss_bond_l with coupling vss_bond_k between every pair,
* carry equal currents, so they act as one inductor of vss_bond_l (1 + (n - 1) k) / n. The exposed
* pad reaches the board's ground through its via array (vss_via_l). vss_one_wire = 1 puts vss on
* a single 1 nH wire instead, the stability bench's margin case.
.param vss_bonds = 6 vss_bond_l = 0.45n vss_bond_r = 0.05 vss_bond_k = 0.3 vss_via_l = 0.05n
.param vss_one_wire = 0
.subckt terda_package vdd vdd_logic vss in1p in1n in2p in2n outp outn iref1 iref2
+ pd1 g1_1 g1_2 g1_3 g1_4 pd2 g2_1 g2_2 g2_3 g2_4
+ die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1 die_iref2
+ die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
* ground, down bonds to the exposed pad and its vias
lvss vss wvss {vss_one_wire ? 1n : vss_via_l + vss_bond_l * (1 + (vss_bonds - 1) * vss_bond_k) / vss_bonds}
rvss wvss die_vss {vss_one_wire ? 0.1 : vss_bond_r / vss_bonds}

* supplies
lvdd vdd wvdd 1n
rvdd wvdd die_vdd 0.1
llogic vdd_logic wlogic 1n
rlogic wlogic die_logic 0.1

* RF pins with their pads
lin1p in1p win1p 1n
rin1p win1p die_in1p 0.1
cin1p die_in1p die_vss 100f
lin1n in1n win1n 1n
rin1n win1n die_in1n 0.1
cin1n die_in1n die_vss 100f
lin2p in2p win2p 1n
rin2p win2p die_in2p 0.1
cin2p die_in2p die_vss 100f
lin2n in2n win2n 1n
rin2n win2n die_in2n 0.1
cin2n die_in2n die_vss 100f
loutp outp woutp 1n
routp woutp die_outp 0.1
coutp die_outp die_vss 100f
loutn outn woutn 1n
routn woutn die_outn 0.1
coutn die_outn die_vss 100f

* reference pins
liref1 iref1 wiref1 1n
riref1 wiref1 die_iref1 0.1
liref2 iref2 wiref2 1n
riref2 wiref2 die_iref2 0.1

* pd and the gain bits come from the sequencer on the same die, so they pass without a bond
* wire. An inductor there would also ring at tens of GHz against the few fF of a level-shifter
* input and hold the solver to picosecond steps on every logic edge.
rpd1 pd1 die_pd1 1
rg11 g1_1 die_g1_1 1
rg12 g1_2 die_g1_2 1
rg13 g1_3 die_g1_3 1
rg14 g1_4 die_g1_4 1
rpd2 pd2 die_pd2 1
rg21 g2_1 die_g2_1 1
rg22 g2_2 die_g2_2 1
rg23 g2_3 die_g2_3 1
rg24 g2_4 die_g2_4 1
.ends terda_package

* whole macro behind its package, with one-path sources, kit logic buffers and the transformer
* b1x/b2x are the thermometer bits g4..g1 of path 1 and path 2
.subckt terda_fixture vdd vdd_logic drive1 drive2 pd1 b11 b12 b13 b14 pd2 b21 b22 b23 b24
+ in1p in1n in2p in2n outp outn load
xsrc1 in1p in1n drive1 terda_source
xsrc2 in2p in2n drive2 terda_source
xiref1 iref1 terda_iref
xiref2 iref2 terda_iref

xlpd1 pd1 pd1_buf vdd_logic 0 terda_logic
xl11 b11 g1_1 vdd_logic 0 terda_logic
xl12 b12 g1_2 vdd_logic 0 terda_logic
xl13 b13 g1_3 vdd_logic 0 terda_logic
xl14 b14 g1_4 vdd_logic 0 terda_logic
xlpd2 pd2 pd2_buf vdd_logic 0 terda_logic
xl21 b21 g2_1 vdd_logic 0 terda_logic
xl22 b22 g2_2 vdd_logic 0 terda_logic
xl23 b23 g2_3 vdd_logic 0 terda_logic
xl24 b24 g2_4 vdd_logic 0 terda_logic

* ammeter for the macro's own logic-supply current
vsense_logic vdd_logic dut_logic 0
xpkg vdd dut_logic 0 in1p in1n in2p in2n outp outn iref1 iref2
+ pd1_buf g1_1 g1_2 g1_3 g1_4 pd2_buf g2_1 g2_2 g2_3 g2_4
+ die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
+ terda_package
xdut die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
+ terda_analog
xbalun outp outn vdd load terda_balun
.ends terda_fixture
