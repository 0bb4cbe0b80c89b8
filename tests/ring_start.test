package require tcltest
namespace import ::tcltest::*

set bench [file join [file dirname [file dirname [file normalize [info script]]]] benches ring_start.tcl]
source $bench

close [file tempfile scratch]
file delete $scratch
configure -tmpdir $scratch

# GENERATOR

# Cell i crosses at start + (i + 8m) * period/16, spread by weights, one
# list entry per interval of a period. Before start every node sits still.
# Enable rises at enable; early {rise fall} adds an earlier enable pulse
# during which the ring runs a burst of its own.
proc ring_rows {args} {
    set options [dict merge {
        period 2e-9 vdd 1.8 swing 1.0 rise 200e-12 enable 20e-9 delay 0.2 length 6
        step 50e-12 jitter 0.0 weights {} order {0 1 2 3 4 5 6 7} common 0 early {}
    } $args]
    dict with options {}
    if {$weights eq {}} {
        set weights [lrepeat 16 1.0]
    }

    # crossing times per cell
    set start [expr {$enable + $delay * $period}]
    set end [expr {$start + $length * $period}]
    set total [tcl::mathop::+ {*}$weights]
    set offsets {}
    set sum 0.0
    foreach weight $weights {
        lappend offsets [expr {$sum / $total * $period}]
        set sum [expr {$sum + $weight}]
    }
    set bursts [list [list $start $end]]
    if {[llength $early]} {
        lassign $early up down
        set bursts [linsert $bursts 0 [list [expr {$up + $delay * $period}] $down]]
    }
    for {set i 0} {$i < 8} {incr i} { set edges($i) {} }
    foreach burst $bursts {
        lassign $burst from to
        for {set q 0} {1} {incr q} {
            set time [expr {$from + $q / 16 * $period + [lindex $offsets [expr {$q % 16}]]}]
            if {$time >= $to} {
                break
            }
            lappend edges([lindex $order [expr {$q % 8}]]) $time
        }
    }

    # trapezoids around each crossing
    expr {srand(1)}
    set half [expr {$rise / 2}]
    set nearest [lrepeat 8 0]
    set rows {}
    for {set k 0} {$k * $step <= $end} {incr k} {
        set time [expr {($k + $jitter * rand()) * $step}]
        # enable ramps over one rise time, centred on its edges
        set high [expr {max(0.0, min(1.0, ($time - $enable) / $rise + 0.5))}]
        if {[llength $early]} {
            lassign $early up down
            set pulse [expr {min(max(0.0, min(1.0, ($time - $up) / $rise + 0.5)), max(0.0, min(1.0, ($down - $time) / $rise + 0.5)))}]
            set high [expr {max($high, $pulse)}]
        }
        set row [list [format "%.6e %.6e" $time [expr {$high * $vdd}]]]
        for {set i 0} {$i < 8} {incr i} {
            set own $edges($i)
            if {![llength $own]} {
                lappend row [format "%.6e %.6e %.6e %.6e" $time 0.0 $time $vdd]
                continue
            }
            set m [lindex $nearest $i]
            while {$m + 1 < [llength $own] && [lindex $own $m+1] - $time < $time - [lindex $own $m]} {
                incr m
            }
            lset nearest $i $m
            set direction [expr {$m % 2 ? -1 : 1}]
            set level [expr {$direction * max(-1.0, min(1.0, ($time - [lindex $own $m]) / $half))}]
            set p [expr {$vdd * (1 + $swing * $level) / 2}]
            set n [expr {$common ? $p : $vdd * (1 - $swing * $level) / 2}]
            lappend row [format "%.6e %.6e %.6e %.6e" $time $p $time $n]
        }
        lappend rows [join $row]
    }
    return [join $rows \n]
}

proc uneven {long} {
    concat $long [lrepeat 15 [expr {(16 - $long) / 15}]]
}

# HELPERS

proc waveform_file {args} {
    makeFile [ring_rows {*}$args] ring_start.txt
}

