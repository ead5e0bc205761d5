* Reader test netlist: mixed-case keywords, continuation lines,
* $ annotations and a call nested two deep.

.SUBCKT leaf_rc vss a b
+ c
r1 a b 12.5 $w=1.3e-08 $l=8.3e-09 $layer=M1
+ $X=0.081 $Y=0.1245
C1 b vss 0.5f $X=0.081 $Y=0.0245
cc_2 c
+ vss 0.1f
.ENDS

.subckt unused_cell a b
r1 a b 1
.ends

.subckt inv_pair vss vdd a y
* this net has the name the inner gate net of M1 would take
r9 a__gM1 a 1
M1 mid a vss vss nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M3 mid a vdd vdd PMOS_RVT L=2e-08 W=2.7e-08
+ nfin=1 $X=0.071
+ $Y=0.189
m2 y mid vdd vdd pmos_rvt l=2e-08 w=2.7e-08 nfin=1
x_rc vss mid y
+ y leaf_rc
.ends inv_pair

.subckt top_cell vss vdd a y
xpair vss vdd a y inv_pair
xrc vss a y y leaf_rc
.ends

.subckt broken a b
x1 a b nokit_leaf
.ends

.subckt odd_model a b
M1 a b a a nokit_fet L=2e-08 nfin=1
.ends
