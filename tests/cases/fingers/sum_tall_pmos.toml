[nmos]
block = 0.6
footer = 1.6
reset = 0.8
output = 0.36

[pmos]
load = 1.2
reset = 1.2
output = 0.96
