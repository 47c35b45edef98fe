* terda_ls: 1.2 V gain bit to a cascode gate line swinging 0 to vc
.subckt terda_ls in out vc vdd_logic vss

* input inverter
* minimum-length lv pair, it only drives one latch gate
xinn inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* twice the nmos width for equal edges
xinp inb in vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1

* cross-coupled shifter into vc
* pull-downs four times wider than the loads, so 1.08 V gate drive wins against a 1.49 V rail at ss_cold
xpulla latch_b in vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xpullb latch inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
* weak loads, just enough to pull the latch up within a few ns
xloada latch_b latch vc vc sg13_hv_pmos w=1u l=0.45u ng=1
xloadb latch latch_b vc vc sg13_hv_pmos w=1u l=0.45u ng=1

* short local wires
xwirea latch_b vss cparasitic c=5f
xwireb latch vss cparasitic c=5f
xwirei inb vss cparasitic c=2f

* line driver on vc
* sized for about 1.1 pF of cg4 gates and wire within 10 ns at ss_cold
xdrp out latch_b vc vc sg13_hv_pmos w=8u l=0.45u ng=2
xdrn out latch_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* line hold-down from the input side
* xdrn turns on only once latch_b has followed vc up through the 1 um load, so a low line
* floated while a path woke with the logic supply still ramping. inb is valid before the
* translator can release vc. 1 um holds the line within a few mV of what vc couples in, and
* keeps the overlap with xdrp short when the bit falls.
xkeep out inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends terda_ls
