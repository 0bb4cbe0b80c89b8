package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# HELPERS

# The values of the last signoff run, which signoff.test makes, as a dict
# from "row|where" to the value; every line parsed, every place once
proc run_values {} {
    set path [file join $::root build signoff multiplier spec values.csv]
    if {![file exists $path]} {
        error "no signoff run has left $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv starts with \"[lindex $lines 0]\""
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),([^,]+),([^,]*),([^,]*),([^,]*)$} $line -> row where value]} {
            error "values.csv holds the unparsed line \"$line\""
        }
        if {[dict exists $values $row|$where]} {
            error "values.csv gives $row twice at $where"
        }
        dict set values $row|$where $value
    }
    return $values
}

proc value_of {values row where} {
    if {![dict exists $values $row|$where] || ![string is double -strict [dict get $values $row|$where]]} {
        error "the signoff run gave no value of $row at $where"
    }
    dict get $values $row|$where
}

# OPEN LOOP

# With the loop held open the ring runs at the free-running error e of its
# code. Only the rising half period is injected, so cell 0's interval takes
# the error of the fifteen other stages of a period and the DNL is about
# 15 |e|; an injector of both halves would give 7 |e|. The error is the one
# measured on the chosen code, since the printed trim error comes from the
# middle code and the plan's ratio.
test signoff_lock-1.1 {the open-loop DNL at tt is 15 times the chosen code's measured error, within 35%} -body {
    set values [run_values]
    set dnl [value_of $values lock_open_dnl {tt loop_open=1}]
    set error [expr {abs([value_of $values lock_open_code_error {tt loop_open=1}]) / 100.0}]
    set expected [expr {15 * $error}]
    if {abs($dnl / $expected - 1) > 0.35} {
        error [format "open-loop DNL %.3f against 15e = %.3f and 7e = %.3f" $dnl $expected [expr {7 * $error}]]
    }
    return ok
} -result ok

test signoff_lock-1.2 {the closed loop at tt leaves less DNL than the open loop} -body {
    set values [run_values]
    set open [value_of $values lock_open_dnl {tt loop_open=1}]
    set closed [value_of $values edge_dnl tt]
    if {$closed >= $open} {
        error [format "closed-loop DNL %.3f, open-loop %.3f" $closed $open]
    }
    return ok
} -result ok

# FINE RANGE

# At the middle code (bit 0 set) the output carries 31 units and the fine
# tail 5 NMOS units of a diode fed by 7 + 1, so 20 units; its NMOS pair is
# in weak inversion, and 0.15 V is about four times n kT/q, so it steers
# all but 1.5% of the tail one way: the NMOS starving current moves by
# 10 x 0.97 of its 31 units, x = 0.313 either way. A stage's delay is the
# mean of its rising and falling ramps, so the frequency moves by
# 2 / (1 + 1 / (1 + x)) - 1: +13.5% above vbn and -18.6% below it.
test signoff_lock-2.1 {the fine range at tt is +13.5% and -18.6% by hand, within 35%} -body {
    set values [run_values]
    set up [value_of $values fine_range_up tt]
    set down [value_of $values fine_range_down tt]
    if {$up <= 0 || $down >= 0} {
        error [format "fine range %+.2f%% above and %+.2f%% below, expected faster above and slower below" $up $down]
    }
    foreach {side value expected} [list above $up 13.5 below $down -18.6] {
        if {abs($value / $expected - 1) > 0.35} {
            error [format "fine range %+.2f%% %s vbn against %+.1f%% by hand" $value $side $expected]
        }
    }
    return ok
} -result ok

cleanupTests
