[nmos]
block = 1.2
footer = 2.4
reset = 1.2

[pmos]
load = 0.9
reset = 1.5
