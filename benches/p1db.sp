* TERDA output P1dB at 900 MHz, path 1 at maximum gain, path 2 powered down
.include $ROOT/benches/bench.inc
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vdrive drive1 0 sin(0 0.01 900meg)
vquiet drive2 0 0
vpd1 pd1 0 0
vhi hi 0 {vdd_logic}
vlo lo 0 0
xfix vdd vdd_logic drive1 drive2 pd1 hi hi hi hi hi lo lo lo lo in1p in1n in2p in2n outp outn load
+ terda_fixture
* KLU and the trapezoidal rule at a 20 ps largest step read P1dB within 0.02 dB of gear at
* 10 ps in three quarters of the time, and gear damps the carrier.
.options method=trap reltol=1e-4 klu
.save i(vdd) v(load) v(outp) v(outn) v(xfix.xdut.xpath1.vc) v(xfix.xdut.xpath1.xcore.cg1)
+ v(xfix.xdut.xpath1.xcore.cg2) v(xfix.xdut.xpath1.xcore.cg3) v(xfix.xdut.xpath1.xcore.cg4)
+ v(xfix.xdut.xpath2.vc) v(xfix.xdut.xpath2.xcore.cg1) v(xfix.xdut.xpath2.xcore.cg2)
+ v(xfix.xdut.xpath2.xcore.cg3) v(xfix.xdut.xpath2.xcore.cg4)
+ v(xfix.xdut.xpath1.xcore.xgm_xcell15_midp) v(xfix.xdut.xpath1.xcore.xgm_xcell15_midn)
+ i(l.xfix.xpkg.lvss) i(l.xfix.xpkg.loutp) i(l.xfix.xpkg.loutn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let level = 0

* quiescent point
op
let iq = -i(vdd) * 1000
echo "iq_ma = $&iq"

* Every level starts from its own operating point. Without the reset a second tran started
* from the state the last one left behind, with outp near 0 and vc high.
* 2 dB steps up to the 3.6 V stress point, then 1 dB steps past compression at every corner.
* Step checked against 5 ps at tt: P1dB within 0.01 dB, peak drain-gate within 1 mV. The
* record from 10 ns read P1dB at most 0.013 dB under the record from 20 ns.
* The sweep ends at the first level whose peak-to-peak gain has dropped 1.5 dB. The tone's
* own drop trailed it by at most 0.25 dB near compression, so the post still finds a level
* past 1 dB.
echo "" > p1db_levels.txt
set small_gain = 0
foreach pin -30 -8 -6 -4 -2 0 1 2 3 4 5 6 7
  reset
  let amp = sqrt(0.8 * exp(ln(10) * $pin / 10))
  alter vdrive sin = [ 0 $&amp 900meg ]
  tran 20p 20n
  let record = time ge 10e-9
  let pp_gain = (vecmax(v(load) * record) - vecmin(v(load) * record)) / sqrt(3.2 * exp(ln(10) * $pin / 10))
  if $small_gain = 0
    set small_gain = "$&pp_gain"
  end
  let pp_drop = db($small_gain / pp_gain)
  set k = "$&level"
  echo "$k $pin" >> p1db_levels.txt
  let start = -i(vdd)[0] * 1000
  let outp_start = v(outp)[0]
  let vc_start = v(xfix.xdut.xpath1.vc)[0]
  echo "idd_start_ma = $&start"
  echo "level $k at $pin dBm starts with outp $&outp_start V, vc $&vc_start V"
  wrdata p1db_{$k}.txt v(load) v(outp) v(outn) v(xfix.xdut.xpath1.vc) v(xfix.xdut.xpath1.xcore.cg1) v(xfix.xdut.xpath1.xcore.cg2) v(xfix.xdut.xpath1.xcore.cg3) v(xfix.xdut.xpath1.xcore.cg4) v(xfix.xdut.xpath2.vc) v(xfix.xdut.xpath2.xcore.cg1) v(xfix.xdut.xpath2.xcore.cg2) v(xfix.xdut.xpath2.xcore.cg3) v(xfix.xdut.xpath2.xcore.cg4) v(xfix.xdut.xpath1.xcore.xgm_xcell15_midp) v(xfix.xdut.xpath1.xcore.xgm_xcell15_midn) i(l.xfix.xpkg.lvss) i(l.xfix.xpkg.loutp) i(l.xfix.xpkg.loutn)
  let level = level + 1
  if pp_drop >= 1.5
    echo "sweep ends at $pin dBm, peak-to-peak gain down $&pp_drop dB"
    break
  end
end
.endc
.end
