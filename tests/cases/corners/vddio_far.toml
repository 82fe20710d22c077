[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 33}
