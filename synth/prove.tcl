set here [file dirname [info script]]
set library $::env(SYNTH_LIBERTY)
set netlist $::env(SYNTH_NETLIST)

# RTL
yosys read_verilog $here/design.v
yosys hierarchy -check -top adder_compare
yosys proc
yosys tribuf
yosys flatten
yosys rename adder_compare gold
yosys design -stash gold

# MAPPED NETLIST
# read_liberty without -lib gives every cell a model, three_state included
yosys read_liberty $library
yosys read_verilog $netlist
yosys hierarchy -check -top adder_compare_mapped
yosys flatten

# the flattened cell pins would otherwise name the buffer outputs instead of the bus bits
yosys rename -hide w:*.*
yosys rename adder_compare_mapped gate
yosys design -stash gate

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate

# SPLIT THREE-STATE BUFFERS
# Both sides name each buffer after the bus bit it drives, so the enable wires match by name.
yosys simplemap t:\$tribuf
yosys opt_clean -purge
yosys rename -wire -suffix .buffer t:\$_TBUF_
yosys techmap -map $here/split_map.v t:\$_TBUF_
yosys select -assert-none t:\$_TBUF_ t:\$tribuf
yosys expose w:*.buffer.enable
yosys opt_clean

# PROOF
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
