package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root benches interval_study.tcl]
source $study
source [file join $root tests ring_rows.tcl]

close [file tempfile scratch]
file delete $scratch
configure -tmpdir $scratch

# HELPERS

# A folder of sample run folders, each with the waveforms of ring_rows
# called with its own options; returns the folder.
proc sample_folder {name args} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    foreach {sample options} $args {
        file mkdir [file join $folder $sample]
        set channel [open [file join $folder $sample ring_start.txt] w]
        puts $channel [ring_rows {*}$options]
        close $channel
    }
    return $folder
}

proc run_study {args} {
    set errorPath [file join [temporaryDirectory] stderr.txt]
    set channel [open |[list [info nameofexecutable] $::study {*}$args 2> $errorPath]]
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

# lines of the output that start with word
proc lines_of {output word} {
    lsearch -all -inline -glob [split $output \n] "$word *"
}

# interval deviations in % for edges displaced by amplitude * sin(2 pi k / 16),
# amplitude in periods
proc sine_deviations {amplitude} {
    set pi [expr {acos(-1)}]
    lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        expr {100 * 16 * $amplitude * (sin(2 * $pi * ($k + 1) / 16) - sin(2 * $pi * $k / 16))}
    }
}

proc deviation_pattern {label value} {
    lreplace [lrepeat 16 0.0] $label $label $value
}

# SPUR

# Edges displaced by A sin(2 pi k / 16) phase-modulate the carrier at
# f0 = 315 MHz by 2 pi f0 A, so each sideband is pi f0 A against it:
# pi * 315e6 * 10e-12 = 9.896e-3, or -40.09 dBc.
test interval_study-1.1 {sideband of a sine displacement of 10 ps at 39.375 MHz} -body {
    set spur [intervalstudy::spur_dbc [sine_deviations [expr {10e-12 * 39.375e6}]]]
    expr {abs($spur - -40.09) < 0.5}
} -result 1

test interval_study-1.2 {a displacement ten times larger gives a sideband 20 dB higher} -body {
    set spur [intervalstudy::spur_dbc [sine_deviations [expr {100e-12 * 39.375e6}]]]
    expr {abs($spur - -20.09) < 0.5}
} -result 1

test interval_study-1.3 {equal intervals give no sideband above the floor} -body {
    set spur [intervalstudy::spur_dbc [lrepeat 16 0.0]]
    list [expr {$spur < -200}] [intervalstudy::spur_text $spur] \
        [intervalstudy::spur_figure worst_spur_dbc $spur]
} -result {1 <-200 {worst_spur_dbc < -200}}

test interval_study-1.4 {a common offset of every interval gives no sideband either} -body {
    intervalstudy::spur_text [intervalstudy::spur_dbc [lrepeat 16 0.7]]
} -result <-200

test interval_study-1.5 {one long interval gives the same spur whichever label carries it} -body {
    set spurs [lmap label {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        format %.6f [intervalstudy::spur_dbc [deviation_pattern $label 1.0]]
    }]
    list [llength [lsort -unique $spurs]] [expr {[lindex $spurs 0] > -200}]
} -result {1 1}

# SIGMA

test interval_study-2.1 {sigma over N - 1} -body {
    format %.6f [intervalstudy::sigma {0.0 1.0}]
} -result [format %.6f [expr {sqrt(0.5)}]]

test interval_study-2.2 {+x on one label gives the same sigma whichever label carries it} -body {
    set found {}
    for {set label 0} {$label < 16} {incr label} {
        lassign [intervalstudy::sigmas [list [lrepeat 16 0.0] [deviation_pattern $label 0.8]]] sigmas rms
        lappend found [list [format %.6f [lindex $sigmas $label]] [format %.6f $rms] \
            [format %.6f [tcl::mathop::+ {*}$sigmas]]]
    }
    lsort -unique $found
} -result [list [list [format %.6f [expr {0.8 / sqrt(2)}]] [format %.6f [expr {0.8 / sqrt(2) / 4}]] \
    [format %.6f [expr {0.8 / sqrt(2)}]]]]

# WAVEFORMS

