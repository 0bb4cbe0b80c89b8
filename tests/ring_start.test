package require tcltest
namespace import ::tcltest::*

set bench [file join [file dirname [file dirname [file normalize [info script]]]] benches ring_start.tcl]
source $bench

close [file tempfile scratch]
file delete $scratch
configure -tmpdir $scratch

# GENERATOR

source [file join [file dirname [file normalize [info script]]] ring_rows.tcl]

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

# tail figures of a waveform whose ring must start
proc tail_waveform {args} {
    lassign [ringstart::read_waveforms [waveform_file {*}$args]] times enables differentials currents
    set enable [ringstart::enable_time $times $enables 1.8]
    set crossings [ringstart::crossings $times $differentials $enable]
    set result [ringstart::judge $crossings 1.8 $enable]
    if {![dict get $result starts]} {
        error "the ring does not start: [dict get $result reason]"
    }
    ringstart::tail_figures $crossings [dict get $result tail] $times $currents
}

# tail figures over every crossing after enable, without the judgement
proc tail_unjudged {args} {
    lassign [ringstart::read_waveforms [waveform_file {*}$args]] times enables differentials currents
    set enable [ringstart::enable_time $times $enables 1.8]
    ringstart::tail_figures [ringstart::crossings $times $differentials $enable] 0 $times $currents
}

# label of the longest mean interval and the evenness
proc longest_label {figures} {
    set intervals [dict get $figures intervals]
    list [lsearch -exact $intervals [tcl::mathfunc::max {*}$intervals]] \
        [format %.4f [dict get $figures interval_dnl]]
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
    dict get [judge_waveform weights [one_long 1.45 0]] starts
} -result 1

test ring_start-1.8 {one interval at 1.55 times the mean} -body {
    dict get [judge_waveform weights [one_long 1.55 0]] starts
} -result 0

test ring_start-1.11 {the long interval last in the period, 1.45 times the mean} -body {
    dict get [judge_waveform weights [lreverse [one_long 1.45 0]]] starts
} -result 1

test ring_start-1.12 {the long interval last in the period, 1.55 times the mean} -body {
    dict get [judge_waveform weights [lreverse [one_long 1.55 0]]] starts
} -result 0

test ring_start-1.13 {one short interval at 0.55 times the mean, first and last} -body {
    list [dict get [judge_waveform weights [one_long 0.55 0]] starts] \
        [dict get [judge_waveform weights [lreverse [one_long 0.55 0]]] starts]
} -result {1 1}

test ring_start-1.14 {one short interval at 0.45 times the mean, first and last} -body {
    list [dict get [judge_waveform weights [one_long 0.45 0]] starts] \
        [dict get [judge_waveform weights [lreverse [one_long 0.45 0]]] starts]
} -result {0 0}

test ring_start-1.9 {two cells swapped in order} -body {
    dict get [judge_waveform order {0 1 2 4 3 5 6 7}] starts
} -result 0

test ring_start-1.10 {run too short to hold 48 crossings} -body {
    set result [judge_waveform length 2.5]
    list [dict get $result starts] [dict get $result reason]
} -result {0 {no cyclic tail of 48 crossings}}

# SUPPLY CURRENT

# The start is 20.4 ns and the last crossing 159 sixteenths of 2 ns later,
# at 40.275 ns, so the window is 24.275 to 40.275 ns, centred 11.875 ns after
# the start. The ripple averages out over whole periods.
test ring_start-5.1 {mean current of a ramp with ripple over the last 8 periods} -body {
    set figures [tail_waveform supply 30e-6 ramp 1e3 ripple 0.5]
    # 30 uA + 1e3 A/s * 11.875 ns = 41.875 uA, and 41.875 * 39.375 / 500
    list [near [dict get $figures supply_current_ua] 41.875] \
        [near [dict get $figures current_at_fref_ua] 3.29765625]
} -result {1 1}

test ring_start-5.2 {constant current at a 4 ns period} -body {
    set figures [tail_waveform period 4e-9 step 100e-12 supply 40e-6]
    # 40 * 39.375 / 250
    list [near [dict get $figures supply_current_ua] 40.0] \
        [near [dict get $figures current_at_fref_ua] 6.3]
} -result {1 1}

test ring_start-5.3 {trapezoid rule with interpolated window ends} -body {
    # -i(vdd) is t squared at the samples: 0.5 at 0.5 by interpolation, then
    # (0.5 + 1) / 2 * 0.5 + (1 + 4) / 2 * 1 = 2.875 over 1.5
    list [near [ringstart::mean_current {0 1 2} {0 -1 -4} 0.5 2] [expr {2.875 / 1.5}]] \
        [near [ringstart::mean_current {0 1 3 4} {0 -2 -6 -8} 0.5 3.5] 4.0] \
        [near [ringstart::mean_current {0 1 3 4} {0 -2 -6 -8} 1.25 1.75] 3.0]
} -result {1 1 1}

test ring_start-5.4 {current window outside the samples} -body {
    ringstart::mean_current {0 1 2} {0 -1 -4} 0.5 2.5
} -returnCodes error -match glob -result {current window * outside the samples}

# INTERVAL EVENNESS

test ring_start-6.1 {equal intervals} -body {
    expr {[dict get [tail_waveform] interval_dnl] < 1e-4}
} -result 1

test ring_start-6.2 {cell 0 rising at 1.0105 of the mean, first in the period} -body {
    longest_label [tail_waveform weights [one_long 1.0105 0]]
} -result {0 0.0105}

