name = "missing_key"

[pmos]
form = "shift"
dvth = 0.050

[nmos]
form = "shift"
