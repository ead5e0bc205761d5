# Misses of a draw of random points off every fixed list, scored on the CI
# build of 393f779 under eol_bti. The draw simulated each point fresh and aged
# by decks of its own on the DELVTRAND reference netlists. The first five are
# random points, the last six grid points of the derate table whose aged
# values were predicted. direct_derate is the draw's own, where it gave one.

source  = "draw off every fixed list, CI build of 393f779"
profile = "eol_bti"

[[case]]
name          = "dhlx2_clkq_rise_9ps_27ff_54um"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "CLK->Q"
edge          = "rise"
slew_ps       = 9.03
load_ff       = 26.86
wire_um       = 53.5
direct_derate = 1.1274

[[case]]
name          = "dhlx2_dq_fall_184ps_78ff"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "fall"
slew_ps       = 183.76
load_ff       = 77.66
wire_um       = 0.0
direct_derate = 1.1394

[[case]]
name          = "dhlx2_dq_rise_184ps_78ff_44um"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "rise"
slew_ps       = 183.76
load_ff       = 77.66
wire_um       = 44.3
direct_derate = 1.1351

[[case]]
name          = "dhlx2_dq_rise_16ps_46ff_52um"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "rise"
slew_ps       = 16.26
load_ff       = 46.40
wire_um       = 51.9
direct_derate = 1.1202

[[case]]
name          = "dhlx2_dq_fall_73ps_60ff"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "fall"
slew_ps       = 73.00
load_ff       = 60.02
wire_um       = 0.0
direct_derate = 1.1173

[[case]]
name          = "dhlx2_dq_rise_20ps_46ff_25um"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "rise"
slew_ps       = 20.0
load_ff       = 46.08
wire_um       = 25.0
direct_derate = 1.1454

[[case]]
name          = "dhlx2_dq_rise_5ps_46ff_25um"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "rise"
slew_ps       = 5.0
load_ff       = 46.08
wire_um       = 25.0

[[case]]
name          = "dhlx2_clkq_rise_10ps_46ff_50um"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "CLK->Q"
edge          = "rise"
slew_ps       = 10.0
load_ff       = 46.08
wire_um       = 50.0

[[case]]
name          = "dhlx2_dq_fall_80ps_92ff"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "fall"
slew_ps       = 80.0
load_ff       = 92.16
wire_um       = 0.0

[[case]]
name          = "dhlx2_dq_fall_160ps_92ff"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "fall"
slew_ps       = 160.0
load_ff       = 92.16
wire_um       = 0.0

[[case]]
name          = "dhlx2_dq_fall_80ps_46ff"
cell          = "DHLx2_ASAP7_75t_R"
arc           = "D->Q"
edge          = "fall"
slew_ps       = 80.0
load_ff       = 46.08
wire_um       = 0.0
