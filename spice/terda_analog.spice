* terda_analog: both paths, drains joined for current-mode aggregation
.subckt terda_analog vdd vdd_logic vss in1p in1n in2p in2n outp outn iref1 iref2
+ pd1 g1_1 g1_2 g1_3 g1_4 pd2 g2_1 g2_2 g2_3 g2_4
xpath1 vdd vdd_logic vss in1p in1n outp outn iref1 pd1 g1_1 g1_2 g1_3 g1_4 terda_path
xpath2 vdd vdd_logic vss in2p in2n outp outn iref2 pd2 g2_1 g2_2 g2_3 g2_4 terda_path

* drain snubber and supply decap, once for both paths
xdamp outp outn vdd vss terda_damp
.ends terda_analog
