* TERDA vss drop across the drawn core, path 1 at code 4 without signal, path 2 powered down
.include $ROOT/benches/bench.inc
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vquiet1 drive1 0 0
vquiet2 drive2 0 0
vpd1 pd1 0 0
vhi hi 0 {vdd_logic}
vlo lo 0 0
xfix vdd vdd_logic drive1 drive2 pd1 hi hi hi hi hi lo lo lo lo in1p in1n in2p in2n outp outn load
+ terda_fixture
.control
set num_threads=1
set filetype=ascii

* ir_drop.py checks that cg4 sits at vc, so a latch left undecided by the operating point
* cannot pass for code 4
op
let iq = -i(vdd) * 1000
echo "iq_ma = $&iq"
write ir_drop_op.raw
.endc
.end
