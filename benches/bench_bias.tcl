#!/usr/bin/env tclsh

proc read_devices {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase xm* [lindex $words 0]]} {
            continue
        }
        set sizes {}
        foreach word [lrange $words 6 end] {
            if {[regexp {^([WLwl])=([0-9.eE+-]+)$} $word -> key value]} {
                dict set sizes [string tolower $key] $value
            }
        }
        dict set devices [string range [lindex $words 0] 2 end] [list [lindex $words 5] $sizes]
    }
    return $devices
}

proc diode {name model node rail w l} {
    set area [expr {$w * 0.29}]
    set perimeter [expr {2 * ($w + 0.29)}]
    format "x%s %s %s %s %s %s w=%g l=%g ad=%g as=%g pd=%g ps=%g" \
        $name $node $node $rail $rail $model $w $l $area $area $perimeter $perimeter
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/bench_bias.tcl DELAY_CELL_NETLIST"
    }
    set devices [read_devices [lindex $arguments 0]]
    set lines [list "* bench bias branches, written by benches/bench_bias.tcl from [lindex $arguments 0]"]
    lappend lines ".subckt bench_bias vddb vss vbp vbn"
    foreach {device name node rail} {mainp_ns bn vbn vss mainp_ps bp vbp vddb} {
        if {![dict exists $devices $device]} {
            error "the netlist has no device M$device"
        }
        lassign [dict get $devices $device] model sizes
        foreach key {w l} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
                error "device M$device has no numeric $key"
            }
        }
        lappend lines [diode $name $model $node $rail [dict get $sizes w] [dict get $sizes l]]
    }
    lappend lines ".ends bench_bias"
    puts [join $lines \n]
}

if {[catch {main $argv} message]} {
    puts stderr "bench_bias: $message"
    exit 1
}
