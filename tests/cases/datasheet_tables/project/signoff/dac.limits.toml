kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = { vddio = 3.3, iref = 5e-5 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
params = { vddio = 2.97, iref = 5e-5 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
params = { vddio = 3.63, iref = 5e-5 }

[[spec]]
name = "fs_trim"
figure = "trim.ifs_ma"
min = 3.96
max = 4.04
unit = "mA"
at = { temp = 27, vdd = 1.8, vddio = 3.3, iref = [4.5e-5, 5e-5, 5.5e-5] }
about = "Full-scale current after trim"

[[spec]]
name = "inl"
figure = "linearity.inl_lsb"
max = 0.5
unit = "LSB"
samples = 2
about = "INL before trim, every mismatch sample"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 2.0
unit = "ns"
about = "Full-scale step settled to 0.5 LSB"

[[spec]]
name = "rout"
figure = "rout.rout_kohm"
min = 100
unit = "kohm"
about = "DC output impedance of each output"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]
reason = "logic is simulated once"
about = "Self-checking decoder bench"
