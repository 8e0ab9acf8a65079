[nmos]
clock = 0.74
pass = 0.42u
latch = 0.42
output = 0.74

[pmos]
clock = 1.12
pass = 0.42
latch = 0.42
output = 1.12
