package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches phase_wiring.tcl]
set cases [file join $root tests cases]
source $script

close [file tempfile scratch]
file delete $scratch
configure -tmpdir $scratch

# HELPERS

# exit code, standard output and standard error of the script
proc run_wiring {args} {
    set errorPath [file join [temporaryDirectory] stderr.txt]
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2> $errorPath]]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set channel [open $errorPath]
    set errors [string trim [read $channel]]
    close $channel
    file delete $errorPath
    list $code $output $errors
}

proc case {name} {
    file join $::cases $name
}

# exit code, the figure line, the comment line of one net, standard error
proc figure_and_net {name net} {
    lassign [run_wiring [case $name]] code output errors
    set lines [split [string trimright $output \n] \n]
    list $code [lindex $lines 0] [lsearch -inline -glob $lines "\\* $net *"] $errors
}

# VALUES

test phase_wiring-1.1 {numbers with and without a scale suffix} -body {
    lmap text {3.15209e-15 2.5f 1.5fF .5p 1E-15 2.5F 1meg 4} {
        format %.6g [phasewiring::value $text]
    }
} -result {3.15209e-15 2.5e-15 1.5e-15 5e-13 1e-15 2.5e-15 1e+06 4}

test phase_wiring-1.2 {values that are not numbers} -body {
    lmap text {2.5x abc 1e f 1.5ff2 {} 2..5 1e-15farad} {
        phasewiring::value $text
    }
} -result {{} {} {} {} {} {} {} {}}

# SUMS

test phase_wiring-2.1 {largest net just past 8 fF, first in the file} -body {
    figure_and_net wiring_past_first.spice p0
} -result {0 {phase_wiring_ff = 8.01} {* p0 8.01 fF} {}}

test phase_wiring-2.2 {largest net just past 8 fF, last in the file} -body {
    figure_and_net wiring_past_last.spice n7
} -result {0 {phase_wiring_ff = 8.01} {* n7 8.01 fF} {}}

test phase_wiring-2.3 {largest net just under 8 fF, first in the file} -body {
    figure_and_net wiring_under_first.spice p0
} -result {0 {phase_wiring_ff = 7.99} {* p0 7.99 fF} {}}

test phase_wiring-2.4 {largest net just under 8 fF, last in the file} -body {
    figure_and_net wiring_under_last.spice n7
} -result {0 {phase_wiring_ff = 7.99} {* n7 7.99 fF} {}}

test phase_wiring-2.5 {one line for the figure and one for every phase net} -body {
    lassign [run_wiring [case wiring_past_first.spice]] code output
    set lines [split [string trimright $output \n] \n]
    list [llength $lines] [lmap line [lrange $lines 1 end] { lindex $line 1 }]
} -result {17 {p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7}}

test phase_wiring-2.6 {suffixes, continuation lines, pieces of a net and upper case} -body {
    set sums [phasewiring::sums [case wiring_forms.spice]]
    lmap net {p0 n0 p1 n1 p2 p3 n4 n7} { format %.6g [expr {1e15 * [dict get $sums $net]}] }
} -result {8.5 8.5 7.5 6 7 6.5 7 6}

test phase_wiring-2.7 {the netlist named by SIGNOFF_NETLIST} -setup {
    set saved [array get env SIGNOFF_*]
} -body {
    set env(SIGNOFF_NETLIST) [case wiring_forms.spice]
    lindex [run_wiring] 1
} -cleanup {
    unset -nocomplain env(SIGNOFF_NETLIST)
    array set env $saved
} -match glob -result "phase_wiring_ff = 8.5\n*"

# FAILURES

test phase_wiring-3.1 {missing file} -body {
    run_wiring [case absent.spice]
} -match glob -result {1 {} {phase_wiring: no netlist */absent.spice}}

test phase_wiring-3.2 {a folder in place of the file} -body {
    run_wiring $cases
} -match glob -result {1 {} {phase_wiring: no netlist *cases}}

test phase_wiring-3.3 {no netlist given and none in the environment} -setup {
    set saved [array get env SIGNOFF_*]
    unset -nocomplain env(SIGNOFF_NETLIST)
} -body {
    run_wiring
} -cleanup {
    array set env $saved
} -result {1 {} {phase_wiring: no NETLIST given and SIGNOFF_NETLIST not set}}

test phase_wiring-3.4 {a phase net with only a capacitor to itself} -body {
    run_wiring [case wiring_missing_net.spice]
} -match glob -result {1 {} {phase_wiring: *: no capacitor on phase net n5}}

test phase_wiring-3.5 {capacitor line without a value} -body {
    run_wiring [case wiring_short_line.spice]
} -match glob -result {1 {} {phase_wiring: *wiring_short_line.spice:10: capacitor "Cw6 p3 vss" is not NAME NODE NODE VALUE}}

test phase_wiring-3.6 {capacitor value that is not a number} -body {
    run_wiring [case wiring_bad_value.spice]
} -match glob -result {1 {} {phase_wiring: *:10: capacitor Cw6 has value "2.5x", not a number}}

test phase_wiring-3.7 {capacitor line with a field that is not read} -body {
    run_wiring [case wiring_extra_field.spice]
} -match glob -result {1 {} {phase_wiring: *:10: capacitor "Cw6 p3 vss 6e-15 m=2" is not NAME NODE NODE VALUE}}

test phase_wiring-3.8 {continuation line with no card before it} -body {
    run_wiring [case wiring_stray_continuation.spice]
} -match glob -result {1 {} {phase_wiring: *:1: continuation line with no card before it}}

test phase_wiring-3.9 {an included file is not followed} -body {
    run_wiring [case wiring_include.spice]
} -match glob -result {1 {} {phase_wiring: *:12: .include is not followed}}

test phase_wiring-3.10 {a subcircuit of the same file inside the ring} -body {
    run_wiring [case wiring_hierarchy.spice]
} -match glob -result {1 {} {phase_wiring: *: ring instantiates delay_cell, whose capacitors are not followed}}

test phase_wiring-3.11 {phase nets in two subcircuits} -body {
    run_wiring [case wiring_two_parts.spice]
} -match glob -result {1 {} {phase_wiring: *: phase nets carry capacitors in more than one subcircuit (other, ring)}}

test phase_wiring-3.12 {a netlist without capacitors} -body {
    run_wiring [case wiring_no_capacitors.spice]
} -match glob -result {1 {} {phase_wiring: *: no capacitor on any phase net}}

cleanupTests
file delete -force $scratch
