[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.305}
