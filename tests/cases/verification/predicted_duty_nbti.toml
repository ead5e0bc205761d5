# Grid points of the written derate table whose aged values were predicted,
# in the smallest load column and the first load interval, where the ratio
# bends in slew. Read off make all under duty_nbti, against
# direct fresh and aged runs at each point. direct_derate is given where
# those runs gave one. The off-grid point is read trilinearly.

source  = "predicted grid points of make all, with direct runs at each point"
profile = "duty_nbti"

[[case]]
name          = "icgx1_gclk_fall_20ps_072ff"
cell          = "ICGx1_ASAP7_75t_R"
arc           = "CLK->GCLK"
edge          = "fall"
slew_ps       = 20.0
load_ff       = 0.72
wire_um       = 0.0
direct_derate = 1.0813

[[case]]
name          = "icgx1_gclk_fall_10ps_072ff"
cell          = "ICGx1_ASAP7_75t_R"
arc           = "CLK->GCLK"
edge          = "fall"
slew_ps       = 10.0
load_ff       = 0.72
wire_um       = 0.0

[[case]]
name          = "icgx1_gclk_fall_20ps_144ff"
cell          = "ICGx1_ASAP7_75t_R"
arc           = "CLK->GCLK"
edge          = "fall"
slew_ps       = 20.0
load_ff       = 1.44
wire_um       = 0.0

[[case]]
name          = "icgx1_gclk_rise_20ps_072ff"
cell          = "ICGx1_ASAP7_75t_R"
arc           = "CLK->GCLK"
edge          = "rise"
slew_ps       = 20.0
load_ff       = 0.72
wire_um       = 0.0

[[case]]
name          = "icgx1_gclk_fall_28ps_1ff"
cell          = "ICGx1_ASAP7_75t_R"
arc           = "CLK->GCLK"
edge          = "fall"
slew_ps       = 28.0
load_ff       = 1.0
wire_um       = 0.0

[[case]]
name          = "dhlx2_dq_fall_80ps_144ff"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "fall"
slew_ps       = 80.0
load_ff       = 1.44
wire_um       = 0.0
direct_derate = 1.1245

[[case]]
name          = "dhlx2_dq_fall_160ps_144ff"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "fall"
slew_ps       = 160.0
load_ff       = 1.44
wire_um       = 0.0
