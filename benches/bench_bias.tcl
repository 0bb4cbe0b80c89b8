#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout rules.tcl]
lappend auto_path $root
package require sendel

proc diode {name model node rail w l} {
    set area [expr {$w * 0.29}]
    set perimeter [expr {2 * ($w + 0.29)}]
    format "x%s %s %s %s %s %s w=%g l=%g ad=%g as=%g pd=%g ps=%g" \
        $name $node $node $rail $rail $model $w $l $area $area $perimeter $perimeter
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/bench_bias.tcl DELAY_CELL_NETLIST SIZES"
    }
    lassign $arguments path sizesPath
    lassign [netlist::read $path delay_cell] ports devices
    set current [dict get [sendel::check::read_sizes $sizesPath] bias current_ua]
    set lines [list "* bench bias branches, written by benches/bench_bias.tcl from $path and $sizesPath"]
    # the benches bias the ring at the main starving current that Sendel sized
    lappend lines ".param ibias=[format %.4f $current]u"
    lappend lines ".subckt bench_bias vddb vss vbp vbn"
    foreach {device name node rail} {mainp_ns bn vbn vss mainp_ps bp vbp vddb} {
        if {![dict exists $devices $device]} {
            error "the netlist has no device M$device"
        }
        set model sky130_fd_pr__[dict get $devices $device kind]fet_01v8
        lappend lines [diode $name $model $node $rail [dict get $devices $device w] [dict get $devices $device l]]
    }
    lappend lines ".ends bench_bias"
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "bench_bias: $message"
    exit 1
}
