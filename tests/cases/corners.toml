# Corners for the sizing tests, named as in signoff/kardis.limits.toml

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40
