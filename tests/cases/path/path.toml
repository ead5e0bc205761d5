# ----------------------------------------------------------------------------
# path.toml : timed path of path.v, its wires and its load
# ----------------------------------------------------------------------------

verilog       = "path.v"
design        = "path"
clock         = "clk"
clock_slew_ps = 20.0
load_ff       = 2.88

# Driver and sink pins as instance:pin, or a port name alone
[[net]]
name      = "launch_qn"
driver    = "launch:QN"
sink      = "latch:D"
length_um = 100.0

[[net]]
name      = "out"
driver    = "latch:Q"
sink      = "out"
length_um = 50.0
