name = "unknown_key"

[pmos]
form = "shift"
dvth = 0.050

[nmos]
form = "shift"
dvth = 0.025
slope = 0.16
