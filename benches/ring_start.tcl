#!/usr/bin/env tclsh

namespace eval ringstart {
    variable cells 8
    variable minimumRows 100
    variable minimumTail 48
    variable startLimit 10
    variable windowPeriods 8
    variable referenceMhz 39.375
}

proc ringstart::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# INPUT

# Columns come in pairs of time and value: enable first, then p and n of
# every cell in turn, then the current into the supply source.
proc ringstart::read_waveforms {path} {
    variable cells
    variable minimumRows
    if {![file isfile $path] || ![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set width [expr {4 * $cells + 4}]
    set times {}
    set enables {}
    set currents {}
    set differentials [lrepeat $cells {}]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path:$lineNumber: [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path:$lineNumber: \"$field\" is not a number"
            }
        }
        set time [lindex $fields 0]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path:$lineNumber: time $time does not follow [lindex $times end]"
        }
        lappend times $time
        lappend enables [lindex $fields 1]
        for {set i 0} {$i < $cells} {incr i} {
            set p [lindex $fields [expr {4 * $i + 3}]]
            set n [lindex $fields [expr {4 * $i + 5}]]
            lset differentials $i end+1 [expr {$p - $n}]
        }
        lappend currents [lindex $fields end]
    }
    if {[llength $times] < $minimumRows} {
        error "$path: [llength $times] rows, expected at least $minimumRows"
    }
    return [list $times $enables $differentials $currents]
}

