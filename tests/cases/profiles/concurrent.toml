# Shifts that no other profile uses, so that two processes of one cell find
# the same aged passes missing from the cache

name = "concurrent"

[pmos]
form = "shift"
dvth = 0.045

[nmos]
form = "shift"
dvth = 0.022
