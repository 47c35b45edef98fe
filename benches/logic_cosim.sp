* TERDA sequencer RTL in d_cosim driving the Verilog-A path model, 900 MHz carrier
* benches/logic.py fills in the header, the cells, the compiled model and the root.
.control
pre_osdi ${OSDI}
.endc
.include ${HEADER}
.include ${NETLIST}
.include ${ROOT}/benches/bench.inc
.include sequencer_cosim.inc

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* 20 MHz clock and control through 50 Ohm with 1 ns edges
* Reset and the sequencer's power-down hold keep pd high until en rises at 500 ns. en falls at
* 1715 ns, between two measuring windows, and the run ends 0.3 us into power-down, five times
* the model's wake-up time constant.
vclk clk_src 0 pulse(0 {vdd_logic} 10n 1n 1n 24n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd_logic})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 500n 0 501n {vdd_logic} 1715n {vdd_logic} 1716n 0)
ren en_src en 50
vtarget target_src 0 {vdd_logic}
rtarget target_src target 50
vlo lo 0 0

* path 1 only, target 4
xseq clk rst_n en lo lo lo target lo lo lo
+ pd1 g1_1 g1_2 g1_3 g1_4 pd2 g2_1 g2_2 g2_3 g2_4 ready vdd_logic 0 terda_sequencer_cosim

vcarrier drive 0 sin(0 0.05 900meg)
xsrc inp inn drive terda_source
xiref iref terda_iref

.model terda_path_default terda_path_model
npath vdd vdd_logic 0 inp inn outp outn iref pd1 g1_1 g1_2 g1_3 g1_4 terda_path_default
xbalun outp outn vdd load terda_balun

.options method=gear reltol=1e-4
.save v(load) v(clk) v(en) v(pd1) v(g1_1) v(g1_2) v(g1_3) v(g1_4) v(ready) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 22 steps a carrier cycle at most
tran 50p 2.0u
let idd_start = -i(vdd)[0] * 1000
let pd_start = v(pd1)[0]
echo "operating point: RF supply $&idd_start mA, pd1 $&pd_start V"
wrdata logic_cosim.txt v(load) v(clk) v(pd1) v(g1_1) v(g1_2) v(g1_3) v(g1_4)
.endc
.end
