# Grid points of the written derate table whose aged values were predicted,
# in the smallest load column. Read off make all under
# static_nbti, against direct fresh and aged runs at each point.
# direct_derate is given where those runs gave one.

source  = "predicted grid points of make all, with direct runs at each point"
profile = "static_nbti"

[[case]]
name          = "dllx1_dq_rise_160ps_072ff"
cell          = "DLLx1_ASAP7_75t_SL"
arc           = "D->Q"
edge          = "rise"
slew_ps       = 160.0
load_ff       = 0.72
wire_um       = 0.0
direct_derate = 1.0524

[[case]]
name          = "dllx1_clkq_rise_160ps_072ff_static"
cell          = "DLLx1_ASAP7_75t_SL"
arc           = "CLK->Q"
edge          = "rise"
slew_ps       = 160.0
load_ff       = 0.72
wire_um       = 0.0