# The start is judged from the last rise of enable through half the supply.
proc ringstart::enable_time {times enables vdd} {
    set found {}
    set half [expr {$vdd / 2.0}]
    set lastTime [lindex $times 0]
    set lastValue [lindex $enables 0]
    foreach time [lrange $times 1 end] value [lrange $enables 1 end] {
        if {$lastValue < $half && $value >= $half} {
            set found [expr {$lastTime + ($time - $lastTime) * ($half - $lastValue) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    if {$found eq {}} {
        error "enable never rises through [format %.3g $half] V"
    }
    return $found
}

# CROSSINGS

# Each crossing is {time cell direction peak}; peak is the largest |p - n|
# until the same cell crosses again, empty for a cell's last crossing.
proc ringstart::crossings {times differentials enable} {
    set found {}
    set cell 0
    foreach values $differentials {
        set own {}
        set peak 0.0
        set lastTime [lindex $times 0]
        set lastValue [lindex $values 0]
        foreach time [lrange $times 1 end] value [lrange $values 1 end] {
            if {($value >= 0) != ($lastValue >= 0)} {
                set at [expr {$lastTime + ($time - $lastTime) * $lastValue / ($lastValue - $value)}]
                if {$at > $enable} {
                    if {[llength $own]} {
                        lset own end end $peak
                    }
                    lappend own [list $at $cell [expr {$value >= 0 ? 1 : -1}] {}]
                    set peak 0.0
                }
            }
            set peak [expr {max($peak, abs($value))}]
            set lastTime $time
            set lastValue $value
        }
        lappend found {*}$own
        incr cell
    }
    return [lsort -real -index 0 $found]
}

# JUDGEMENT

proc ringstart::judge {crossings vdd enable} {
    variable cells
    variable minimumTail
    variable startLimit
    set count [llength $crossings]

    # cyclic order and swing
    set first $count
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        lassign [lindex $crossings $j] time cell direction peak
        if {$peak ne {} && $peak < 0.5 * $vdd} {
            break
        }
        if {$j < $count - 1 && [lindex $crossings $j+1 1] != ($cell + 1) % $cells} {
            break
        }
        set first $j
    }

    # interval extremes to the end
    set low Inf
    set high 0.0
    for {set j [expr {$count - 2}]} {$j >= $first} {incr j -1} {
        set interval [expr {[lindex $crossings $j+1 0] - [lindex $crossings $j 0]}]
        set low [expr {min($low, $interval)}]
        set high [expr {max($high, $interval)}]
        set shortest($j) $low
        set longest($j) $high
    }

    # earliest even tail
    set start {}
    for {set k $first} {$k <= $count - $minimumTail} {incr k} {
        set mean [expr {([lindex $crossings end 0] - [lindex $crossings $k 0]) / ($count - 1 - $k)}]
        if {$shortest($k) >= 0.5 * $mean && $longest($k) <= 1.5 * $mean} {
            set start $k
            break
        }
    }
    if {$start eq {}} {
        return [dict create starts 0 reason "no cyclic tail of $minimumTail crossings"]
    }

    set period [expr {2 * $cells * $mean}]
    set startPeriods [expr {([lindex $crossings $start 0] - $enable) / $period}]
    if {$startPeriods > $startLimit} {
        return [dict create starts 0 reason [format "started after %.3g periods, more than %d" \
            $startPeriods $startLimit]]
    }
    return [dict create starts 1 freq_mhz [expr {1e-6 / $period}] start_periods $startPeriods \
        tail $start]
}

# TAIL

# Labels run cell 0 rising to cell 7 rising, then cell 0 falling onwards.
proc ringstart::label {cell direction} {
    variable cells
    expr {$direction > 0 ? $cell : $cells + $cell}
}

proc ringstart::label_name {label} {
    variable cells
    format "cell %d %s" [expr {$label % $cells}] [expr {$label < $cells ? "rising" : "falling"}]
}

# The window runs back from the last crossing to the crossing of the same
# cell and direction windowPeriods periods earlier; returns both indices.
proc ringstart::window {crossings} {
    variable windowPeriods
    set last [expr {[llength $crossings] - 1}]
    if {$last < 0} {
        error "no crossings in the tail"
    }
    lassign [lindex $crossings end] time cell direction
    set found 0
    for {set j [expr {$last - 1}]} {$j >= 0} {incr j -1} {
        if {[lindex $crossings $j 1] == $cell && [lindex $crossings $j 2] == $direction} {
            incr found
            if {$found == $windowPeriods} {
                return [list $j $last]
            }
        }
    }
    error "the tail holds $found whole periods, expected at least $windowPeriods"
}

# Mean interval of every label over the window, in label order. Every label
# must start exactly one interval in each period of the window.
proc ringstart::label_intervals {crossings} {
    variable cells
    variable windowPeriods
    lassign [window $crossings] from to
    for {set j $from} {$j < $to} {incr j} {
        lassign [lindex $crossings $j] time cell direction
        lappend intervals([label $cell $direction]) [expr {[lindex $crossings $j+1 0] - $time}]
    }
    set means {}
    for {set label 0} {$label < 2 * $cells} {incr label} {
        if {![info exists intervals($label)]} {
            error "[label_name $label] starts no interval in the last $windowPeriods periods"
        }
        set count [llength $intervals($label)]
        if {$count != $windowPeriods} {
            error "[label_name $label] starts $count intervals in the last $windowPeriods periods, expected $windowPeriods"
        }
        lappend means [expr {[tcl::mathop::+ {*}$intervals($label)] / $count}]
    }
    return $means
}

# Current by linear interpolation at a time inside the samples.
proc ringstart::current_at {times currents index time} {
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set i0 [lindex $currents $index-1]
    set i1 [lindex $currents $index]
    expr {$i0 + ($i1 - $i0) * ($time - $t0) / ($t1 - $t0)}
}

# Mean of -i(vdd) from start to end by the trapezoid rule, in A.
proc ringstart::mean_current {times currents start end} {
    if {$start < [lindex $times 0] || $end > [lindex $times end] || $end <= $start} {
        error "current window $start to $end lies outside the samples"
    }
    set first [lsearch -sorted -real -bisect $times $start]
    set last [lsearch -sorted -real -bisect $times $end]

    # points of the window in turn, the ends interpolated
    set points [list [list $start [current_at $times $currents [expr {$first + 1}] $start]]]
    for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
        if {[lindex $times $k] > $start && [lindex $times $k] < $end} {
            lappend points [list [lindex $times $k] [lindex $currents $k]]
        }
    }
    if {[lindex $times $last] == $end} {
        lappend points [list $end [lindex $currents $last]]
    } else {
        lappend points [list $end [current_at $times $currents [expr {$last + 1}] $end]]
    }

    set charge 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left t0 i0
        lassign $right t1 i1
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    expr {-$charge / ($end - $start)}
}

# Current, scaled current and interval evenness over the last whole
# periods of the tail, which starts at crossing index tail.
proc ringstart::tail_figures {crossings tail times currents} {
    variable windowPeriods
    variable referenceMhz
    set crossings [lrange $crossings $tail end]
    set means [label_intervals $crossings]
    lassign [window $crossings] from to
    set start [lindex $crossings $from 0]
    set end [lindex $crossings $to 0]

    set current [expr {1e6 * [mean_current $times $currents $start $end]}]
    set frequency [expr {1e-6 * $windowPeriods / ($end - $start)}]
    set average [expr {[tcl::mathop::+ {*}$means] / [llength $means]}]
    set dnl 0.0
    foreach mean $means {
        set dnl [expr {max($dnl, abs($mean / $average - 1))}]
    }
    dict create supply_current_ua $current \
        current_at_fref_ua [expr {$current * $referenceMhz / $frequency}] \
        interval_dnl $dnl intervals $means
}

# MAIN

proc ringstart::main {arguments} {
    if {[llength $arguments] > 2} {
        error "usage: tclsh benches/ring_start.tcl ?FILE? ?VDD?"
    }
    lassign $arguments path vdd
    if {$path eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no FILE given and SIGNOFF_DIR not set"
        }
        set path [file join $::env(SIGNOFF_DIR) ring_start.txt]
    }
    if {$vdd eq {}} {
        if {![info exists ::env(SIGNOFF_VDD)]} {
            error "no VDD given and SIGNOFF_VDD not set"
        }
        set vdd $::env(SIGNOFF_VDD)
    }
    if {![is_number $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }

    lassign [read_waveforms $path] times enables differentials currents
    set enable [enable_time $times $enables $vdd]
    set crossings [crossings $times $differentials $enable]
    set result [judge $crossings $vdd $enable]
    if {[dict get $result starts]} {
        set tail [tail_figures $crossings [dict get $result tail] $times $currents]
    }
    puts "starts = [dict get $result starts]"
    if {[dict get $result starts]} {
        puts [format "freq_mhz = %.6g" [dict get $result freq_mhz]]
        puts [format "start_periods = %.4g" [dict get $result start_periods]]
        puts [format "supply_current_ua = %.6g" [dict get $tail supply_current_ua]]
        puts [format "current_at_fref_ua = %.6g" [dict get $tail current_at_fref_ua]]
        puts [format "interval_dnl = %.4g" [dict get $tail interval_dnl]]
    } else {
        puts "* [dict get $result reason]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ringstart::main $::argv} message]} {
        puts stderr "ring_start: $message"
        exit 1
    }
}
