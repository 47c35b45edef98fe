* TERDA gain steps on the core with its wire resistance, path 1 at 500 and 900 MHz only
.include $ROOT/benches/bench.inc
.param code=0
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vdrive drive1 0 dc 0 ac 1
vquiet drive2 0 0
vpd1 pd1 0 0
vb1 b1 0 {vdd_logic*(code>=1)}
vb2 b2 0 {vdd_logic*(code>=2)}
vb3 b3 0 {vdd_logic*(code>=3)}
vb4 b4 0 {vdd_logic*(code>=4)}
vpd2 pd2 0 {vdd_logic}
vlo lo 0 0
xfix vdd vdd_logic drive1 drive2 pd1 b1 b2 b3 b4 pd2 lo lo lo lo in1p in1n in2p in2n outp outn load
+ terda_fixture
.control
set num_threads=1

* Two frequencies only: each AC point of the unmerged RC core costs a solve of some 1000 devices.
foreach code 0 1 2 3 4
  alterparam code=$code
  reset
  ac lin 3 500meg 900meg
  let response = db(v(outp, outn) / v(in1p, in1n))
  let low = response[0]
  let high = response[2]
  set low$code = "$&low"
  set high$code = "$&high"
  echo "gain_500_code$code = $&low"
  echo "gain_900_code$code = $&high"
end
let step = $low1 - $low0
echo "step_db = $&step"
let step = $low2 - $low1
echo "step_db = $&step"
let step = $low3 - $low2
echo "step_db = $&step"
let step = $low4 - $low3
echo "step_db = $&step"
let step = $high1 - $high0
echo "step_db = $&step"
let step = $high2 - $high1
echo "step_db = $&step"
let step = $high3 - $high2
echo "step_db = $&step"
let step = $high4 - $high3
echo "step_db = $&step"
let top = $high4
echo "max_gain_900_db = $&top"
.endc
.end
