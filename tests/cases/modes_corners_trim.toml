# Modes corners, tt_code0 left at trim 4

# code 0 at the locked corners, whose process, supply, temperature and passives it repeats

[[corner]]
name = "tt_code0"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 1.0e-4, trim = 4}

[[corner]]
name = "ss_hot_code0"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {iref = 1.0e-4, trim = 0}

[[corner]]
name = "ss_cold_code0"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {iref = 1.0e-4, trim = 0}

[[corner]]
name = "ff_cold_code0"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {iref = 1.0e-4, trim = 0}

# codes 1 to 7 at typical

[[corner]]
name = "tt_code1"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 1.0e-4, trim = 1}

[[corner]]
name = "tt_code2"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 1.0e-4, trim = 2}

[[corner]]
name = "tt_code3"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 1.0e-4, trim = 3}

[[corner]]
name = "tt_code4"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 1.0e-4, trim = 4}

[[corner]]
name = "tt_code5"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 1.0e-4, trim = 5}

[[corner]]
name = "tt_code6"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 1.0e-4, trim = 6}

[[corner]]
name = "tt_code7"
process = "tt"
vdd = 1.2
temp = 27
params = {iref = 1.0e-4, trim = 7}
