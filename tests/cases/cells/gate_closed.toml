# ICGx1_ASAP7_75t_R held in its gated state (ENA = 0, SE = 0) with no when, so the
# file is read and the closed-gate pass runs

name         = "ICGx1_ASAP7_75t_R"
netlist      = "asap7sc7p5t_28_R.sp"
liberty      = "asap7sc7p5t_SEQ_RVT_{corner}_nldm_220123.lib"
lef          = "asap7sc7p5t_28_R_1x_220121a.lef"
ports        = ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"]

# Window sizing before the cell's own fresh figures exist
drive_kohm   = 4.0
intrinsic_ps = 150.0

clock_gating_integrated_cell = "latch_posedge_precontrol"

[[pin]]
name       = "CLK"
direction  = "input"
clock      = true
clock_gate = "clock"
capacitance_states = [{ ENA = 0, SE = 0 }, { ENA = 1, SE = 0 }, { ENA = 0, SE = 1 }]

[[pin]]
name       = "ENA"
direction  = "input"
clock_gate = "enable"
capacitance_states = [{ CLK = 0, SE = 0 }, { CLK = 1, SE = 0 }]

[[pin]]
name       = "SE"
direction  = "input"
clock_gate = "test"
capacitance_states = [{ CLK = 0, ENA = 0 }, { CLK = 1, ENA = 0 }]

[[pin]]
name       = "IQ"
direction  = "internal"

[[pin]]
name           = "GCLK"
direction      = "output"
clock_gate     = "out"
state_function = "CLK & IQ"

[storage]
kind       = "statetable"
variables  = ["CLK ENA SE", "IQ"]
attributes = [["table", "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N"]]

# Measured in both enabling states, each loaded while CLK is low.
[[arc]]
related_pin  = "CLK"
pin          = "GCLK"
timing_type  = "combinational"
timing_sense = "positive_unate"
stimulus     = "gate"
side_states  = [{ ENA = 0, SE = 0 }]
