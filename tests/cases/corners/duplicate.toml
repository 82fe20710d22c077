[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}

[[corner]]
name = "typ"
process = "ff"
vdd = 1.32
temp = -40
params = {vddio = 3.6}
