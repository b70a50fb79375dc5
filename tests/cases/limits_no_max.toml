# Limits file whose delay_fall row has no max
[[spec]]
name = "delay_rise"
figure = "delay.tplh_ns"
max = 40
at = {temp = [0, 85], vddl = 0.5}

[[spec]]
name = "delay_fall"
figure = "delay.tphl_ns"
at = {temp = [0, 85], vddl = 0.5}
