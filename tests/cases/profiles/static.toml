name = "static"

[pmos]
form = "static"
prefactor = 0.005
exponent = 0.16
years = 10.0

[nmos]
form = "shift"
dvth = 0.025
