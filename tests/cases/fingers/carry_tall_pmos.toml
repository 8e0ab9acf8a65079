[nmos]
block = 0.8
footer = 1.6
reset = 0.8

[pmos]
load = 1.2
reset = 2.4
