# Both polarities shifted by 50 mV, the shifts that the PMOS-to-NMOS fault
# writes, as a profile of its own

name = "both_50mv"

[pmos]
form = "shift"
dvth = 0.050

[nmos]
form = "shift"
dvth = 0.050
