* TERDA two-port stability factor, path 1 from the input pins to the 50 Ohm side of the transformer, path 2 powered down
.include $ROOT/benches/bench.inc
.param code=0


vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vquiet drive2 0 0
vpd1 pd1 0 0
vb1 b1 0 {vdd_logic*(code>=1)}
vb2 b2 0 {vdd_logic*(code>=2)}
vb3 b3 0 {vdd_logic*(code>=3)}
vb4 b4 0 {vdd_logic*(code>=4)}
vpd2 pd2 0 {vdd_logic}
vlo lo 0 0

* the fixture's parts, with ports in place of the path 1 sources and the load resistor
xsrc2 in2p in2n drive2 terda_source
xiref1 iref1 terda_iref
xiref2 iref2 terda_iref
xlpd1 pd1 pd1_buf vdd_logic 0 terda_logic
xl11 b1 g1_1 vdd_logic 0 terda_logic
xl12 b2 g1_2 vdd_logic 0 terda_logic
xl13 b3 g1_3 vdd_logic 0 terda_logic
xl14 b4 g1_4 vdd_logic 0 terda_logic
xlpd2 pd2 pd2_buf vdd_logic 0 terda_logic
xl21 lo g2_1 vdd_logic 0 terda_logic
xl22 lo g2_2 vdd_logic 0 terda_logic
xl23 lo g2_3 vdd_logic 0 terda_logic
xl24 lo g2_4 vdd_logic 0 terda_logic
xpkg vdd vdd_logic 0 in1p in1n in2p in2n outp outn iref1 iref2
+ pd1_buf g1_1 g1_2 g1_3 g1_4 pd2_buf g2_1 g2_2 g2_3 g2_4
+ die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
+ terda_package
xdut die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
+ terda_analog
xbalun outp outn vdd load terda_balun_open

* Single-ended 50 Ohm ports on both input pins terminate the common mode as the bench's
* two sources do. post.py folds ports 1 and 2 into one differential 100 Ohm port.
vport1 in1p 0 dc 0 ac 1 portnum 1 z0 50
vport2 in1n 0 dc 0 ac 0 portnum 2 z0 50
vport3 load 0 dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 4
  alterparam code=$code
  reset

  * operating point that the S-parameters are taken at
  op
  let iq = -i(vdd) * 1000
  let vc = v(xdut.xpath1.vc)
  let cg1 = v(xdut.xpath1.xcore.cg1)
  let cg4 = v(xdut.xpath1.xcore.cg4)
  let vc_idle = v(xdut.xpath2.vc)
  echo "iq_ma_code$code = $&iq"
  echo "vc_v_code$code = $&vc"
  echo "cg1_v_code$code = $&cg1"
  echo "cg4_v_code$code = $&cg4"
  echo "vc_idle_v_code$code = $&vc_idle"

  sp dec 20 10meg 10g
  wrdata mu_code{$code}.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
end
.endc
.end
