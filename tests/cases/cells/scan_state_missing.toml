# SDFHx2_ASAP7_75t_R with a side state that leaves both D and SI free, which must be refused

name         = "SDFHx2_ASAP7_75t_R"
netlist      = "asap7sc7p5t_28_R.sp"
liberty      = "asap7sc7p5t_SEQ_RVT_{corner}_nldm_220123.lib"
lef          = "asap7sc7p5t_28_R_1x_220121a.lef"
ports        = ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]

# Window sizing before the cell's own fresh figures exist
drive_kohm   = 3.0
intrinsic_ps = 150.0

[[pin]]
name      = "CLK"
direction = "input"
clock     = true
capacitance_states = [{ D = 0, SE = 0, SI = 0 }, { D = 1, SE = 0, SI = 0 }, { D = 0, SE = 1, SI = 1 }]

[[pin]]
name      = "SE"
direction = "input"
capacitance_states = [{ CLK = 0, D = 0, SI = 1 }, { CLK = 0, D = 1, SI = 0 }, { CLK = 1, D = 0, SI = 0 }]

[[pin]]
name      = "D"
direction = "input"
capacitance_states = [{ CLK = 0, SE = 0, SI = 0 }, { CLK = 1, SE = 0, SI = 0 }]

[[pin]]
name      = "SI"
direction = "input"
capacitance_states = [{ CLK = 0, SE = 1, D = 0 }, { CLK = 1, SE = 1, D = 0 }]

[[pin]]
name      = "QN"
direction = "output"
function  = "IQN"

[storage]
kind       = "ff"
variables  = ["IQN", "IQNN"]
attributes = [["clocked_on", "CLK"], ["next_state", "(!D * !SE) + (SE * !SI)"]]

# Data from D with the scan input held low, and from SI with D held low.
[[arc]]
related_pin  = "CLK"
pin          = "QN"
timing_type  = "rising_edge"
timing_sense = "non_unate"
stimulus     = "flop"
rise_data    = 0
fall_data    = 1
side_states  = [{ SE = 0 }, { SE = 1, D = 0 }]
