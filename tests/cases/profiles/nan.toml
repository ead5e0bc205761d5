name = "nan"

[pmos]
form = "shift"
dvth = nan

[nmos]
form = "shift"
dvth = 0.025
