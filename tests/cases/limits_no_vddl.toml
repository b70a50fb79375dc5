# Limits file whose delay rows span a range of VDDL
[[spec]]
name = "delay_rise"
figure = "delay.tplh_ns"
max = 40
at = {temp = [0, 85], vddl = [0.45, 0.6]}

[[spec]]
name = "delay_fall"
figure = "delay.tphl_ns"
max = 40
at = {temp = [0, 85], vddl = [0.45, 0.6]}
