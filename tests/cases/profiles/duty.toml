# Duty form with n = 0.25, so that 2n = 0.5 and the shift can be worked by
# hand, and with unequal polarities

name = "duty"

[pmos]
form        = "duty"
kv          = 150.0
kv_unit     = "V^(1/2n)/s^0.5"
n           = 0.25
xi1         = 1.0
xi2         = 0.25
te          = 2.4996
te_unit     = "nm"
tox         = 1.0
tox_unit    = "nm"
c           = 64.0
c_unit      = "nm^2/s"
duty        = 0.5
period      = 80.0
period_unit = "ns"
time        = 1.0
time_unit   = "s"

[nmos]
form        = "duty"
kv          = 37.5
kv_unit     = "V^(1/2n)/s^0.5"
n           = 0.25
xi1         = 1.0
xi2         = 0.25
te          = 2.4996
te_unit     = "nm"
tox         = 1.0
tox_unit    = "nm"
c           = 64.0
c_unit      = "nm^2/s"
duty        = 0.5
period      = 80000.0
period_unit = "ps"
time        = 1.0
time_unit   = "s"
