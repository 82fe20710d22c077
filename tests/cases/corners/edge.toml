[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
temp = 125
params = {vddio = 3.3}

[[corner]]
name = "cold"
process = "tt"
vdd = 1.2
temp = -40
params = {vddio = 3.3}
