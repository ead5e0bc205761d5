# A grid point of the written derate table whose aged value was predicted,
# in the smallest load column. Read off make all under eol_bti,
# against direct fresh and aged runs at the point.

source  = "predicted grid points of make all, with direct runs at each point"
profile = "eol_bti"

[[case]]
name          = "dllx1_clkq_rise_160ps_072ff"
cell          = "DLLx1_ASAP7_75t_SL"
arc           = "CLK->Q"
edge          = "rise"
slew_ps       = 160.0
load_ff       = 0.72
wire_um       = 0.0
