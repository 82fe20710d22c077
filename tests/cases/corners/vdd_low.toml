[[corner]]
name = "typ"
process = "tt"
vdd = 1.07
temp = 25
params = {vddio = 3.3}
