#!/usr/bin/env tclsh

namespace eval phasewiring {
    variable nets {}
    for {set cell 0} {$cell < 8} {incr cell} {
        lappend nets p$cell n$cell
    }
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# A SPICE number with an optional scale suffix, which may carry the unit
# letter after it (2.5f, 2.5fF, 3.15209e-15); empty for any other text.
proc phasewiring::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?(f)?$} \
            $text -> number scale unit]} {
        return {}
    }
    if {$unit ne {} && $scale eq {}} {
        return {}
    }
    if {$scale eq {}} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $scale]]}
}

# INPUT

# Cards as {lineNumber text}, continuation lines joined to their card and
# comment lines dropped.
proc phasewiring::cards {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set cards {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path:$lineNumber: continuation line with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $lineNumber $line]
    }
    return $cards
}

# Pieces of a net split by resistors (p0__1) belong to the net.
proc phasewiring::net {node} {
    variable nets
    set node [string tolower $node]
    regsub {__.*$} $node {} base
    if {$base in $nets} {
        return $base
    }
    return $node
}

# SUMS

# For each phase net, the sum in F of every capacitor with exactly one
# terminal on it. All of them must sit in one subcircuit, or at the top
# level, and that part must not instantiate a subcircuit of the same file,
# whose capacitors would be missed.
proc phasewiring::sums {path} {
    variable nets
    set scope {}
    set defined {}
    foreach card [cards $path] {
        lassign $card lineNumber text
        set fields [regexp -all -inline {\S+} $text]
        set kind [string tolower [string index $text 0]]
        switch -- $kind {
            . {
                set command [string tolower [lindex $fields 0]]
                switch -- $command {
                    .subckt {
                        set scope [string tolower [lindex $fields 1]]
                        lappend defined $scope
                    }
                    .ends {
                        set scope {}
                    }
                    .include - .inc - .lib {
                        error "$path:$lineNumber: $command is not followed"
                    }
                }
            }
            c {
                if {[llength $fields] != 4} {
                    error "$path:$lineNumber: capacitor \"$text\" is not NAME NODE NODE VALUE"
                }
                lassign $fields name first second written
                set farads [value $written]
                if {$farads eq {}} {
                    error "$path:$lineNumber: capacitor $name has value \"$written\", not a number"
                }
                set first [net $first]
                set second [net $second]
                if {$first eq $second} {
                    continue
                }
                foreach node [list $first $second] {
                    if {$node ni $nets} {
                        continue
                    }
                    set sum $farads
                    if {[info exists sums] && [dict exists $sums $scope $node]} {
                        set sum [expr {[dict get $sums $scope $node] + $farads}]
                    }
                    dict set sums $scope $node $sum
                }
            }
            x {
                set parameters [lsearch -all -inline -not -glob [lrange $fields 1 end] *=*]
                dict lappend instances $scope [string tolower [lindex $parameters end]]
            }
        }
    }

    if {![info exists sums]} {
        error "$path: no capacitor on any phase net"
    }
    if {[dict size $sums] > 1} {
        error "$path: phase nets carry capacitors in more than one subcircuit ([join [dict keys $sums] {, }])"
    }
    set owner [lindex [dict keys $sums] 0]
    if {[info exists instances] && [dict exists $instances $owner]} {
        foreach model [dict get $instances $owner] {
            if {$model in $defined} {
                error "$path: [expr {$owner eq {} ? {the top level} : $owner}] instantiates $model, whose capacitors are not followed"
            }
        }
    }
    set result {}
    foreach node $nets {
        if {![dict exists $sums $owner $node]} {
            error "$path: no capacitor on phase net $node"
        }
        dict set result $node [dict get $sums $owner $node]
    }
    return $result
}

# MAIN

proc phasewiring::main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/phase_wiring.tcl ?NETLIST?"
    }
    set path [lindex $arguments 0]
    if {$path eq {}} {
        if {![info exists ::env(SIGNOFF_NETLIST)]} {
            error "no NETLIST given and SIGNOFF_NETLIST not set"
        }
        set path $::env(SIGNOFF_NETLIST)
    }
    set sums [sums $path]
    set largest [tcl::mathfunc::max {*}[dict values $sums]]
    puts [format "phase_wiring_ff = %.6g" [expr {1e15 * $largest}]]
    dict for {node farads} $sums {
        puts [format "* %s %.6g fF" $node [expr {1e15 * $farads}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {phasewiring::main $::argv} message]} {
        puts stderr "phase_wiring: $message"
        exit 1
    }
}
