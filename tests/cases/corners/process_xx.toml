[[corner]]
name = "typ"
process = "xx"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
