* terda_input: input termination and coupling
.subckt terda_input inp inn gp gn vss
* termination, centre-tapped
* Two 50 Ohm halves, 20u by 3.58u with both heads at tt. The centre tap goes to vss through
* 10 pF, so the pads see about 25 Ohm in the common mode. That damps the loop that the
* input and ground bond wires make around the common-source devices.
xtermp inp ct vss rppd w=20u l=3.58u
xtermn ct inn vss rppd w=20u l=3.58u
xctp ct vss cap_cmim w=57.7u l=57.7u
xctn ct vss cap_cmim w=57.7u l=57.7u

* coupling, 10 pF per side
* The MIM area per device is capped at 5625 um2, so each side is two 5 pF units.
* Bottom plates face the pins, which are driven from 50 Ohm.
xcoupp1 gp inp cap_cmim w=57.7u l=57.7u
xcoupp2 gp inp cap_cmim w=57.7u l=57.7u
xcoupn1 gn inn cap_cmim w=57.7u l=57.7u
xcoupn2 gn inn cap_cmim w=57.7u l=57.7u

* bottom plates and pin routes
xwirep inp vss cparasitic c=50f
xwiren inn vss cparasitic c=50f
xwirect ct vss cparasitic c=20f
.ends terda_input
