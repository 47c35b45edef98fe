# benches of a small configuration for the crossings tests

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the RTL simulates no process corner"
