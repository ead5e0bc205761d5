# A case whose load is negative

source  = "a load below zero"
profile = "eol_bti"

[[case]]
name    = "negative_load"
cell    = "DFFHQNx1_ASAP7_75t_R"
arc     = "CLK->QN"
edge    = "rise"
slew_ps = 14.0
load_ff = -4.1
wire_um = 0.0
