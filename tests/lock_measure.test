package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches lock.tcl]
source $bench
source [file join $root tests lock_rows.tcl]

close [file tempfile scratch]
file delete $scratch
configure -tmpdir $scratch

# HELPERS

set period [expr {1 / 39.375e6}]
set step [expr {$period / 16}]

# Reference rising edge n of lock_rows with its default phase and enable;
# edge 1 is the first after enable.
proc reference {n} {
    expr {5e-9 + $n * $::period}
}

# Edges of a ring whose cell 0 rises a quarter interval after every
# reference edge, so edge 16 (n - 1) + k is label k of cycle n.
proc ring {args} {
    ring_edges first [expr {[reference 1] + $::step / 4}] {*}$args
}

# A run folder holding lock_wave.txt with the given text; returns the folder.
proc run_folder {name text} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    set channel [open [file join $folder lock_wave.txt] w]
    puts $channel $text
    close $channel
    return $folder
}

# Figures of the rows of lock_rows, measured in this process.
proc measured {args} {
    lockmeas::measure [file join [run_folder case [lock_rows {*}$args]] lock_wave.txt]
}

# Figures that differ from the expected values beyond the resolution of
# their printed lines, as {name measured expected}.
proc differences {figures expected} {
    set tolerances {
        lock_cycles 0 frequency_error_ppm 1e-3 phase_drift_ps 1e-3 edge_dnl 1e-6
        supply_current_ua 1e-3 edge_dnl_index 0 first_cycle_edges 0
    }
    set found {}
    foreach {name value} $expected {
        set own [dict get $figures $name]
        if {abs($own - $value) > [dict get $tolerances $name]} {
            lappend found [list $name $own $value]
        }
    }
    return $found
}

