* terda_core: transconductor array with its cascode-gate drivers
.subckt terda_core outp outn gp gn vc pdh g1 g2 g3 g4 vdd_logic vss
xgm outp outn gp gn vc cg1 cg2 cg3 cg4 vss terda_gm

* thermometer bits into the vc domain
xls1 g1 cg1 vc vdd_logic vss terda_ls
xls2 g2 cg2 vc vdd_logic vss terda_ls
xls3 g3 cg3 vc vdd_logic vss terda_ls
xls4 g4 cg4 vc vdd_logic vss terda_ls

* line clamps for power-down
* With vc at 0 the line drivers float, and the cascodes' drain overlap would couple the
* rising RF supply onto the lines. Small devices, the lines only carry coupled charge.
xclamp1 cg1 pdh vss vss sg13_hv_nmos w=1u l=0.45u
xclamp2 cg2 pdh vss vss sg13_hv_nmos w=1u l=0.45u
xclamp3 cg3 pdh vss vss sg13_hv_nmos w=1u l=0.45u
xclamp4 cg4 pdh vss vss sg13_hv_nmos w=1u l=0.45u

* line hold capacitors, about 0.28 pF a cell
* Below about 0.9 V of vdd the pdh buffers cannot drive, so the clamps are off, and a fast RF
* ramp lifted the lines to 0.22 V through the cascodes' drain overlap. About twice the line's
* own capacitance added to vss keeps them under 0.07 V. Bottom plates on vss.
xhold1 cg1 vss cap_cmim w=13.7u l=13.7u
xhold2 cg2 vss cap_cmim w=13.7u l=27.4u
xhold3 cg3 vss cap_cmim w=27.4u l=27.4u
xhold4 cg4 vss cap_cmim w=27.4u l=54.8u
.ends terda_core
