* TERDA stability behind the package, differential and common-mode kicks, one and both paths
.include $ROOT/benches/bench.inc
.param code1=4 code2=0 down2=1 kick_sign=1
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* path 1 at code1, path 2 at code2 or powered down
vquiet1 drive1 0 0
vquiet2 drive2 0 0
vpd1 pd1 0 0
vb11 b11 0 {vdd_logic*(code1>=1)}
vb12 b12 0 {vdd_logic*(code1>=2)}
vb13 b13 0 {vdd_logic*(code1>=3)}
vb14 b14 0 {vdd_logic*(code1>=4)}
vpd2 pd2 0 {vdd_logic*down2}
vb21 b21 0 {vdd_logic*(code2>=1)}
vb22 b22 0 {vdd_logic*(code2>=2)}
vb23 b23 0 {vdd_logic*(code2>=3)}
vb24 b24 0 {vdd_logic*(code2>=4)}
xfix vdd vdd_logic drive1 drive2 pd1 b11 b12 b13 b14 pd2 b21 b22 b23 b24 in1p in1n in2p in2n
+ outp outn load terda_fixture

* Kick: 8 mA for 0.1 ns with 50 ps edges into each of path 1's board pins, in phase for the
* common mode (kick_sign 1) or in antiphase for the differential mode (-1). Against the 50 Ohm
* sources that is about 0.4 V, short enough to reach past 5 GHz.
ikickp 0 in1p pwl(0 0 20n 0 20.05n 8m 20.15n 8m 20.2n 0)
ikickn 0 in1n pwl(0 0 20n 0 20.05n {8m*kick_sign} 20.15n {8m*kick_sign} 20.2n 0)

* KLU reads the same waveforms as the sparse solver in about 12 percent less time
.options method=gear reltol=1e-4 klu
.save v(outp) v(outn) v(xfix.die_outp) v(xfix.die_outn) v(xfix.xdut.xpath1.gp) v(xfix.xdut.xpath1.gn)
+ v(xfix.die_vss)
.control
set num_threads=1

* cases: path 1 code, path 2 code, path 2 down, one vss wire, common-mode kick
let case_code1 = vector(10)
let case_code2 = vector(10)
let case_down2 = vector(10)
let case_margin = vector(10)
let case_cm = vector(10)
compose case_code1 values 0 0 4 4 4 4 4 4 4 4
compose case_code2 values 0 0 0 0 4 4 0 0 4 4
compose case_down2 values 1 1 1 1 0 0 0 0 0 0
compose case_margin values 0 0 0 0 0 0 0 0 1 1
compose case_cm values 0 1 0 1 0 1 0 1 0 1
let index = 0
while index < 10
  let c1 = case_code1[index]
  let c2 = case_code2[index]
  let down = case_down2[index]
  let margin = case_margin[index]
  let sign = 2 * case_cm[index] - 1
  alterparam code1 = $&c1
  alterparam code2 = $&c2
  alterparam down2 = $&down
  alterparam vss_one_wire = $&margin
  alterparam kick_sign = $&sign
  reset
  tran 20p 270n
  let dm = v(outp) - v(outn)
  let cm = (v(xfix.die_outp) + v(xfix.die_outn)) / 2
  let gate = (v(xfix.xdut.xpath1.gp) + v(xfix.xdut.xpath1.gn)) / 2
  meas tran kick_top max cm from=20n to=30n
  meas tran kick_bottom min cm from=20n to=30n
  meas tran early_dm_top max dm from=40n to=42n
  meas tran early_dm_bottom min dm from=40n to=42n
  meas tran early_cm_top max cm from=40n to=42n
  meas tran early_cm_bottom min cm from=40n to=42n
  meas tran ring_top max dm from=220n to=270n
  meas tran ring_bottom min dm from=220n to=270n
  meas tran ring_cm_top max cm from=220n to=270n
  meas tran ring_cm_bottom min cm from=220n to=270n
  meas tran ring_gate_top max gate from=220n to=270n
  meas tran ring_gate_bottom min gate from=220n to=270n
  let kick = (kick_top - kick_bottom) * 1000
  let early_dm = (early_dm_top - early_dm_bottom) * 1000
  let early_cm = (early_cm_top - early_cm_bottom) * 1000
  let ring = (ring_top - ring_bottom) * 1000
  let ring_cm = (ring_cm_top - ring_cm_bottom) * 1000
  let ring_gate = (ring_gate_top - ring_gate_bottom) * 1000
  echo "case: path 1 code $&c1, path 2 code $&c2 down $&down, vss on one wire $&margin, kick sign $&sign, drain common mode $&kick mV in the kick"
  echo "ring_mv = $&ring"
  echo "ring_cm_mv = $&ring_cm"
  echo "ring_gate_mv = $&ring_gate"
  echo "early_dm_mv = $&early_dm"
  echo "early_cm_mv = $&early_cm"
  let index = index + 1
end
.endc
.end
