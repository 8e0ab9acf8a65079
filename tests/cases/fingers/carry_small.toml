[nmos]
block = 0.5
footer = 0.6
reset = 0.3

[pmos]
load = 0.2
reset = 0.4
