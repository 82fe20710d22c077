[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 0x10
params = {vddio = 3.3}
