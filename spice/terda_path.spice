* terda_path: one complete transmit path
.subckt terda_path vdd vdd_logic vss inp inn outp outn iref pd g1 g2 g3 g4
xinput inp inn gp gn vss terda_input
xbias iref gp gn pdh vss terda_bias
xvc vdd vdd_logic vss pd vc pdh terda_vc
xcore outp outn gp gn vc pdh g1 g2 g3 g4 vdd_logic vss terda_core

* output route to the shared pads
xwire_outp outp vss cparasitic c=50f
xwire_outn outn vss cparasitic c=50f
.ends terda_path
