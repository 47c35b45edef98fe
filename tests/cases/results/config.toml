# rows for the results table test
[[spec]]
name = "gain_step"
figure = "gain.step_db"
min = 5.4
max = 6.6
unit = "dB"

[[spec]]
name = "pd_current"
figure = "pd.ipd_ua"
max = 10.0
unit = "uA"

[[spec]]
name = "aclr"
figure = "aclr.aclr_dbc"
min = 45.0
unit = "dBc"
stretch = true
