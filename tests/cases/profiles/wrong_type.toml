name = "wrong_type"

[pmos]
form = "shift"
dvth = "50mV"

[nmos]
form = "shift"
dvth = 0.025
