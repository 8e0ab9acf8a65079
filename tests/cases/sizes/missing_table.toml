[nmos]
block = 0.80
footer = 1.60
reset = 0.40
