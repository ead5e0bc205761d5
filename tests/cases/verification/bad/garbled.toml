# A case file whose second table header is not closed

source  = "garbled on purpose"
profile = "eol_bti"

[[case]]
name    = "first"
cell    = "DFFHQNx1_ASAP7_75t_R"
arc     = "CLK->QN"
edge    = "rise"
slew_ps = 14.0
load_ff = 4.1
wire_um = 0.0

[[case]
name    = "second"
cell    = "DFFHQNx1_ASAP7_75t_R"
arc     = "CLK->QN"
edge    = "fall"
slew_ps = 14.0
load_ff = 4.1
wire_um = 0.0
