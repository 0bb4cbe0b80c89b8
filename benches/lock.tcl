#!/usr/bin/env tclsh

namespace eval lockmeas {
    variable cells 8
    variable firstCycle 41                 ;# first locked cycle judged
    variable lastCycle 56
    variable lockTolerance 0.001
    variable waveFile lock_wave.txt
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# An integer with a leading zero is refused, since Tcl would read it as
# octal.
proc lockmeas::is_number {text} {
    variable number
    expr {[regexp "^$number\$" $text] && ![regexp {^[-+]?0[0-9]+$} $text]}
}

# Line number of the character at index of text.
proc lockmeas::line_of {text index} {
    expr {[regexp -all {\n} [string range $text 0 $index-1]] + 1}
}

# INPUT

# Columns come in pairs of time and value: enable, ref, d0 to d7, then the
# supply current. Returns a dict of lists.
proc lockmeas::read_wave {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Fields are checked a whole line at a time, which is fast but lets
    # through a stray character or an octal integer, so the first line
    # holding either is checked field by field.
    set suspect Inf
    foreach pattern {{[^0-9eE.+\-\s]} {(?:^|\s)[-+]?0[0-9]+(?=\s|$)}} {
        if {[regexp -indices $pattern $text at]} {
            set suspect [expr {min($suspect, [line_of $text [lindex $at 1]])}]
        }
    }

    foreach name {times enables reference d0 d1 d2 d3 d4 d5 d6 d7 currents} {
        set $name {}
    }
    set lastTime {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {$lineNumber == $suspect || [catch {llength $line} count]} {
            set line [regexp -all -inline {\S+} $line]
            set count [llength $line]
        }
        if {$count == 0} {
            continue
        }
        if {$count != 22} {
            error "$path:$lineNumber: $count fields, expected 22"
        }
        lassign $line t e t1 r t2 v0 t3 v1 t4 v2 t5 v3 t6 v4 t7 v5 t8 v6 t9 v7 t10 i
        if {$lineNumber == $suspect || [catch {::tcl::mathop::+ $t $e $r $v0 $v1 $v2 $v3 $v4 $v5 $v6 $v7 $i}]} {
            foreach field $line {
                if {![is_number $field]} {
                    error "$path:$lineNumber: \"$field\" is not a number"
                }
            }
        }
        if {$lastTime ne {} && $t <= $lastTime} {
            error "$path:$lineNumber: time $t does not follow $lastTime"
        }

        # wrdata writes one time scale for every vector
        foreach own [list $t1 $t2 $t3 $t4 $t5 $t6 $t7 $t8 $t9 $t10] vector {ref d0 d1 d2 d3 d4 d5 d6 d7 isup} {
            if {$own ne $t && !([is_number $own] && $own == $t)} {
                error "$path:$lineNumber: time $own of $vector differs from $t"
            }
        }

        lappend times $t
        lappend enables $e
        lappend reference $r
        lappend d0 $v0
        lappend d1 $v1
        lappend d2 $v2
        lappend d3 $v3
        lappend d4 $v4
        lappend d5 $v5
        lappend d6 $v6
        lappend d7 $v7
        lappend currents $i
        set lastTime $t
    }
    if {[llength $times] < 2} {
        error "$path: [llength $times] rows, expected at least 2"
    }
    dict create times $times enables $enables reference $reference \
        differentials [list $d0 $d1 $d2 $d3 $d4 $d5 $d6 $d7] currents $currents
}

# CROSSINGS

# Times where values rise through level, by linear interpolation.
proc lockmeas::rising_crossings {times values level} {
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$lastValue < $level && $value >= $level} {
            lappend found [expr {$lastTime + ($time - $lastTime) * ($level - $lastValue) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

proc lockmeas::half_rises {times values name} {
    set level [expr {[tcl::mathfunc::max {*}$values] / 2.0}]
    set found [rising_crossings $times $values $level]
    if {![llength $found]} {
        error "$name never rises through half its largest value ([format %.4g $level] V)"
    }
    return $found
}

proc lockmeas::enable_time {times enables} {
    lindex [half_rises $times $enables enable] end
}

# Reference rising edges at or after enable.
proc lockmeas::reference_edges {times references enable} {
    set found {}
    foreach edge [half_rises $times $references ref] {
        if {$edge >= $enable} {
            lappend found $edge
        }
    }
    return $found
}

# Every zero crossing of every differential after enable as {time label},
# sorted by time. The label is the cell for a rising differential and
# cells + cell for a falling one.
proc lockmeas::edges {times differentials enable} {
    variable cells
    set found {}
    set cell 0
    foreach values $differentials {
        set lastTime [lindex $times 0]
        set lastValue [lindex $values 0]
        foreach time [lrange $times 1 end] value [lrange $values 1 end] {
            if {($value >= 0) != ($lastValue >= 0)} {
                set at [expr {$lastTime + ($time - $lastTime) * $lastValue / ($lastValue - $value)}]
                if {$at > $enable} {
                    lappend found [list $at [expr {$value >= 0 ? $cell : $cells + $cell}]]
                }
            }
            set lastTime $time
            set lastValue $value
        }
        incr cell
    }
    lsort -real -index 0 $found
}

# Index of the first of the sorted times at or after time; the length of
# the list when none is.
proc lockmeas::first_at {sortedTimes time} {
    set index [lsearch -sorted -real -bisect $sortedTimes $time]
    if {$index >= 0 && [lindex $sortedTimes $index] == $time} {
        return $index
    }
    expr {$index + 1}
}

# CURRENT

proc lockmeas::value_at {times values index time} {
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Mean of the samples from start to end by the trapezoid rule, both ends
# interpolated.
proc lockmeas::mean_between {times values start end} {
    if {$start <= [lindex $times 0] || $end > [lindex $times end] || $end <= $start} {
        error "current window $start to $end lies outside the samples"
    }
    set first [first_at $times $start]
    set last [first_at $times $end]

    set lastTime $start
    set lastValue [value_at $times $values $first $start]
    set charge 0.0
    for {set k $first} {$k < $last} {incr k} {
        set time [lindex $times $k]
        set value [lindex $values $k]
        set charge [expr {$charge + 0.5 * ($lastValue + $value) * ($time - $lastTime)}]
        set lastTime $time
        set lastValue $value
    }
    set value [value_at $times $values $last $end]
    set charge [expr {$charge + 0.5 * ($lastValue + $value) * ($end - $lastTime)}]
    expr {$charge / ($end - $start)}
}

# FIGURES

# Edge time by index; an index past the last edge is an error, never an
# empty value.
proc lockmeas::edge_at {edgeTimes index} {
    if {$index < 0 || $index >= [llength $edgeTimes]} {
        error "edge $index is needed but only [llength $edgeTimes] edges follow enable"
    }
    lindex $edgeTimes $index
}

# Cycle n runs from reference edge n to n + 1; a cycle without an edge of
# its own is never in lock.
proc lockmeas::in_lock {edgeTimes references period n} {
    variable cells
    variable lockTolerance
    set start [lindex $references $n-1]
    set i [first_at $edgeTimes $start]
    if {$i >= [llength $edgeTimes] || [lindex $edgeTimes $i] >= [lindex $references $n]} {
        return 0
    }
    set span [expr {[edge_at $edgeTimes [expr {$i + 2 * $cells}]] - [lindex $edgeTimes $i]}]
    expr {abs($span / $period - 1) <= $lockTolerance}
}

proc lockmeas::lock_cycles {edgeTimes references period} {
    variable lastCycle
    set lock [expr {$lastCycle + 1}]
    for {set n $lastCycle} {$n >= 1} {incr n -1} {
        if {![in_lock $edgeTimes $references $period $n]} {
            break
        }
        set lock $n
    }
    return $lock
}

# Edge counts of the judged cycles. The count boundaries follow the
# reference edges but sit half an edge interval before the first edge of
# cycle 41, because in lock an edge can sit on a reference edge and
# jitter across it, which would move it between cycles.
proc lockmeas::cycle_counts {edgeTimes references period first} {
    variable cells
    variable firstCycle
    variable lastCycle
    set step [expr {$period / (2 * $cells)}]
    set anchor [lindex $edgeTimes $first]
    set gap [expr {$first > 0 ? $anchor - [lindex $edgeTimes $first-1] : $step}]
    set offset [expr {$anchor - min($gap, $step) / 2 - [lindex $references $firstCycle-1]}]

    set counts {}
    set from [first_at $edgeTimes [expr {[lindex $references $firstCycle-1] + $offset}]]
    for {set n $firstCycle} {$n <= $lastCycle} {incr n} {
        set to [first_at $edgeTimes [expr {[lindex $references $n] + $offset}]]
        lappend counts [expr {$to - $from}]
        set from $to
    }
    return $counts
}

proc lockmeas::figures {wave} {
    variable cells
    variable firstCycle
    variable lastCycle
    set times [dict get $wave times]
    set perCycle [expr {2 * $cells}]

    # reference
    set enable [enable_time $times [dict get $wave enables]]
    set references [reference_edges $times [dict get $wave reference] $enable]
    set whole [expr {[llength $references] - 1}]
    if {$whole < $lastCycle + 1} {
        error "[expr {max($whole, 0)}] whole reference cycles after enable, expected at least [expr {$lastCycle + 1}]"
    }
    set period [expr {([lindex $references end] - [lindex $references 0]) / $whole}]

    # edges
    set edges [edges $times [dict get $wave differentials] $enable]
    set edgeTimes [lmap edge $edges { lindex $edge 0 }]
    set beyond [expr {[llength $edgeTimes] - [first_at $edgeTimes [lindex $references $lastCycle]]}]
    if {$beyond < $perCycle} {
        error "$beyond edges after reference cycle $lastCycle, expected at least $perCycle"
    }
    set first [first_at $edgeTimes [lindex $references $firstCycle-1]]
    set counts [cycle_counts $edgeTimes $references $period $first]
    set n $firstCycle
    foreach count $counts {
        if {$count != $perCycle} {
            error "reference cycle $n holds $count edges, expected $perCycle"
        }
        incr n
    }

    # lock, frequency and drift
    set lock [lock_cycles $edgeTimes $references $period]
    set windowCycles [expr {$lastCycle - $firstCycle + 1}]
    set last [expr {$first + $windowCycles * $perCycle}]
    set span [expr {[edge_at $edgeTimes $last] - [edge_at $edgeTimes $first]}]
    set frequencyError [expr {abs($span / ($windowCycles * $period) - 1)}]
    set shift [expr {($windowCycles - 1) * $perCycle}]
    set sum 0.0
    for {set k 0} {$k < $perCycle} {incr k} {
        set sum [expr {$sum + [edge_at $edgeTimes [expr {$first + $shift + $k}]]
            - [edge_at $edgeTimes [expr {$first + $k}]]}]
    }
    set drift [expr {abs($sum / $perCycle - ($windowCycles - 1) * $period)}]

    # edge dnl, the first worst interval kept
    set step [expr {$period / $perCycle}]
    set dnl -1.0
    for {set j $first} {$j < $last} {incr j} {
        set deviation [expr {abs(([edge_at $edgeTimes [expr {$j + 1}]] - [lindex $edgeTimes $j]) / $step - 1)}]
        if {$deviation > $dnl} {
            set dnl $deviation
            set worst [lindex $edges $j 1]
        }
    }

    # supply current
    set current [mean_between $times [dict get $wave currents] [lindex $references $firstCycle-1] \
        [lindex $references $lastCycle]]
    if {$current < 0} {
        error [format "mean supply current %.4g uA over cycles %d to %d is negative" \
            [expr {1e6 * $current}] $firstCycle $lastCycle]
    }

    dict create lock_cycles $lock \
        frequency_error_ppm [expr {1e6 * $frequencyError}] \
        phase_drift_ps [expr {1e12 * $drift}] \
        edge_dnl $dnl \
        supply_current_ua [expr {1e6 * $current}] \
        edge_dnl_index $worst \
        first_cycle_edges [lindex $counts 0]
}

proc lockmeas::measure {path} {
    figures [read_wave $path]
}

proc lockmeas::report {figures} {
    set formats {
        lock_cycles %d frequency_error_ppm %.3f phase_drift_ps %.3f edge_dnl %.5f
        supply_current_ua %.3f edge_dnl_index %d first_cycle_edges %d
    }
    set lines {}
    foreach {name form} $formats {
        lappend lines [format "%s = $form" $name [dict get $figures $name]]
    }
    join $lines \n
}

# MAIN

proc lockmeas::main {arguments} {
    variable waveFile
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/lock.tcl ?RUN_FOLDER?"
    }
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no RUN_FOLDER given and SIGNOFF_DIR not set"
    }
    puts [report [measure [file join $folder $waveFile]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lockmeas::main $::argv} message]} {
        puts stderr "lock: $message"
        exit 1
    }
}