proc judge_waveform {args} {
    lassign [ringstart::read_waveforms [waveform_file {*}$args]] times enables differentials
    set enable [ringstart::enable_time $times $enables 1.8]
    ringstart::judge [ringstart::crossings $times $differentials $enable] 1.8 $enable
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

proc figures {output} {
    set figures {}
    foreach line [split [string trimright $output \n] \n] {
        if {[string match {\* *} $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "unparsed line \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * abs($expected)}
}

proc garbled_lines {} {
    split [ring_rows] \n
}

# JUDGEMENT

test ring_start-1.1 {clean differential ring starts at once} -body {
    set result [judge_waveform]
    # 1 / 2 ns
    list [dict get $result starts] [near [dict get $result freq_mhz] 500.0] \
        [expr {[dict get $result start_periods] < 1}]
} -result {1 1 1}

test ring_start-1.2 {start after 9.5 periods is in time} -body {
    set result [judge_waveform delay 9.5]
    list [dict get $result starts] [near [dict get $result start_periods] 9.5]
} -result {1 1}

test ring_start-1.3 {start after 10.5 periods is late} -body {
    set result [judge_waveform delay 10.5]
    list [dict get $result starts] [dict get $result reason]
} -result {0 {started after 10.5 periods, more than 10}}

test ring_start-1.4 {common-mode oscillation does not count} -body {
    dict get [judge_waveform common 1] starts
} -result 0

test ring_start-1.5 {swing just above half the supply} -body {
    dict get [judge_waveform swing 0.51] starts
} -result 1

test ring_start-1.6 {swing just below half the supply} -body {
    dict get [judge_waveform swing 0.49] starts
} -result 0

test ring_start-1.7 {one interval at 1.45 times the mean} -body {
    dict get [judge_waveform weights [uneven 1.45]] starts
} -result 1

test ring_start-1.8 {one interval at 1.55 times the mean} -body {
    dict get [judge_waveform weights [uneven 1.55]] starts
} -result 0

test ring_start-1.11 {the long interval last in the period, 1.45 times the mean} -body {
    dict get [judge_waveform weights [lreverse [uneven 1.45]]] starts
} -result 1

test ring_start-1.12 {the long interval last in the period, 1.55 times the mean} -body {
    dict get [judge_waveform weights [lreverse [uneven 1.55]]] starts
} -result 0

test ring_start-1.13 {one short interval at 0.55 times the mean, first and last} -body {
    list [dict get [judge_waveform weights [uneven 0.55]] starts] \
        [dict get [judge_waveform weights [lreverse [uneven 0.55]]] starts]
} -result {1 1}

test ring_start-1.14 {one short interval at 0.45 times the mean, first and last} -body {
    list [dict get [judge_waveform weights [uneven 0.45]] starts] \
        [dict get [judge_waveform weights [lreverse [uneven 0.45]]] starts]
} -result {0 0}

test ring_start-1.9 {two cells swapped in order} -body {
    dict get [judge_waveform order {0 1 2 4 3 5 6 7}] starts
} -result 0

test ring_start-1.10 {run too short to hold 48 crossings} -body {
    set result [judge_waveform length 2.5]
    list [dict get $result starts] [dict get $result reason]
} -result {0 {no cyclic tail of 48 crossings}}

# COMMAND LINE

test ring_start-2.1 {command line prints the figures} -body {
    lassign [run_bench [waveform_file jitter 0.4] 1.8] code output errors
    set figures [figures $output]
    list $code $errors [dict keys $figures] [dict get $figures starts] \
        [near [dict get $figures freq_mhz] 500.0] [near [dict get $figures start_periods] 0.2]
} -result {0 {} {starts freq_mhz start_periods} 1 1 1}

test ring_start-2.2 {signoff environment names the run folder and supply} -setup {
    set saved [array get env SIGNOFF_*]
} -body {
    waveform_file
    set env(SIGNOFF_DIR) [temporaryDirectory]
    set env(SIGNOFF_VDD) 1.8
    lassign [run_bench] code output errors
    list $code [dict get [figures $output] starts]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved
} -result {0 1}

test ring_start-2.3 {late start prints the reason} -body {
    run_bench [waveform_file delay 10.5] 1.8
} -result [list 0 "starts = 0\n* started after 10.5 periods, more than 10\n" {}]

# RESTART

test ring_start-4.1 {a restart is judged from the last rise of enable} -body {
    set result [judge_waveform early {20e-9 30e-9} enable 40e-9 delay 0.3]
    list [dict get $result starts] [near [dict get $result start_periods] 0.3]
} -result {1 1}

test ring_start-4.2 {a ring that ran before the restart and not after fails} -body {
    set result [judge_waveform early {20e-9 36e-9} enable 40e-9 delay 0.3 length 0.5]
    dict get $result starts
} -result 0

test ring_start-4.3 {the enable time is where enable crosses half the supply} -body {
    near [ringstart::enable_time {0 1e-9 2e-9 3e-9} {0 0 1.8 1.8} 1.8] 1.5e-9
} -result 1

test ring_start-4.4 {enable that never rises is an error} -body {
    set lines {}
    foreach line [garbled_lines] { lappend lines [lreplace $line 1 1 0.0] }
    run_bench [makeFile [join $lines \n] ring_start.txt] 1.8
} -match glob -result {1 {} {*enable never rises*}}

# GARBLED INPUT

test ring_start-3.1 {missing file} -body {
    run_bench [file join [temporaryDirectory] absent.txt] 1.8
} -match glob -result {1 {} {*no waveform file*absent.txt}}

test ring_start-3.2 {row with one field short} -body {
    set lines [garbled_lines]
    lset lines 49 [lrange [lindex $lines 49] 0 end-1]
    run_bench [makeFile [join $lines \n] ring_start.txt] 1.8
} -match glob -result {1 {} {*:50: 33 fields, expected 34}}

test ring_start-3.3 {non-numeric field} -body {
    set lines [garbled_lines]
    lset lines 49 [lreplace [lindex $lines 49] 5 5 1.2x]
    run_bench [makeFile [join $lines \n] ring_start.txt] 1.8
} -match glob -result {1 {} {*:50: "1.2x" is not a number}}

test ring_start-3.4 {decreasing time} -body {
    set lines [garbled_lines]
    set lines [lreplace $lines 49 50 [lindex $lines 50] [lindex $lines 49]]
    run_bench [makeFile [join $lines \n] ring_start.txt] 1.8
} -match glob -result {1 {} {*:51: time * does not follow *}}

test ring_start-3.5 {empty file} -body {
    run_bench [makeFile {} ring_start.txt] 1.8
} -match glob -result {1 {} {*: 0 rows, expected at least 100}}

cleanupTests
file delete -force $scratch
