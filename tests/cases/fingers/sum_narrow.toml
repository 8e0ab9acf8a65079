[nmos]
block = 0.25
footer = 0.3
reset = 0.15
output = 0.36

[pmos]
load = 0.15
reset = 0.15
output = 0.96
