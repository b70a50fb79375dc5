# Limits file whose corners set two nominal VDDL values
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddl = 0.6, cload = 20e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 0
params = {vddl = 0.5, cload = 20e-15}
