* TERDA start-up, supplies ramped in both orders, path 1 released to code 4 after power-up
.include $ROOT/benches/bench.inc
.param ramp = 100n
.param rf_first = 1
.param pd_mode = 0
.param gap = 300n
.param rf_on = {rf_first ? 0 : ramp + gap}
.param logic_on = {rf_first ? ramp + gap : 0}
.param up = {2 * ramp + gap}
.param pd_high = {up + 100n}
.param release = {up + 700n}
vdd vdd 0 pwl(0 0 {rf_on} 0 {rf_on + ramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {logic_on} 0 {logic_on + ramp} {vdd_logic})

* sequencer outputs until path 1 is released to code 4
* pd_mode 0 is the sequencer's reset state, pd high from the start. In modes 1 and 2 the
* sequencer is not in reset yet while the logic supply ramps, and pd is low (1) or at half the
* logic supply (2) until pd_high.
bpd1 pd1 0 v = v(vdd_logic) * min(max((release - time) / 1n, 0), 1)
+ * ((pd_mode == 0) + (pd_mode > 0) * (0.5 * (pd_mode == 2) + (1 - 0.5 * (pd_mode == 2))
+ * min(max((time - pd_high) / 1n, 0), 1)))
bpd2 pd2 0 v = v(vdd_logic)
+ * ((pd_mode == 0) + (pd_mode > 0) * (0.5 * (pd_mode == 2) + (1 - 0.5 * (pd_mode == 2))
+ * min(max((time - pd_high) / 1n, 0), 1)))
bcode code1 0 v = v(vdd_logic) * min(max((time - release) / 1n, 0), 1)
vquiet1 drive1 0 0
vquiet2 drive2 0 0
vlo lo 0 0
xfix vdd vdd_logic drive1 drive2 pd1 code1 code1 code1 code1 pd2 lo lo lo lo in1p in1n in2p in2n
+ outp outn load terda_fixture
.options method=gear reltol=1e-4
.save i(vdd) v(vdd) v(xfix.xdut.xpath1.vc) v(xfix.xdut.xpath1.xcore.cg1) v(xfix.xdut.xpath1.xcore.cg2)
+ v(xfix.xdut.xpath1.xcore.cg3) v(xfix.xdut.xpath1.xcore.cg4) v(xfix.xdut.xpath2.vc)
+ v(xfix.xdut.xpath2.xcore.cg1) v(xfix.xdut.xpath2.xcore.cg2) v(xfix.xdut.xpath2.xcore.cg3)
+ v(xfix.xdut.xpath2.xcore.cg4) i(l.xfix.xpkg.loutp) i(l.xfix.xpkg.loutn)
.control
set num_threads=1
let wrong = 0

* Cases: 100 ns and 10 us ramps in both orders with pd high, then pd low and pd undefined
* while the logic supply ramps after the RF supply. Step checked against half the step:
* every peak within 2 mV and 3 uA, the same wrong states.
foreach case 1 2 3 4 5 6
  if $case = 1
    set order = 1
    set mode = 0
    set slope = 100n
  end
  if $case = 2
    set order = 0
    set mode = 0
    set slope = 100n
  end
  if $case = 3
    set order = 1
    set mode = 0
    set slope = 10u
  end
  if $case = 4
    set order = 0
    set mode = 0
    set slope = 10u
  end
  if $case = 5
    set order = 1
    set mode = 1
    set slope = 100n
  end
  if $case = 6
    set order = 1
    set mode = 2
    set slope = 100n
  end
  alterparam rf_first = $order
  alterparam pd_mode = $mode
  alterparam ramp = $slope
  reset

  * event times of this case, kept as strings because each tran starts a new plot
  let second = $slope + 300n
  let up = 2 * $slope + 300n
  let pd_high = up + 100n
  let release = up + 700n
  let hold = release - 20n
  let settled = pd_high
  if $mode > 0
    let settled = release - 200n
  end
  let window = release + 700n
  let stop = release + 800n
  set second = "$&second"
  set up = "$&up"
  set release = "$&release"
  set hold = "$&hold"
  set settled = "$&settled"
  set window = "$&window"
  set stop = "$&stop"
  if $case = 3 | $case = 4
    tran 10n $stop
  else
    tran 1n $stop
  end
  echo "case $case: rf_first $order, pd mode $mode, ramps $slope, logic and RF up at $up s"

  * first supply ramp and one supply up, the other still at 0
  * A conducting cell shows in the drain current, which the transformer feeds. 1 mA is two
  * thirds of one conducting cell and eight times the charging current of the drains on a
  * 100 ns ramp. The supply decap of terda_damp draws its own 1.3 mA on that ramp through the
  * vdd pin, which is why the drains are read here and not the whole RF current.
  let idrain = i(l.xfix.xpkg.loutp) + i(l.xfix.xpkg.loutn)
  meas tran idrain_top max idrain from=0 to=$second
  echo "case $case: drain current peak $&idrain_top A with one supply down"
  if idrain_top > 1e-3
    let wrong = wrong + 1
    echo "case $case wrong: drain current peak $&idrain_top A with one supply down"
  end
  foreach net xpath1.vc xpath1.xcore.cg1 xpath1.xcore.cg2 xpath1.xcore.cg3 xpath1.xcore.cg4 xpath2.vc xpath2.xcore.cg1 xpath2.xcore.cg2 xpath2.xcore.cg3 xpath2.xcore.cg4
    meas tran top max v(xfix.xdut.$net) from=0 to=$second
    echo "case $case: $net peak $&top V with one supply down"
    if top > 0.1
      let wrong = wrong + 1
      echo "case $case wrong: $net at $&top V with one supply down"
    end
  end

  * second ramp, both paths down (or, in modes 1 and 2, running at code 0 until pd rises)
  meas tran idrain_top max idrain from=$second to=$settled
  echo "case $case: drain current peak $&idrain_top A over the second ramp"
  if idrain_top > 1e-3 & $mode = 0
    let wrong = wrong + 1
    echo "case $case wrong: drain current peak $&idrain_top A over the second ramp"
  end
  foreach net xpath1.vc xpath2.vc
    meas tran top max v(xfix.xdut.$net) from=$second to=$settled
    echo "case $case: $net peak $&top V over the second ramp"
    if top > 0.1 & $mode = 0
      let wrong = wrong + 1
      echo "case $case wrong: $net at $&top V over the second ramp"
    end
  end
  foreach net xpath1.xcore.cg1 xpath1.xcore.cg2 xpath1.xcore.cg3 xpath1.xcore.cg4 xpath2.xcore.cg1 xpath2.xcore.cg2 xpath2.xcore.cg3 xpath2.xcore.cg4
    meas tran top max v(xfix.xdut.$net) from=$second to=$hold
    echo "case $case: $net peak $&top V over the second ramp and power-down"
    if top > 0.1
      let wrong = wrong + 1
      echo "case $case wrong: $net at $&top V with its gain bit low"
    end
  end

  * both up, both paths down before the release
  meas tran irf avg i(vdd) from=$settled to=$hold
  meas tran irf_low min i(vdd) from=$settled to=$hold
  echo "case $case: RF current $&irf A, peak $&irf_low A in power-down"
  if -irf > 10e-6
    let wrong = wrong + 1
    echo "case $case wrong: RF current $&irf A in power-down"
  end
  foreach net xpath1.vc xpath2.vc
    meas tran top max v(xfix.xdut.$net) from=$settled to=$hold
    if top > 0.1
      let wrong = wrong + 1
      echo "case $case wrong: $net at $&top V in power-down"
    end
  end

  * path 1 running at code 4, path 2 still down
  meas tran vc1 avg v(xfix.xdut.xpath1.vc) from=$window to=$stop
  let vc_expected = 0.66 * v(vdd)[length(v(vdd)) - 1]
  if abs(vc1 - vc_expected) > 0.05 * vc_expected
    let wrong = wrong + 1
    echo "case $case wrong: path 1 vc at $&vc1 V"
  end
  foreach net xpath1.xcore.cg1 xpath1.xcore.cg2 xpath1.xcore.cg3 xpath1.xcore.cg4
    meas tran line avg v(xfix.xdut.$net) from=$window to=$stop
    if abs(line - vc1) > 0.02
      let wrong = wrong + 1
      echo "case $case wrong: $net at $&line V, vc at $&vc1 V"
    end
  end
  foreach net xpath2.vc xpath2.xcore.cg4
    meas tran top max v(xfix.xdut.$net) from=$window to=$stop
    if top > 0.1
      let wrong = wrong + 1
      echo "case $case wrong: $net at $&top V with path 2 down"
    end
  end
  meas tran irf avg i(vdd) from=$window to=$stop
  if -irf < 10e-3
    let wrong = wrong + 1
    echo "case $case wrong: RF current $&irf A with path 1 running"
  end
end
echo "wrong_bits = $&wrong"
.endc
.end
