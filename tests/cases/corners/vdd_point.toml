[[corner]]
name = "typ"
process = "tt"
vdd = 1.2.3
temp = 25
params = {vddio = 3.3}
