[nmos]
block = 1.6
footer = 3.2
reset = 1.6
output = 0.36

[pmos]
load = 0.8
reset = 1.6
output = 0.96
