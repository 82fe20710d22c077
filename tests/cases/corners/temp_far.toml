[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 200
params = {vddio = 3.3}
