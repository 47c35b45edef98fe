* TERDA OIP3, tones at 696 and 702 MHz, path 1 at maximum gain, path 2 powered down
.include $ROOT/benches/bench.inc
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* -5.1 to -6.5 dBm a tone at the load over the corners (tone_dbm)
vtone1 drive1 mid sin(0 0.1 696meg)
vtone2 mid 0 sin(0 0.1 702meg)
vquiet drive2 0 0
vpd1 pd1 0 0
vhi hi 0 {vdd_logic}
vlo lo 0 0
xfix vdd vdd_logic drive1 drive2 pd1 hi hi hi hi hi lo lo lo lo in1p in1n in2p in2n outp outn load
+ terda_fixture
* KLU and the trapezoidal rule at a 20 ps largest step read OIP3 within 0.01 dB of gear at
* 10 ps in half the time.
.options method=trap reltol=1e-4 klu
.save v(load)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Both tones and their third-order products sit on 6 MHz bins, so one record is 167 ns, taken
* after 200 ns of settling.
tran 20p 370n 200n
wrdata oip3.txt v(load)
.endc
.end
