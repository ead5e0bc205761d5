# ----------------------------------------------------------------------------
# map.tcl : map the counter to one written library
# ----------------------------------------------------------------------------

set design  $::env(DESIGN)
set written $::env(WRITTEN)
set kit     $::env(KIT)
set netlist $::env(NETLIST)

# The counter holds one latch by design, so its warning is logged as a plain
# message and must occur exactly once. Any other latch still warns.
set latch {Latch inferred for signal `\\counter\.\\sampled' }
yosys logger -nowarn $latch
yosys logger -expect log $latch 1

# The merged SCL cache under /tmp outlives the run and warns on its own when a
# conversion fails, so each run reads the Liberty files itself.
yosys libcache -scl -disable

# Libraries
yosys read_liberty -lib $written
foreach library $kit {
  yosys read_liberty -lib $library
}

# Synthesis
yosys read_verilog $design
yosys synth -top counter -flatten
yosys logger -check-expected

# Mapping
yosys dfflibmap -liberty $written

# FAx1 and HAxp5 are kept out because OpenSTA drops their timing groups on
# output pins.
set arguments {}
foreach library $kit {
  lappend arguments -liberty $library
}
yosys abc {*}$arguments -dont_use FAx1_ASAP7_75t_R -dont_use HAxp5_ASAP7_75t_R
yosys opt_clean

# Report and netlist
yosys stat -liberty $written {*}$arguments
file mkdir [file dirname $netlist]
yosys write_verilog -noattr -noexpr $netlist

yosys log {map.tcl: end}
