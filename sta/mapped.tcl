# ----------------------------------------------------------------------------
# mapped.tcl : read the mapped counter with its libraries
# ----------------------------------------------------------------------------

# Libraries
read_liberty $::env(WRITTEN)
foreach library $::env(KIT) {
  # FAx1 and HAxp5 of the SIMPLE library have timing groups on output pins,
  # which OpenSTA drops with warning 1212. The warning is held for this read
  # alone, and synthesis keeps both cells out of the netlist.
  if {[string match *_SIMPLE_* [file tail $library]]} {
    suppress_msg 1212
    read_liberty $library
    unsuppress_msg 1212
  } else {
    read_liberty $library
  }
}

# Netlist
read_verilog $::env(NETLIST)
link_design counter

# Cell derates of an aged library
if {$::env(DERATES) ne ""} {
  read_sdc $::env(DERATES)
}

puts "mapped.tcl: end"
