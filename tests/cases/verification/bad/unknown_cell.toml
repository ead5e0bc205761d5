# A case on a cell name with one letter in the wrong case

source  = "a cell that has no cell file"
profile = "eol_bti"

[[case]]
name    = "misspelled_cell"
cell    = "DFFHQNx1_ASAP7_75t_r"
arc     = "CLK->QN"
edge    = "rise"
slew_ps = 7.5
load_ff = 3.3
wire_um = 0.0
