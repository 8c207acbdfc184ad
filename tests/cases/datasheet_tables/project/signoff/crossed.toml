include = ["bench/static.toml"]
kind = "models"
kit = "sky130"
name = "crossed"

[[corner]]
name = "sf_cold_vl_il_r45"
process = "sf"
vdd = 1.62
temp = -20
params = { vddio = 2.97, iref = 4.5e-05 }

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.62
temp = -20
params = { vddio = 3.63, iref = 5e-05 }

[[spec]]
name = "rout"
figure = "rout.rout_kohm"
min = 100
unit = "kohm"
about = "DC output impedance of each output"
