# ----------------------------------------------------------------------------
# path.tcl : timed path report, one library with optional derates
# ----------------------------------------------------------------------------
#
# Run as: sta -no_init -exit sta/path.tcl, with CRAVEL_LIBERTY,
# CRAVEL_VERILOG, CRAVEL_DESIGN, CRAVEL_SPEF, CRAVEL_CONSTRAINTS and
# optionally CRAVEL_DERATES set.

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
  return $::env($name)
}

# Design
read_liberty [setting CRAVEL_LIBERTY]
read_verilog [setting CRAVEL_VERILOG]
link_design  [setting CRAVEL_DESIGN]
read_spef    [setting CRAVEL_SPEF]
read_sdc     [setting CRAVEL_CONSTRAINTS]
if {[info exists ::env(CRAVEL_DERATES)] && $::env(CRAVEL_DERATES) ne ""} {
  read_sdc $::env(CRAVEL_DERATES)
}


# One path per output edge, in two segments. The latch's enable is the
# clock, so OpenSTA times D->Q by borrowing: the launch segment ends at the
# latch's D pin, and the latch segment starts there with the time given.
set latch_data [get_pins latch/D]
foreach edge {rise fall} {
  puts "cravel path $edge launch"
  report_checks -unconstrained -${edge}_to $latch_data \
    -format full -fields {input_pins} -digits 4
  puts "cravel path $edge latch"
  report_checks -path_delay max -${edge}_to [get_ports out] \
    -format full -fields {input_pins} -digits 4
}

puts "path.tcl: end"