test interval_study-3.1 {deviations of one long label from a waveform} -body {
    set path [makeFile [ring_rows weights [one_long 1.02 5]] ring_start.txt]
    lassign [intervalstudy::deviations $path 1.8] deviations order
    # the long label at +2 %, the others at (16 - 1.02) / 15 - 1 = -0.133 %;
    # the window, and so the order of time, starts at cell 7 falling
    list [lmap value $deviations { format %.3f $value }] $order
} -result {{-0.133 -0.133 -0.133 -0.133 -0.133 2.000 -0.133 -0.133 -0.133 -0.133 -0.133 -0.133 -0.133 -0.133 -0.133 -0.133} {15 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}}

# Deviations of +1 % and fifteen of -0.0667 % against none give sigmas of
# 0.7071 and 0.0471, and an rms of sqrt((0.5 + 15 * 0.002222) / 16) = 0.1826.
test interval_study-3.2 {the study of waveforms with one long label keeps its sigma wherever it sits} -body {
    set found {}
    foreach label {0 7 8 15} {
        set folder [sample_folder samples_$label tt_sample_1 {} tt_sample_2 [list weights [one_long 1.01 $label]]]
        lassign [run_study $folder] code output errors
        lappend found [list $code [lindex [lines_of $output sigma_interval_pct] 0] \
            [format %.3f [lindex [lindex [lines_of $output sigma] 0] [expr {$label + 1}]]] $errors]
    }
    lsort -unique $found
} -result {{0 {sigma_interval_pct = 0.1826} 0.707 {}}}

test interval_study-3.3 {sine displacement through the waveforms and the command line} -body {
    set weights [lmap value [sine_deviations [expr {10e-12 * 39.375e6}]] { expr {1 + $value / 100} }]
    set folder [sample_folder sine tt_sample_1 [list weights $weights] tt_sample_2 [list weights $weights]]
    lassign [run_study $folder] code output errors
    regexp -line {^worst_spur_dbc = (\S+)$} $output -> worst
    list $code $errors [expr {abs($worst - -40.09) < 0.5}] [lines_of $output median_spur_dbc]
} -match glob -result {0 {} 1 {{median_spur_dbc = -40.*}}}

test interval_study-3.4 {equal intervals print the spurs as below the floor} -body {
    lassign [run_study [sample_folder even tt_sample_1 {} tt_sample_2 {}]] code output errors
    list $code [lines_of $output worst_spur_dbc] [lines_of $output median_spur_dbc] \
        [lindex [lines_of $output tt_sample_1] 0 end]
} -result {0 {{worst_spur_dbc < -200}} {{median_spur_dbc < -200}} <-200}

test interval_study-3.5 {samples in numeric order, one line each, named after their folders} -body {
    set folder [sample_folder order tt_sample_10 {} tt_sample_2 {} tt_sample_1 {} other {}]
    lassign [run_study $folder] code output errors
    list $code [lmap line [lines_of $output tt_sample_*] { lindex $line 0 }] \
        [llength [lindex [lines_of $output tt_sample_1] 0]] [lines_of $output samples]
} -result {0 {tt_sample_1 tt_sample_2 tt_sample_10} 18 {{samples = 3}}}

test interval_study-3.6 {a list of waveform files} -body {
    set folder [sample_folder files a {} b [list weights [one_long 1.01 3]]]
    lassign [run_study [file join $folder a ring_start.txt] [file join $folder b ring_start.txt]] \
        code output errors
    list $code [lmap line [lrange [lines_of $output {[ab]}] 0 end] { lindex $line 0 }] $errors
} -result {0 {a b} {}}

test interval_study-3.7 {the worst spur and the median of three} -body {
    set folder [sample_folder three tt_sample_1 {} tt_sample_2 [list weights [one_long 1.01 3]] \
        tt_sample_3 [list weights [one_long 1.02 3]]]
    lassign [run_study $folder] code output errors
    lassign [lmap name {tt_sample_2 tt_sample_3} { lindex [lines_of $output $name] 0 end }] middle high
    list $code [lines_of $output worst_spur_dbc] [lines_of $output median_spur_dbc] \
        [expr {abs($high - $middle - 20 * log10(2)) < 0.05}]
} -match glob -result {0 {{worst_spur_dbc = -*}} {{median_spur_dbc = -*}} 1} -cleanup {
    if {[lindex [lines_of $output worst_spur_dbc] 0 end] ne $high
        || [lindex [lines_of $output median_spur_dbc] 0 end] ne $middle} {
        error "worst or median is not the expected sample's spur"
    }
}

