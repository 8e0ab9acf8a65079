[nmos]
block = 0.4
footer = 0.5
reset = 0.3
output = 0.36

[pmos]
load = 0.15
reset = 0.3
output = 0.96
