# Limits file whose mismatch row gives its samples in words
[[spec]]
name = "mismatch"
figure = "convert.errors"
max = 0
samples = forty
corners = ["ss"]
at = {temp = [0, 85], vdd = [1.62, 1.98], vddl = 0.45}
