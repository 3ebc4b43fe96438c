# Times the path of derate_path.v with a library and, when DERATE is set, a derate file.
# Usage: sta -no_init -exit derate_path.tcl, with LIBERTY, VERILOG, DERATE and EDGE in the
# environment.
read_liberty $env(LIBERTY)
read_verilog $env(VERILOG)
link_design derate_path
set_input_transition 0.1 [all_inputs]
set_load 0.005 [get_ports out]
if {$env(DERATE) ne ""} {
    source $env(DERATE)
}
# EDGE is rise or fall: the edge of `in`, and of `en_b` for the enable arc
report_checks -unconstrained -path_delay max -${env(EDGE)}_from [get_ports in] \
    -to [get_ports out] -format full -digits 6
report_checks -unconstrained -path_delay max -fall_from [get_ports en_b] \
    -to [get_ports out] -format full -digits 6
