* TERDA wake-up, path 1 at code 4 released from power-down at 50 ns with a 900 MHz carrier
.include $ROOT/benches/bench.inc
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vdrive drive1 0 sin(0 0.1 900meg)
vquiet drive2 0 0
vpd1 pd1 0 pwl(0 {vdd_logic} 50n {vdd_logic} 51n 0)
vhi hi 0 {vdd_logic}
vlo lo 0 0
xfix vdd vdd_logic drive1 drive2 pd1 hi hi hi hi hi lo lo lo lo in1p in1n in2p in2n outp outn load
+ terda_fixture
* KLU and the trapezoidal rule at a 40 ps largest step read the wake-up time of gear at 20 ps
* in half the time.
.options method=trap reltol=5e-4 klu
.save v(load) v(xfix.pd1_buf) v(xfix.xdut.xpath1.gp) v(xfix.xdut.xpath1.gn) v(xfix.xdut.xpath1.vc)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 40p 1.1u
wrdata wakeup.txt v(load) v(xfix.pd1_buf)
meas tran gate_p max v(xfix.xdut.xpath1.gp)
meas tran gate_n max v(xfix.xdut.xpath1.gn)
meas tran gate_final avg v(xfix.xdut.xpath1.gp) from=1u to=1.1u
let peak = max(gate_p, gate_n)
echo "cs_gate_peak_v = $&peak"
echo "cs_gate_final_v = $&gate_final"
.endc
.end