test interval_study-3.8 {the spur follows the order of time when cells fall first} -body {
    # with cells 1, 3, 5 and 7 inverted the period runs through the labels
    # 0 9 2 11 4 13 6 15 8 1 10 3 12 5 14 7
    set weights [lmap value [sine_deviations [expr {10e-12 * 39.375e6}]] { expr {1 + $value / 100} }]
    set options [list invert {1 3 5 7} weights $weights]
    set folder [sample_folder inverted tt_sample_1 $options tt_sample_2 $options]
    lassign [run_study $folder] code output errors
    set row [lindex [lines_of $output tt_sample_1] 0]
    regexp -line {^worst_spur_dbc = (\S+)$} $output -> worst
    list $code [expr {abs($worst - -40.09) < 0.5}] \
        [expr {abs([lindex $row 10] - ([lindex $weights 1] - 1) * 100) < 0.01}]
} -result {0 1 1}

# FAILURES

test interval_study-4.1 {a sample folder without its waveforms} -body {
    set folder [sample_folder lost tt_sample_1 {} tt_sample_2 {}]
    file mkdir [file join $folder tt_sample_3]
    run_study $folder
} -match glob -result {1 {} {interval_study: sample folder *tt_sample_3 holds no ring_start.txt}}

test interval_study-4.2 {a garbled sample file} -body {
    set folder [sample_folder garbled tt_sample_1 {} tt_sample_2 {}]
    set path [file join $folder tt_sample_2 ring_start.txt]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 99 [lreplace [lindex $lines 99] 5 5 1.2x]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    run_study $folder
} -match glob -result {1 {} {interval_study: *tt_sample_2/ring_start.txt:100: "1.2x" is not a number}}

test interval_study-4.3 {a missing sample file} -body {
    set folder [sample_folder missing a {}]
    run_study [file join $folder a ring_start.txt] [file join $folder b ring_start.txt]
} -match glob -result {1 {} {interval_study: no waveform file *b/ring_start.txt}}

test interval_study-4.4 {one sample is too few} -body {
    run_study [sample_folder single tt_sample_1 {}]
} -result {1 {} {interval_study: 1 samples, expected at least 2}}

test interval_study-4.5 {one waveform file is too few} -body {
    set folder [sample_folder single_file tt_sample_1 {}]
    run_study [file join $folder tt_sample_1 ring_start.txt]
} -result {1 {} {interval_study: 1 samples, expected at least 2}}

test interval_study-4.6 {a folder without sample folders} -body {
    file mkdir [file join [temporaryDirectory] empty]
    run_study [file join [temporaryDirectory] empty]
} -result {1 {} {interval_study: 0 samples, expected at least 2}}

test interval_study-4.7 {a sample whose ring does not start} -body {
    run_study [sample_folder late tt_sample_1 {} tt_sample_2 {delay 10.5 length 10}]
} -match glob -result {1 {} {interval_study: *tt_sample_2/ring_start.txt: the ring does not start (started after 10.5 periods, more than 10)}}

test interval_study-4.8 {a sample with a tail too short for 8 periods} -body {
    run_study [sample_folder short tt_sample_1 {} tt_sample_2 {length 6}]
} -match glob -result {1 {} {interval_study: *tt_sample_2/ring_start.txt: the tail holds 5 whole periods, expected at least 8}}

test interval_study-4.9 {no arguments} -body {
    run_study
} -match glob -result {1 {} {interval_study: usage: *}}

test interval_study-4.10 {a folder with samples of two corners} -body {
    run_study [sample_folder corners tt_sample_1 {} tt_sample_2 {} ss_cold_low_sample_1 {}]
} -match glob -result {1 {} {interval_study: *corners holds samples of 2 corners (ss_cold_low, tt); name the files of one}}

cleanupTests
file delete -force $scratch
