* shared bench elements

* levels above the core; a configuration that lists these cells drops the copies
.include $ROOT/spice/terda_analog.spice
.include $ROOT/spice/terda_path.spice
.include $ROOT/spice/terda_bias.spice
.include $ROOT/spice/terda_input.spice
.include $ROOT/spice/terda_vc.spice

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

* whole macro with one-path sources, kit logic buffers and the transformer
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
xdut vdd dut_logic 0 in1p in1n in2p in2n outp outn iref1 iref2
+ pd1_buf g1_1 g1_2 g1_3 g1_4 pd2_buf g2_1 g2_2 g2_3 g2_4 terda_analog
xbalun outp outn vdd load terda_balun
.ends terda_fixture
