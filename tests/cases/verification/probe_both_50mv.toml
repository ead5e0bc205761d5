# Wired points at the smallest load and a large slew whose derate table read
# missed under both_50mv, found by a make all whose wire group also held
# 20 and 160 ps at the smallest load, at every wire length. The table read
# there is the mean of its 0 and 25 um rows. direct_derate is that build's.

source  = "wire group at the smallest load, make all of d1fd19a"
profile = "both_50mv"

[[case]]
name          = "icgx1_gclk_rise_160ps_072ff_12um"
cell          = "ICGx1_ASAP7_75t_R"
arc           = "CLK->GCLK"
edge          = "rise"
slew_ps       = 160.0
load_ff       = 0.72
wire_um       = 12.5
direct_derate = 1.3595

[[case]]
name          = "dllx1_dq_rise_160ps_072ff_12um"
cell          = "DLLx1_ASAP7_75t_SL"
arc           = "D->Q"
edge          = "rise"
slew_ps       = 160.0
load_ff       = 0.72
wire_um       = 12.5
direct_derate = 1.2427
