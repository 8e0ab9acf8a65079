[nmos]
block = 1.0
footer = 2.0
reset = 1.0
output = 0.36

[pmos]
load = 0.4
reset = 1.4
output = 0.96
