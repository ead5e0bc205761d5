# A case on an arc that DFFHQNx1_ASAP7_75t_R does not have

source  = "an arc the cell lacks"
profile = "eol_bti"

[[case]]
name    = "no_such_arc"
cell    = "DFFHQNx1_ASAP7_75t_R"
arc     = "D->QN"
edge    = "rise"
slew_ps = 14.0
load_ff = 4.1
wire_um = 0.0
