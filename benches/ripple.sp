* TERDA supply ripple sidebands, 20 mV at 10 MHz on each supply in turn, 0 dBm at 900 MHz
.include $ROOT/benches/bench.inc
.param ripple_rf=0 ripple_logic=0

* The cosine is switched on after the operating point, which is solved at the mean supply,
* because a SIN source with a phase starts the operating point at its peak.
bvdd vdd 0 v = {vdd} + ripple_rf * cos(2 * pi * 10e6 * (time - 1n)) * (time > 1n)
bvlogic vdd_logic 0 v = {vdd_logic} + ripple_logic * cos(2 * pi * 10e6 * (time - 1n)) * (time > 1n)

vdrive drive1 0 sin(0 0.1 900meg) ac 1
vquiet drive2 0 0
vpd1 pd1 0 0
vhi hi 0 {vdd_logic}
vlo lo 0 0
xfix vdd vdd_logic drive1 drive2 pd1 hi hi hi hi hi lo lo lo lo in1p in1n in2p in2n outp outn load
+ terda_fixture
* KLU and the trapezoidal rule at a 30 ps largest step read the supply sideband within 0.02 dB
* of gear at 20 ps in 60 percent of the time. A 40 ps step moves it, and gear at 40 ps lifts the
* logic sideband's floor.
.options method=trap reltol=1e-4 klu
.save v(load)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive for 0 dBm in 50 Ohm, from the small-signal gain
ac lin 1 900meg 900meg
let amp = sqrt(2 * 1e-3 * 50) / mag(v(load))
set amp = "$&amp"

alterparam ripple_rf=0.02
reset
alter vdrive sin = [ 0 $amp 900meg ]
tran 30p 250n 45n
wrdata ripple_rf.txt v(load)

alterparam ripple_rf=0
alterparam ripple_logic=0.02
reset
alter vdrive sin = [ 0 $amp 900meg ]
tran 30p 250n 45n
wrdata ripple_logic.txt v(load)
.endc
.end
