* TERDA power-down current, both paths down with the sequencer clock running
.include $ROOT/benches/bench.inc
.include $ROOT/build/flow/terda_sequencer_gates.spice
* Both supplies ramp up in 20 ns, so the operating point is the one at 0 V and every latch of
* the sequencer settles on the ramp. With the supplies on from the start, the routed sequencer
* had no operating point at sf and -40 C. Reset is released 20 ns after the ramps.
vdd vdd 0 pwl(0 0 1n 0 21n {vdd})
vlogic vdd_logic 0 pwl(0 0 1n 0 21n {vdd_logic})

* 20 MHz clock from 50 Ohm and 5 pF with 1 ns edges, reset released, both enables low
vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 24n 50n)
rclk clk_src clk 50
* Keep the 5 pF. It rounds each edge (250 ps), so the solver shortens its steps before the clock
* buffers switch. On the bare ramp it tried one 382 ps step across their threshold, and the
* retries from that failed step gave NaN until 'Timestep too small' at two crossings.
cclk clk 0 5p
vrst rst_src 0 pwl(0 0 40n 0 41n {vdd_logic})
rrst rst_src rst_n 50
vlo lo 0 0

* sequencer inputs through kit buffers on the bench's logic supply
xin_clk clk_b clk vdd_logic 0 sg13g2_buf_1
xin_rst rst_n_b rst_n vdd_logic 0 sg13g2_buf_1
xin_en1 en1_b lo vdd_logic 0 sg13g2_buf_1
xin_en2 en2_b lo vdd_logic 0 sg13g2_buf_1
xin_t10 t1_0_b lo vdd_logic 0 sg13g2_buf_1
xin_t11 t1_1_b lo vdd_logic 0 sg13g2_buf_1
xin_t12 t1_2_b lo vdd_logic 0 sg13g2_buf_1
xin_t20 t2_0_b lo vdd_logic 0 sg13g2_buf_1
xin_t21 t2_1_b lo vdd_logic 0 sg13g2_buf_1
xin_t22 t2_2_b lo vdd_logic 0 sg13g2_buf_1

* Sequencer as its routed kit cells, supplied through the logic ammeter so that its
* leakage and clock power count. RTL bit g1[0] drives the macro's g1_1.
xseq clk_b rst_n_b en1_b en2_b t1_2_b t1_1_b t1_0_b t2_2_b t2_1_b t2_0_b
+ pd1 g1_4 g1_3 g1_2 g1_1 pd2 g2_4 g2_3 g2_2 g2_1 ready dut_logic 0 terda_sequencer_gates

* inputs quiet, reference currents connected
vquiet1 drive1 0 0
vquiet2 drive2 0 0
xsrc1 in1p in1n drive1 terda_source
xsrc2 in2p in2n drive2 terda_source
xiref1 iref1 terda_iref
xiref2 iref2 terda_iref

* ammeters for the macro's own supply pins
vsense_rf vdd dut_vdd 0
vsense_tap vdd tap 0
vsense_logic vdd_logic dut_logic 0
xpkg dut_vdd dut_logic 0 in1p in1n in2p in2n outp outn iref1 iref2
+ pd1 g1_1 g1_2 g1_3 g1_4 pd2 g2_1 g2_2 g2_3 g2_4
+ die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
+ terda_package
xdut die_vdd die_logic die_vss die_in1p die_in1n die_in2p die_in2n die_outp die_outn die_iref1
+ die_iref2 die_pd1 die_g1_1 die_g1_2 die_g1_3 die_g1_4 die_pd2 die_g2_1 die_g2_2 die_g2_3 die_g2_4
+ terda_analog
xbalun outp outn tap load terda_balun

* At -40 C the nodes of the powered-down blocks float on leakage, and the solver crept through
* the supply ramp in steps of picoseconds. 1 TOhm from every node to ground gives them a DC path;
* it adds at most a few nA to the supply currents, against microamperes read.
* 0.1 fF from every node to ground (cshunt) keeps the solver from stepping across a cell's
* switching in one step. Without it a failed step on a clock edge left NaN behind, and the run
* stopped with 'Timestep too small' at corners that a change elsewhere in the macro reshuffled.
.options method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12 cshunt=1e-16
.control
set num_threads=1

* pdraw recharges through 750 kOhm after reset, so the current is read after 1 us. The
* solver still steps finely on the clock edges, and 5 ns between them read the same currents
* as 1 ns (within 0.1 percent) in three quarters of the time.
tran 5n 1.3u
meas tran irf avg i(vsense_rf) from=1u to=1.3u
meas tran itap avg i(vsense_tap) from=1u to=1.3u
meas tran ilogic avg i(vsense_logic) from=1u to=1.3u
meas tran viref1 avg v(iref1) from=1u to=1.3u
meas tran viref2 avg v(iref2) from=1u to=1.3u

* The gated clock runs through reset and the power-down hold, and must then stop
meas tran gclk_hold_max max v(xseq.gated_clk) from=100n to=300n
meas tran gclk_hold_min min v(xseq.gated_clk) from=100n to=300n
meas tran gclk_max max v(xseq.gated_clk) from=1u to=1.3u
meas tran gclk_min min v(xseq.gated_clk) from=1u to=1.3u

* both paths held down
meas tran pd1_min min v(pd1) from=1u to=1.3u
meas tran pd2_min min v(pd2) from=1u to=1.3u
let gains = max(max(max(v(g1_1), v(g1_2)), max(v(g1_3), v(g1_4))), max(max(v(g2_1), v(g2_2)), max(v(g2_3), v(g2_4))))
meas tran gain_max max gains from=1u to=1.3u

let total = (irf + itap + ilogic) * 1e6
let rf = (irf + itap) * 1e6
let logic = ilogic * 1e6
let iref_pin = max(viref1, viref2) * 1000
let pd_low = min(pd1_min, pd2_min)
let gclk_hold = (gclk_hold_max - gclk_hold_min) * 1000
let gclk_swing = (gclk_max - gclk_min) * 1000
let gain_high = gain_max * 1000
echo "ipd_ua = $&total"
echo "ipd_rf_ua = $&rf"
echo "ipd_logic_ua = $&logic"
echo "iref_pin_mv = $&iref_pin"
echo "pd_min_v = $&pd_low"
echo "gain_max_mv = $&gain_high"
echo "gated_clock_hold_mv = $&gclk_hold"
echo "gated_clock_mv = $&gclk_swing"
.endc
.end
