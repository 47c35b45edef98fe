# small configuration for the crossings table test

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.25
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vdd_logic = 1.08}

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[bench]]
name = "oip3"
deck = "benches/oip3.sp"

[[bench]]
name = "ripple"
deck = "benches/ripple.sp"

[[bench]]
name = "quiescent"
deck = "benches/quiescent.sp"

[[spec]]
name = "gain_step"
figure = "gain.step_db"
min = 5.4
max = 6.6
unit = "dB"

[[spec]]
name = "gain_step_mismatch"
figure = "gain.step_db"
min = 5.4
max = 6.6
unit = "dB"
samples = 30

[[spec]]
name = "wakeup"
figure = "wakeup.wake_us"
max = 1.0
unit = "us"

[[spec]]
name = "oip3"
figure = "oip3.oip3_dbm"
min = 16.0
unit = "dBm"

[[spec]]
name = "ripple_rf"
figure = "ripple.rf_sideband_dbc"
max = -50.0
unit = "dBc"

[[spec]]
name = "ripple_logic"
figure = "ripple.logic_sideband_dbc"
max = -50.0
unit = "dBc"

[[spec]]
name = "quiescent"
figure = "quiescent.iq_ma"
max = 45.0
unit = "mA"
