name = "duty"

[pmos]
form = "shift"
dvth = 0.050

[nmos]
form = "duty"
prefactor = 0.003
exponent = 0.16
years = 10.0
duty = 0.5
