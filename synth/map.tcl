set here [file dirname [info script]]
set library $::env(SYNTH_LIBERTY)
set out $::env(SYNTH_OUT)

# RTL
yosys read_verilog $here/design.v
yosys hierarchy -check -top adder_compare
yosys proc

# synth folds en ? a : 'z into a unless the three-state buffers are made first
yosys tribuf

# MAPPING
yosys synth -top adder_compare
yosys techmap -map $out/tbuf_map.v t:\$_TBUF_
yosys opt_merge ;# one inverter for the shared enable
yosys abc -liberty $library
yosys opt_clean -purge

# RESULTS
yosys rename adder_compare adder_compare_mapped
yosys stat -liberty $library
yosys write_verilog -noattr $out/mapped.v
