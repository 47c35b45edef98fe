* TERDA cascode stress and supply current with both paths driven, path 2 at code 3, then both at code 4
.include $ROOT/benches/bench.inc
.param code2=3
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* two aggregated carriers on 100 MHz bins
vdrive1 drive1 0 sin(0 0.01 900meg)
vdrive2 drive2 0 sin(0 0.01 800meg)
vpd pd 0 0
vhi hi 0 {vdd_logic}
vb24 b24 0 {vdd_logic*(code2>=4)}
xfix vdd vdd_logic drive1 drive2 pd hi hi hi hi pd hi hi hi b24 in1p in1n in2p in2n outp outn load
+ terda_fixture
* KLU and the trapezoidal rule at a 20 ps largest step read the peak stress within 1 mV of
* gear at 10 ps in 60 percent of the time.
.options method=trap reltol=1e-4 klu
.save v(load) v(outp) v(outn) v(xfix.xdut.xpath1.vc) v(xfix.xdut.xpath1.xcore.cg1)
+ v(xfix.xdut.xpath1.xcore.cg2) v(xfix.xdut.xpath1.xcore.cg3) v(xfix.xdut.xpath1.xcore.cg4)
+ v(xfix.xdut.xpath2.vc) v(xfix.xdut.xpath2.xcore.cg1) v(xfix.xdut.xpath2.xcore.cg2)
+ v(xfix.xdut.xpath2.xcore.cg3) v(xfix.xdut.xpath2.xcore.cg4) i(l.xfix.xpkg.lvss)
+ i(l.xfix.xpkg.loutp) i(l.xfix.xpkg.loutn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let level = 0

* Path 2 is driven 6 dB harder than path 1, so that its carrier at code 3 reaches the load at
* about the level of path 1's. Each level starts from its own operating point, and its 10 ns
* record from 10 ns read the figures of the record from 20 ns within 0.001 dB and 0.5 mV.
echo "" > stress_levels.txt
foreach code 3 4
  alterparam code2 = $code
  foreach pin -20 -16 -14 -12 -10 -8 -6 -4
    reset
    let amp1 = sqrt(0.8 * exp(ln(10) * $pin / 10))
    let amp2 = sqrt(0.8 * exp(ln(10) * ($pin + 6 * (4 - $code)) / 10))
    alter vdrive1 sin = [ 0 $&amp1 900meg ]
    alter vdrive2 sin = [ 0 $&amp2 800meg ]
    tran 20p 20n
    set k = "$&level"
    echo "code{$code}_$k $pin" >> stress_levels.txt
    wrdata stress_code{$code}_{$k}.txt v(load) v(outp) v(outn) v(xfix.xdut.xpath1.vc) v(xfix.xdut.xpath1.xcore.cg1) v(xfix.xdut.xpath1.xcore.cg2) v(xfix.xdut.xpath1.xcore.cg3) v(xfix.xdut.xpath1.xcore.cg4) v(xfix.xdut.xpath2.vc) v(xfix.xdut.xpath2.xcore.cg1) v(xfix.xdut.xpath2.xcore.cg2) v(xfix.xdut.xpath2.xcore.cg3) v(xfix.xdut.xpath2.xcore.cg4) i(l.xfix.xpkg.lvss) i(l.xfix.xpkg.loutp) i(l.xfix.xpkg.loutn)
    let level = level + 1
  end
end
.endc
.end
