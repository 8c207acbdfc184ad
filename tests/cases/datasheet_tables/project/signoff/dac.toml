include = ["signoff/dac.limits.toml", "bench/static.toml"]
name = "dac"

[[bench]]
name = "trim"
command = "python3 bench/trim.py"

[[bench]]
name = "linearity"
deck = "bench/linearity.sp"

[[bench]]
name = "settle"
deck = "bench/settle.sp"

[[bench]]
name = "logic"
command = "python3 bench/logic.py"
no_corners = "simulated in Icarus"

[[spec]]
name = "line_margin"
figure = "settle.line_margin_ps"
min = 550
unit = "ps"
corners = ["ss_cold"]
reason = "lines arrive latest at ss_cold"
about = "Line at 50 % to latch opening"
