# Times one path of sta/paths with its SPEF, or with an SDF in place of the SPEF.
# Usage: sta -no_init -no_splash -exit paths.tcl, with the settings below in the environment.
read_liberty $env(LIBERTY)
read_verilog $env(VERILOG)
link_design $env(DESIGN)

# PARASITICS
if {$env(SPEF) ne ""} {
    read_spef $env(SPEF)
} else {
    read_sdf $env(SDF)
}

# CONSTRAINTS
set_input_transition $env(SLEW_NS) [get_ports $env(INPUT)]
set_load $env(LOAD_PF) [get_ports $env(OUTPUT)]
foreach {port level} $env(TIES) {
    set_case_analysis $level [get_ports $port]
}
if {$env(DERATE_TCL) ne ""} {
    source $env(DERATE_TCL)
}
if {$env(FLAT_DERATE) ne ""} {
    set_timing_derate -late -cell_delay $env(FLAT_DERATE)
}

# PATHS
# THROUGH names the pin and edge that a three-state enable must pass, because OpenSTA
# times both edges of Z from one TE_B edge whatever the data input is tied to.
foreach edge $env(EDGES) {
    puts "path $edge"
    if {$env(THROUGH) ne ""} {
        report_checks -unconstrained -path_delay max -${edge}_from [get_ports $env(INPUT)] \
            -$env(THROUGH_EDGE)_through [get_pins $env(THROUGH)] -to [get_ports $env(OUTPUT)] \
            -format full -fields {input_pins} -digits 6
    } else {
        report_checks -unconstrained -path_delay max -${edge}_from [get_ports $env(INPUT)] \
            -to [get_ports $env(OUTPUT)] -format full -fields {input_pins} -digits 6
    }
}

if {$env(WRITE_SDF) ne ""} {
    write_sdf -no_timestamp -no_version -digits 6 $env(WRITE_SDF)
}
