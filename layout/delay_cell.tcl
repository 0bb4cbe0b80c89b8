source layout/columns.tcl

# PLAN
# Starving devices sit at the outer ends and the switches near the middle,
# where the output and input pins are, to keep the phase nodes short.
proc delay_cell_plan {} {
    set plan {}
    foreach stage {main aux latch} { lappend plan [dict create p M${stage}p_ps n M${stage}p_ns] }
    foreach stage {main aux latch} { lappend plan [dict create p M${stage}p_pw n M${stage}p_nw] }
    lappend plan [dict create p Mdummy_p n Mclamp_p]
    foreach net {inp auxp outp vdd vss outn inn auxn} { lappend plan [dict create riser $net] }
    lappend plan [dict create p Mclamp_n n Mdummy_n]
    foreach stage {latch aux main} { lappend plan [dict create p M${stage}n_pw n M${stage}n_nw] }
    foreach stage {latch aux main} { lappend plan [dict create p M${stage}n_ps n M${stage}n_ns] }
    return $plan
}

proc delay_cell_build {netlist} {
    columns::build delay_cell $netlist [delay_cell_plan]
}

if {[info exists argv0] && [file tail [info script]] eq "delay_cell.tcl" && ![info exists ::ring_build]} {
    set columns::scratch build/layout/scratch/delay_cell
    units internal
    snap internal
    drc off
    set info [delay_cell_build build/netlists/delay_cell.spice]
    load delay_cell
    file mkdir build/layout
    cd build/layout
    save delay_cell
    gds write delay_cell.gds
    puts "delay_cell: [expr {[dict get $info width]/200.0}] x [expr {[dict get $info height]/200.0}] um"
    quit -noprompt
}
