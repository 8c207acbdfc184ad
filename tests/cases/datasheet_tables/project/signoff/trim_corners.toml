kind = "models"
kit = "sky130"
name = "trim_corners"

[[bench]]
name = "trim"
command = "python3 bench/trim.py"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27
params = { vddio = 3.3, iref = 5e-5 }

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27
params = { vddio = 3.3, iref = 5e-5 }

[[spec]]
name = "fs_trim"
figure = "trim.ifs_ma"
min = 3.96
max = 4.04
unit = "mA"
at = { temp = 27, vdd = 1.8, vddio = 3.3, iref = [4.5e-5, 5e-5, 5.5e-5] }
about = "Full-scale current after trim"
