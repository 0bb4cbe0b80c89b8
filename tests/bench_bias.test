package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches bench_bias.tcl]
set cases [file join $root tests cases]

# exit code, standard output and standard error of the generator
proc run_bias {args} {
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

set sizes [file join $cases bias_sizes.sizes]

# the device line of one diode, by instance name
proc diode_line {output name} {
    lsearch -inline -glob [split $output \n] "$name *"
}

test bench_bias-1.1 {the diodes copy the main starving devices, continuation lines included} -body {
    lassign [run_bias [file join $cases bias_cell.spice] $sizes] code output errors
    list $code $errors \
        [regexp -inline {w=\S+ l=\S+} [diode_line $output xbn]] \
        [regexp -inline {w=\S+ l=\S+} [diode_line $output xbp]]
} -result {0 {} {{w=0.6 l=2.5}} {{w=1.68 l=1.75}}}

test bench_bias-1.2 {each diode joins gate and drain on its bias node and sits on its rail} -body {
    lassign [run_bias [file join $cases bias_cell.spice] $sizes] code output errors
    list [lrange [diode_line $output xbn] 1 5] [lrange [diode_line $output xbp] 1 5] \
        [lindex [lsearch -inline -glob [split $output \n] .subckt*] 1]
} -result {{vbn vbn vss vss sky130_fd_pr__nfet_01v8} {vbp vbp vddb vddb sky130_fd_pr__pfet_01v8} bench_bias}

test bench_bias-2.1 {a missing starving device fails} -body {
    run_bias [file join $cases bias_no_nmos.spice] $sizes
} -match glob -result {1 {} {*no device Mmainp_ns}}

test bench_bias-2.2 {a width that is not a number fails} -body {
    run_bias [file join $cases bias_garbled.spice] $sizes
} -match glob -result {1 {} {*XMmainp_ps has no w}}

test bench_bias-2.3 {a missing netlist fails} -body {
    run_bias [file join [temporaryDirectory] absent.spice] $sizes
} -match glob -result {1 {} {*no netlist*absent.spice}}

test bench_bias-2.4 {no argument, or the netlist alone, fails} -body {
    list [run_bias] [run_bias [file join $cases bias_cell.spice]]
} -match glob -result {{1 {} {*usage*}} {1 {} {*usage*}}}

test bench_bias-1.3 {the bench current is the one the sizes give} -body {
    lassign [run_bias [file join $cases bias_cell.spice] $sizes] code output errors
    lsearch -inline -glob [split $output \n] .param*
} -result {.param ibias=8.2500u}

test bench_bias-2.5 {sizes without the bias current fail} -body {
    run_bias [file join $cases bias_cell.spice] [file join $cases check sizes_no_bias.sizes]
} -match glob -result {1 {} {*gives no bias current_ua}}

test bench_bias-2.6 {a missing sizes file fails} -body {
    run_bias [file join $cases bias_cell.spice] [file join [temporaryDirectory] absent.sizes]
} -match glob -result {1 {} {*no sizes file*absent.sizes}}

cleanupTests
