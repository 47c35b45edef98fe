* run at ss, 2.25 V, -40 C, res wcs, cap wcs, hbt wcs
.temp -40
.param vdd=2.25
.param vdd_logic=1.08