test ring_start-6.3 {cell 0 rising at 1.0095 of the mean, first in the period} -body {
    longest_label [tail_waveform weights [one_long 1.0095 0]]
} -result {0 0.0095}

test ring_start-6.4 {cell 7 falling at 1.0105 of the mean, last in the period} -body {
    longest_label [tail_waveform weights [one_long 1.0105 15]]
} -result {15 0.0105}

test ring_start-6.5 {cell 7 falling at 1.0095 of the mean, last in the period} -body {
    longest_label [tail_waveform weights [one_long 1.0095 15]]
} -result {15 0.0095}

test ring_start-6.6 {cell 0 falling at 1.0105 of the mean, mid-period} -body {
    longest_label [tail_waveform weights [one_long 1.0105 8]]
} -result {8 0.0105}

test ring_start-6.7 {cell 4 rising short at 0.9895 of the mean} -body {
    set figures [tail_waveform weights [one_long 0.9895 4]]
    set intervals [dict get $figures intervals]
    list [lsearch -exact $intervals [tcl::mathfunc::min {*}$intervals]] \
        [format %.4f [dict get $figures interval_dnl]]
} -result {4 0.0105}

test ring_start-6.8 {a cell that stops crossing inside the window} -body {
    # the window runs from 24.275 to 40.275 ns, cell 3 rises at 24.775 ns
    # and every 2 ns after
    tail_unjudged stop {3 34e-9}
} -returnCodes error -result {cell 3 rising starts 5 intervals in the last 8 periods, expected 8}

test ring_start-6.9 {a cell that stops crossing before the window} -body {
    tail_unjudged stop {3 24e-9}
} -returnCodes error -result {cell 3 rising starts no interval in the last 8 periods}

test ring_start-6.10 {the judged tail ends before a stopped cell} -body {
    set result [judge_waveform stop {3 34e-9}]
    list [dict get $result starts] [dict get $result reason]
} -result {0 {no cyclic tail of 48 crossings}}

test ring_start-6.11 {a tail of 8.5 periods holds 8 whole periods} -body {
    dict exists [tail_waveform length 8.5] interval_dnl
} -result 1

test ring_start-6.12 {a tail of 8 periods holds 7 whole periods} -body {
    tail_waveform length 8
} -returnCodes error -result {the tail holds 7 whole periods, expected at least 8}

test ring_start-6.13 {the window stays inside the judged tail} -body {
    # the first 3 periods swing too little, so the tail starts 2.76 periods
    # after enable and holds 7 whole periods of the 10 that were run
    set result [judge_waveform weak 3]
    list [dict get $result starts] [catch {tail_waveform weak 3} message] $message \
        [dict exists [tail_waveform weak 3 length 12] interval_dnl]
} -result {1 1 {the tail holds 7 whole periods, expected at least 8} 1}

test ring_start-6.14 {cells that fall first keep their labels} -body {
    set figures [tail_waveform invert {1 3 5 7} weights [one_long 1.0105 9]]
    longest_label $figures
} -result {1 0.0105}

# COMMAND LINE

test ring_start-2.1 {command line prints the figures} -body {
    lassign [run_bench [waveform_file jitter 0.4] 1.8] code output errors
    set figures [figures $output]
    list $code $errors [dict keys $figures] [dict get $figures starts] \
        [near [dict get $figures freq_mhz] 500.0] [near [dict get $figures start_periods] 0.2]
} -result {0 {} {starts freq_mhz start_periods supply_current_ua current_at_fref_ua interval_dnl} 1 1 1}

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

test ring_start-2.4 {command line prints the current and evenness} -body {
    lassign [run_bench [waveform_file supply 30e-6 ramp 1e3 weights [one_long 1.0105 8]] 1.8] \
        code output errors
    set figures [figures $output]
    list $code $errors [near [dict get $figures supply_current_ua] 41.875] \
        [near [dict get $figures current_at_fref_ua] 3.29765625] \
        [format %.4f [dict get $figures interval_dnl]]
} -result {0 {} 1 1 0.0105}

test ring_start-2.5 {a tail of fewer than 8 whole periods is an error} -body {
    run_bench [waveform_file length 6] 1.8
} -result {1 {} {ring_start: the tail holds 5 whole periods, expected at least 8}}

test ring_start-2.6 {the window of the command line stays inside the judged tail} -body {
    run_bench [waveform_file weak 3] 1.8
} -result {1 {} {ring_start: the tail holds 7 whole periods, expected at least 8}}

test ring_start-2.7 {a cell that stops crossing leaves the ring unstarted} -body {
    run_bench [waveform_file stop {3 34e-9}] 1.8
} -result [list 0 "starts = 0\n* no cyclic tail of 48 crossings\n" {}]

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
} -match glob -result {1 {} {*:50: 35 fields, expected 36}}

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

test ring_start-3.6 {supply current that is not a number} -body {
    set lines [garbled_lines]
    lset lines 700 [lreplace [lindex $lines 700] end end nan]
    run_bench [makeFile [join $lines \n] ring_start.txt] 1.8
} -match glob -result {1 {} {*:701: "nan" is not a number}}

test ring_start-3.7 {row without the supply current} -body {
    set lines {}
    foreach line [garbled_lines] { lappend lines [lrange $line 0 end-2] }
    run_bench [makeFile [join $lines \n] ring_start.txt] 1.8
} -match glob -result {1 {} {*:1: 34 fields, expected 36}}

cleanupTests
file delete -force $scratch
