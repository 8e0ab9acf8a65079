[nmos]
carry = 0.74
sum = 0.74
output = 0.74

[pmos
carry = 1.12
sum = 1.12
output = 1.12
