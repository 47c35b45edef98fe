* terda_damp: common-mode damping at the drains and on the RF supply
.subckt terda_damp outp outn vdd vss
* drain snubber
* Behind bond wires the common-source devices of both paths see about 1 nH of shared ground
* and oscillate in common mode near 4 GHz. The caps reach the drains' common mode, which the
* 40 Ohm damps, while differentially each drain only sees 0.25 pF to the virtual ground at ct.
xsnubp outp ct cap_cmim w=12.9u l=12.9u
xsnubn outn ct cap_cmim w=12.9u l=12.9u
xsnubr ct vss vss rppd w=10u l=1.27u

* supply decoupling, 25 pF
* The vdd wire becomes a second, damped return for the die's vss. 10 Ohm in series keeps
* the decap and the vdd wire from ringing on their own.
xdecap1 dc vss cap_cmim w=57.7u l=57.7u
xdecap2 dc vss cap_cmim w=57.7u l=57.7u
xdecap3 dc vss cap_cmim w=57.7u l=57.7u
xdecap4 dc vss cap_cmim w=57.7u l=57.7u
xdecap5 dc vss cap_cmim w=57.7u l=57.7u
xdecapr vdd dc vss rppd w=40u l=1.27u

* routes
xwirect ct vss cparasitic c=10f
xwiredc dc vss cparasitic c=20f
.ends terda_damp
