# Timing-views limits with a corner that gives no VDDL
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddl = 0.5}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 0
params = {cload = 20e-15}
