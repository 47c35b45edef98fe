* terda_damp: common-mode damping at the drains and on the RF supply
.subckt terda_damp outp outn vdd vss
* drain snubber
* Behind bond wires the common-source devices of both paths see the shared ground inductance
* and can oscillate in common mode near 4 GHz. The caps reach the drains' common mode, which the
* 51 Ohm damps, while differentially each drain sees 0.2 pF to the virtual ground at ct. One
* snubber serves both paths. The one-wire margin case of the stability bench sets its size,
* because 0.15 pF left it ringing at 2.6 mV 20 ns after the kick at tt. The damping peaks
* sharply in the resistor: with a common-mode kick on one vss wire at sf_highv_cold the ring
* 20 ns on read 2.9 mV at 34 Ohm, 0.57 mV at 51, 1.06 mV at 60 and 64 mV at 96 Ohm.
xsnubp outp ct cap_cmim w=11.6u l=11.6u
xsnubn outn ct cap_cmim w=11.6u l=11.6u
xsnubr ct vss vss rppd w=10u l=1.71u

* supply decoupling, 25 pF
* The vdd wire becomes a second return for the die's vss, in parallel with the down bonds, for
* the even-order current of the cells. 3 Ohm in series keeps the decap and the vdd wire at a Q
* of about 2. With 10 Ohm the return was weaker and OIP3 read 0.15 dB less at tt.
xdecap1 dc vss cap_cmim w=57.7u l=57.7u
xdecap2 dc vss cap_cmim w=57.7u l=57.7u
xdecap3 dc vss cap_cmim w=57.7u l=57.7u
xdecap4 dc vss cap_cmim w=57.7u l=57.7u
xdecap5 dc vss cap_cmim w=57.7u l=57.7u
xdecapr vdd dc vss rppd w=130u l=1.27u

* routes
xwirect ct vss cparasitic c=10f
xwiredc dc vss cparasitic c=20f
.ends terda_damp
