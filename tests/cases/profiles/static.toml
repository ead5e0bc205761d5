# Static form with n = 0.25, so that 2n = 0.5 and the shift can be worked by
# hand, and with unequal polarities

name = "static"

[pmos]
form      = "static"
a         = 0.004
a_unit    = "V/nm^2n"
delta     = 3.0
tox       = 1.0
tox_unit  = "nm"
c         = 2.56
c_unit    = "nm^2/s"
n         = 0.25
time      = 1.0
time_unit = "h"

[nmos]
form      = "static"
a         = 0.01
a_unit    = "V/nm^2n"
delta     = 0.25
tox       = 0.8
tox_unit  = "nm"
c         = 4.0
c_unit    = "nm^2/s"
n         = 0.25
time      = 16.0
time_unit = "s"
