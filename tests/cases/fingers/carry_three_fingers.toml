[nmos]
block = 2.4
footer = 4.8
reset = 2.4

[pmos]
load = 1.8
reset = 2.6