proc run_bench {args} {
    set errorPath [file join [temporaryDirectory] stderr.txt]
    set channel [open |[list [info nameofexecutable] $::bench {*}$args 2> $errorPath]]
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

# Rows with a constant frequency error of 500 ppm and one interval of each
# cycle 6% long, used by the main part and the garbled inputs.
set baseRows [lock_rows edges [ring error 500e-6 weights [stretched 1.06 3]]]

# A run folder of the base rows with line number replaced by text.
proc garbled {name number text} {
    set lines [split $::baseRows \n]
    lset lines $number-1 $text
    run_folder $name [join $lines \n]
}

# IDEAL LOCK

# Every interval is T/16 * 1.0005 * weight, with weight 1.05 at position 3
# and 0.95 at position 4. Cycles 41 to 56 hold 256 intervals, 16 of each
# position, so the span is 16 T * 1.0005: 500 ppm. The 240 intervals of
# the drift span 15 T * 1.0005, so the drift is 500e-6 * 15 * 25.3968 ns
# = 190.476 ps. The worst interval is 1.0005 * 1.05 - 1 = 0.050525 at
# label 3 (cell 3 rising), the shortened one only 1.0005 * 0.95 - 1 =
# -0.049525. Every cycle spans 1.0005 T, within 0.1%, so the ring is in
# lock from cycle 1, and the current is the constant 123 uA.
test lock_measure-1.1 {an ideal locked pattern against the hand calculation} -body {
    set figures [measured edges [ring error 500e-6 weights [stretched 1.05 3]] supply 123e-6]
    differences $figures {
        lock_cycles 1 frequency_error_ppm 500 phase_drift_ps 190.476 edge_dnl 0.050525
        supply_current_ua 123 edge_dnl_index 3 first_cycle_edges 16
    }
} -result {}

# A ring 600 ppm fast spans 0.9994 T a cycle, inside 0.1%, but slips by
# 600e-6 * 15 * 25.3968 ns = 228.571 ps over cycles 41 to 56. Its cell 0
# edge slips ahead of R_28, so cycle 27 holds 17 edges, which must not
# matter.
test lock_measure-2.1 {a slowly slipping ring is in lock but drifts} -body {
    set figures [measured edges [ring error -600e-6]]
    list [differences $figures {
        lock_cycles 1 frequency_error_ppm 600 phase_drift_ps 228.571 edge_dnl 0.0006
    }] [expr {[dict get $figures phase_drift_ps] > 10}]
} -result {{} 1}

# LIMITS

test lock_measure-3.1 {frequency error just past and just inside 1000 ppm} -body {
    # every cycle of the slow ring is also 0.1001% long, so none is in lock
    set fast [measured edges [ring error -999e-6]]
    set slow [measured edges [ring error 1001e-6]]
    list [differences $fast {frequency_error_ppm 999 lock_cycles 1}] \
        [differences $slow {frequency_error_ppm 1001 lock_cycles 57}]
} -result {{} {}}

# An error e gives a drift of e * 15 T, so 10.2 ps needs e = 10.2e-12 /
# (15 * 25.3968e-9) = 26.775 ppm and 9.8 ps 25.725 ppm.
test lock_measure-3.2 {drift just past and just inside 10 ps, slow and fast} -body {
    set found {}
    foreach {drift sign} {10.2 1 9.8 1 10.2 -1} {
        set error [expr {$sign * $drift * 1e-12 / (15 * $period)}]
        set figures [measured edges [ring error $error]]
        lappend found [differences $figures [list phase_drift_ps $drift \
            frequency_error_ppm [expr {abs($error) * 1e6}]]]
    }
    return $found
} -result {{} {} {}}

test lock_measure-3.3 {edge dnl just past and just inside 0.15} -body {
    set high [measured edges [ring weights [stretched 1.151 6]]]
    set low [measured edges [ring weights [stretched 1.149 6]]]
    list [differences $high {edge_dnl 0.151 edge_dnl_index 6}] \
        [differences $low {edge_dnl 0.149 edge_dnl_index 6}]
} -result {{} {}}

# Interval 791 lies inside cycle 50 (edges 784 to 799), so only the span
# of cycle 50 grows, by extra / 16 of T.
test lock_measure-3.4 {a cycle 0.101% long is out of lock, one 0.099% long in lock} -body {
    set out [measured edges [ring intervals [list 791 [expr {0.00101 * 16}]]]]
    set in [measured edges [ring intervals [list 791 [expr {0.00099 * 16}]]]]
    list [dict get $out lock_cycles] [dict get $in lock_cycles]
} -result {51 1}

# Intervals 16 n - 1, which close cycles n below lock, alternate 0.2% of
# T long and short, so each of those cycles spans T (1 +/- 0.002).
proc settling {lock} {
    set intervals {}
    for {set n 1} {$n < $lock} {incr n} {
        lappend intervals [expr {16 * $n - 1}] [expr {$n % 2 ? 0.032 : -0.032}]
    }
    return $intervals
}

test lock_measure-3.5 {a ring that comes into lock at cycle 41 and one at cycle 40} -body {
    list [dict get [measured edges [ring intervals [settling 41]]] lock_cycles] \
        [dict get [measured edges [ring intervals [settling 40]]] lock_cycles]
} -result {41 40}

# WORST AND FIRST

# Edge 640 starts cycle 41, so interval 640 is the first of the window
# (label 0) and interval 895 the last (label 15). Intervals 639 and 896
# just outside it deviate by 0.2 and must not count.
test lock_measure-4.1 {the largest dnl of either sign, early or late in the window} -body {
    set found {}
    foreach {early late} {0.12 -0.09 -0.12 0.09 0.09 -0.12 -0.09 0.12} {
        set figures [measured edges [ring intervals [list 639 0.2 640 $early 895 $late 896 -0.2]]]
        lappend found [list [format %.6f [dict get $figures edge_dnl]] [dict get $figures edge_dnl_index]]
    }
    return $found
} -result {{0.120000 0} {0.120000 0} {0.120000 15} {0.120000 15}}

# Interval 79 closes cycle 5 and interval 799 closes cycle 50; each makes
# its cycle 0.2% long.
test lock_measure-4.2 {lock counts from after the last unlocked cycle} -body {
    list [dict get [measured edges [ring intervals {79 0.032}]] lock_cycles] \
        [dict get [measured edges [ring intervals {799 0.032}]] lock_cycles] \
        [dict get [measured edges [ring intervals {79 0.032 799 -0.032}]] lock_cycles]
} -result {6 51 51}

test lock_measure-4.3 {a ring that starts at cycle 30 is not in lock before it} -body {
    set figures [measured edges [ring_edges first [expr {[reference 30] + $step / 4}]]]
    list [dict get $figures lock_cycles] [format %.3f [dict get $figures frequency_error_ppm]]
} -result {30 0.000}

# EDGES ON THE REFERENCE

# Cell 0 rises 1 ps after reference edge n in some cycles and 1 ps before
# it in others, so the edge changes cycle from one cycle to the next. Its
# offsets are equal in the cycles whose edges the figures read (41, 56 and
# 57 when it follows R_41, 42 and 57 when it leads it), so the figures
# must equal those of a ring without jitter: zero drift and zero error.
# Had the edges been picked by cycle, one end would start on another label
# and the figures would move by a whole interval (1587 ps of drift, or
# about 3900 ppm).
proc jittered {offset exception} {
    set shifts {}
    for {set n 1} {$n <= 60} {incr n} {
        set shift [expr {$n % 2 ? $offset : -$offset}]
        if {$n == $exception} {
            set shift 1e-12
        }
        lappend shifts [expr {16 * ($n - 1)}] $shift
    }
    ring_edges first [reference 1] shifts $shifts
}

test lock_measure-5.1 {an edge jittering across the reference edge, after it at cycle 41} -body {
    differences [measured edges [jittered 1e-12 56]] {
        frequency_error_ppm 0 phase_drift_ps 0 lock_cycles 1 first_cycle_edges 16
    }
} -result {}

test lock_measure-5.2 {an edge jittering across the reference edge, before it at cycle 41} -body {
    differences [measured edges [jittered -1e-12 57]] {
        frequency_error_ppm 0 phase_drift_ps 0 lock_cycles 1 first_cycle_edges 16
    }
} -result {}

# CURRENT

# The supply ripples by half its mean at the reference frequency, which
# averages out over 16 whole cycles, at another frequency and duty.
test lock_measure-6.1 {a rippled current at 38.98 MHz and 30% duty} -body {
    set slow [expr {1 / 38.98e6}]
    set figures [measured period $slow duty 0.3 supply 87e-6 ripple 0.5 \
        edges [ring_edges first [expr {5e-9 + 1.25 * $slow / 16 + $slow}] period $slow]]
    list [format %.2f [dict get $figures supply_current_ua]] [dict get $figures lock_cycles] \
        [format %.3f [dict get $figures frequency_error_ppm]]
} -result {87.00 1 0.000}

# The current rises in a straight line from 100 uA 1 ns before R_41 to
# 200 uA 1 ns after R_57, so its mean over the window is its midpoint,
# 150 uA; 1 mA outside those points must not count.
test lock_measure-6.2 {the mean current covers R_41 to R_57 exactly} -body {
    set start [reference 41]
    set end [reference 57]
    set points [list 0.0 1e-3 [expr {$start - 2e-9}] 1e-3 [expr {$start - 1e-9}] 100e-6 \
        [expr {$end + 1e-9}] 200e-6 [expr {$end + 2e-9}] 1e-3]
    format %.3f [dict get [measured edges [ring] current $points] supply_current_ua]
} -result 150.000

# FAILURES

test lock_measure-7.1 {a missing file} -body {
    file mkdir [file join [temporaryDirectory] empty]
    run_bench [file join [temporaryDirectory] empty]
} -match glob -result {1 {} {lock: no waveform file */empty/lock_wave.txt}}

test lock_measure-7.2 {a row with 21 fields} -body {
    set line [lrange [lindex [split $baseRows \n] 99] 0 end-1]
    run_bench [garbled short_row 100 $line]
} -match glob -result {1 {} {lock: */short_row/lock_wave.txt:100: 21 fields, expected 22}}

test lock_measure-7.3 {a field that is not a number} -body {
    set line [lreplace [lindex [split $baseRows \n] 199] 5 5 1.2x]
    run_bench [garbled word 200 $line]
} -match glob -result {1 {} {lock: */word/lock_wave.txt:200: "1.2x" is not a number}}

test lock_measure-7.4 {a time that goes back} -body {
    set lines [split $baseRows \n]
    set time [lindex $lines 297 0]
    set line [lmap {own value} [lindex $lines 299] { list $time $value }]
    run_bench [garbled back 300 [join $line]]
} -match glob -result {1 {} {lock: */back/lock_wave.txt:300: time * does not follow *}}

test lock_measure-7.5 {50 whole cycles after enable} -body {
    run_bench [run_folder few [lock_rows cycles 50 edges [ring]]]
} -result {1 {} {lock: 50 whole reference cycles after enable, expected at least 57}}

test lock_measure-7.6 {enable never rises} -body {
    run_bench [run_folder low [lock_rows enable {} edges [ring]]]
} -result {1 {} {lock: enable never rises through half its largest value (0 V)}}

# Edge 709 is label 5 (cell 5 rising) of cycle 45; cell 5 then stays low
# until its next crossing, which rises instead of falling.
test lock_measure-7.7 {a missing crossing in cycle 45} -body {
    run_bench [run_folder missing [lock_rows edges [ring] drop 709]]
} -result {1 {} {lock: reference cycle 45 holds 15 edges, expected 16}}

test lock_measure-7.8 {a negative mean current} -body {
    run_bench [run_folder negative [lock_rows edges [ring] supply -10e-6]]
} -result {1 {} {lock: mean supply current -10 uA over cycles 41 to 56 is negative}}

test lock_measure-7.9 {a ring that stops in cycle 52} -body {
    run_bench [run_folder stopped [lock_rows edges [ring count [expr {16 * 52 - 5}]]]]
} -result {1 {} {lock: 0 edges after reference cycle 56, expected at least 16}}

test lock_measure-7.10 {time columns that disagree} -body {
    set line [lreplace [lindex [split $baseRows \n] 49] 4 4 1e-3]
    run_bench [garbled skewed 50 $line]
} -match glob -result {1 {} {lock: */skewed/lock_wave.txt:50: time 1e-3 of d0 differs from *}}

test lock_measure-7.11 {an integer with a leading zero} -body {
    set line [lreplace [lindex [split $baseRows \n] 9] 3 3 010]
    list [catch {lockmeas::read_wave [file join [garbled octal 10 $line] lock_wave.txt]} message] $message
} -match glob -result {1 {*/octal/lock_wave.txt:10: "010" is not a number}}

test lock_measure-7.12 {two arguments} -body {
    run_bench a b
} -result {1 {} {lock: usage: tclsh benches/lock.tcl ?RUN_FOLDER?}}

# MAIN

# As 1.1 but with a 6% long interval: 1.0005 * 1.06 - 1 = 0.06053.
set mainLines {lock_cycles = 1
frequency_error_ppm = 500.000
phase_drift_ps = 190.476
edge_dnl = 0.06053
supply_current_ua = 123.000
edge_dnl_index = 3
first_cycle_edges = 16
}

test lock_measure-8.1 {the run folder as the argument} -body {
    run_bench [run_folder main $baseRows]
} -result [list 0 $mainLines {}]

test lock_measure-8.2 {the run folder from SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [run_folder signoff $baseRows]
} -body {
    run_bench
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result [list 0 $mainLines {}]

cleanupTests
file delete -force $scratch
