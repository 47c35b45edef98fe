* TERDA whole macro, both paths with the sequencer RTL, 500 MHz on path 1 and 900 MHz on path 2
.include $ROOT/benches/bench.inc
.include $ROOT/benches/sequencer_cosim.inc
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* 20 MHz clock and control through 50 Ohm with 1 ns edges
* The co-simulated outputs are 0 in the operating point, so both paths start running. Reset
* raises pd at once and the sequencer's own power-down hold keeps it high for 8 clocks after
* reset, so both paths are down before en rises at 500 ns at every corner.
vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 24n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd_logic})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 500n 0 501n {vdd_logic})
ren en_src en 50
vtarget target_src 0 pwl(0 {vdd_logic} 1800n {vdd_logic} 1801n 0)
rtarget target_src target2 50
vlo lo 0 0

* sequencer, both paths from one enable and one target (code 4, then 0)
xseq clk rst_n en en lo lo target2 lo lo target2
+ pd1 g1_1 g1_2 g1_3 g1_4 pd2 g2_1 g2_2 g2_3 g2_4 ready vdd_logic 0 terda_sequencer_cosim

* carriers from 450 ns, before en, and reference currents
* Both paths are down until en, so the carriers would only hold the solver to small steps.
vcarrier1 drive1 0 sin(0 0.05 500meg 450n)
vcarrier2 drive2 0 sin(0 0.05 900meg 450n)
xsrc1 in1p in1n drive1 terda_source
xsrc2 in2p in2n drive2 terda_source
xiref1 iref1 terda_iref
xiref2 iref2 terda_iref

xpkg vdd vdd_logic 0 in1p in1n in2p in2n outp outn iref1 iref2
+ pd1 g1_1 g1_2 g1_3 g1_4 pd2 g2_1 g2_2 g2_3 g2_4
+ die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
+ terda_package
xdut die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
+ terda_analog
xbalun outp outn vdd load terda_balun

* Gear damps the carriers at these steps and read the gain low (reltol 2e-4 read 0.016 dB under
* 1e-4 at tt). The trapezoidal rule does not damp them: at reltol 5e-4 it read 15.080 dB against
* 15.052 dB for gear at 2e-4, with range, target time and vc dip unchanged, in 63 percent of
* the time points. KLU reads the same waveforms as the sparse solver in about 12 percent less
* time.
.options method=trap reltol=5e-4 klu
.save v(outp) v(outn) v(in1p) v(in1n) v(in2p) v(in2n) v(en) v(pd1) v(pd2) v(xdut.xpath1.vc)
+ v(xdut.xpath2.vc) v(ready) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Walk up to code 4 from en, code 4 record two vc time constants after the last step,
* then the target drops to 0 at 1.8 us and the code 0 record follows the walk down.
* The 40 ps step was checked against 20 ps at tt and ss_cold: gain and range within 0.02 dB,
* vc dip within 0.01 mV, times within 1 ns.
echo "walk 1.19e-6" > whole_times.txt
echo "t4 1.75e-6" >> whole_times.txt
echo "t0 2.39e-6" >> whole_times.txt
tran 40p 2.4u
let idd_start = -i(vdd)[0] * 1000
echo "both paths running in the operating point, RF supply $&idd_start mA"
wrdata whole.txt v(outp,outn) v(in1p,in1n) v(in2p,in2n) v(en) v(pd1) v(pd2) v(xdut.xpath1.vc) v(xdut.xpath2.vc) v(ready)
let half = v(en)[length(v(en)) - 1] / 2
set half = "$&half"
meas tran ready_time when v(ready)=$half rise=1
let ready_us = ready_time * 1e6
echo "ready_us = $&ready_us"
.endc
.end
