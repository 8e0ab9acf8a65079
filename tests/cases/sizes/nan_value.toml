[nmos]
block = nan
footer = 1.60
reset = 0.40

[pmos]
load = 0.50
reset = 0.50
