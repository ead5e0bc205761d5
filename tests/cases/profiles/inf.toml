name = "inf"

[pmos]
form = "shift"
dvth = 0.050

[nmos]
form = "shift"
dvth = +inf
