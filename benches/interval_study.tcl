#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ring_start.tcl]

namespace eval intervalstudy {
    variable spurFloor -200.0
    variable defaultVdd 1.8
}

# INPUT

# Samples as {name path}. A folder stands for its run folders named
# CORNER_sample_N, all of one corner, each with its ring_start.txt; a file
# is named after its folder when it is a ring_start.txt.
proc intervalstudy::samples {arguments} {
    if {[llength $arguments] == 1 && [file isdirectory [lindex $arguments 0]]} {
        set folder [lindex $arguments 0]
        set paths {}
        set corners {}
        foreach run [lsort -dictionary [glob -nocomplain -types d -directory $folder *_sample_*]] {
            set path [file join $run ring_start.txt]
            if {![file isfile $path]} {
                error "sample folder $run holds no ring_start.txt"
            }
            lappend paths $path
            regexp {^(.*)_sample_} [file tail $run] -> corner
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        if {[llength $corners] > 1} {
            error "$folder holds samples of [llength $corners] corners ([join $corners {, }]); name the files of one"
        }
    } else {
        set paths $arguments
    }

    set samples {}
    foreach path $paths {
        if {[file tail $path] eq "ring_start.txt"} {
            set name [file tail [file dirname [file normalize $path]]]
        } else {
            set name [file rootname [file tail $path]]
        }
        if {[dict exists $samples $name]} {
            error "two samples named $name"
        }
        dict set samples $name $path
    }
    if {[dict size $samples] < 2} {
        error "[dict size $samples] samples, expected at least 2"
    }
    return $samples
}

# Deviation of every label's mean interval from the sample's own mean, in %
# and in label order, and the labels of one period in the order of time.
proc intervalstudy::deviations {path vdd} {
    lassign [ringstart::read_waveforms $path] times enables differentials
    set enable [ringstart::enable_time $times $enables $vdd]
    set crossings [ringstart::crossings $times $differentials $enable]
    set result [ringstart::judge $crossings $vdd $enable]
    if {![dict get $result starts]} {
        error "$path: the ring does not start ([dict get $result reason])"
    }
    set tail [lrange $crossings [dict get $result tail] end]
    if {[catch {ringstart::label_intervals $tail} means]} {
        error "$path: $means"
    }

    set average [expr {[tcl::mathop::+ {*}$means] / [llength $means]}]
    set deviations [lmap mean $means { expr {100.0 * ($mean / $average - 1)} }]
    set from [lindex [ringstart::window $tail] 0]
    set order {}
    foreach crossing [lrange $tail $from [expr {$from + [llength $means] - 1}]] {
        lappend order [ringstart::label [lindex $crossing 1] [lindex $crossing 2]]
    }
    list $deviations $order
}

# STATISTICS

# Sample standard deviation, over N - 1.
proc intervalstudy::sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Sigma of every label across samples, and the rms of those sigmas.
proc intervalstudy::sigmas {table} {
    set sigmas {}
    for {set label 0} {$label < [llength [lindex $table 0]]} {incr label} {
        lappend sigmas [sigma [lmap row $table { lindex $row $label }]]
    }
    set squares [lmap value $sigmas { expr {$value ** 2} }]
    list $sigmas [expr {sqrt([tcl::mathop::+ {*}$squares] / [llength $squares])}]
}

# SPUR

# Sideband against carrier of an output that toggles at every edge, the
# intervals in the order of time, deviations in %. The period is taken as
# 1, and the carrier is harmonic N/2 of the N edges.
proc intervalstudy::spur_dbc {deviations} {
    set count [llength $deviations]
    set carrier [expr {$count / 2}]
    set pi [expr {acos(-1)}]
    set shift [expr {[tcl::mathop::+ {*}$deviations] / $count / 100.0}]

    set edges {}
    set time 0.0
    foreach deviation $deviations {
        lappend edges $time
        set time [expr {$time + (1.0 + $deviation / 100.0 - $shift) / $count}]
    }

    foreach m [list [expr {$carrier - 1}] $carrier [expr {$carrier + 1}]] {
        set real 0.0
        set imaginary 0.0
        set sign 1.0
        foreach edge $edges {
            set real [expr {$real + $sign * cos(2 * $pi * $m * $edge)}]
            set imaginary [expr {$imaginary - $sign * sin(2 * $pi * $m * $edge)}]
            set sign [expr {-$sign}]
        }
        set magnitude($m) [expr {hypot($real, $imaginary) / $m}]
    }
    set ratio [expr {max($magnitude([expr {$carrier - 1}]), $magnitude([expr {$carrier + 1}])) \
        / $magnitude($carrier)}]
    if {$ratio == 0} {
        return -Inf
    }
    expr {20 * log10($ratio)}
}

# Spurs under the floor are lost in the rounding of the sums, so they are
# printed as "<-200" in the table and "< -200" in the summary, never as a
# number.
proc intervalstudy::spur_text {spur} {
    variable spurFloor
    if {$spur < $spurFloor} {
        return [format "<%.0f" $spurFloor]
    }
    format %.2f $spur
}

proc intervalstudy::spur_figure {name spur} {
    variable spurFloor
    if {$spur < $spurFloor} {
        return [format "%s < %.0f" $name $spurFloor]
    }
    format "%s = %.2f" $name $spur
}

# MAIN

proc intervalstudy::main {arguments} {
    variable defaultVdd
    set vdd $defaultVdd
    if {[lindex $arguments 0] eq "--vdd"} {
        set vdd [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![ringstart::is_number $vdd] || $vdd <= 0} {
            error "supply \"$vdd\" is not a positive number"
        }
    }
    if {![llength $arguments]} {
        error "usage: tclsh benches/interval_study.tcl ?--vdd VDD? FOLDER | FILE FILE ..."
    }

    set table {}
    set spurs {}
    dict for {name path} [samples $arguments] {
        lassign [deviations $path $vdd] row order
        lappend table $row
        set spur [spur_dbc [lmap label $order { lindex $row $label }]]
        lappend spurs $spur
        lappend lines [format "%-14s %s %8s" $name [join [lmap value $row { format %+7.3f $value }]] \
            [spur_text $spur]]
    }
    lassign [sigmas $table] sigmas rms

    # TABLE
    set labels [concat [lmap cell {0 1 2 3 4 5 6 7} { string cat r $cell }] \
        [lmap cell {0 1 2 3 4 5 6 7} { string cat f $cell }]]
    puts "* deviation of each label's mean interval over the last $ringstart::windowPeriods periods"
    puts "* from the sample's own mean, in %; r0 is cell 0 rising, f0 cell 0 falling"
    puts [format "%-14s %s %8s" sample [join [lmap label $labels { format %7s $label }]] spur_dbc]
    foreach line $lines {
        puts $line
    }
    puts [format "%-14s %s" sigma [join [lmap value $sigmas { format %7.3f $value }]]]

    # SUMMARY
    set sorted [lsort -real $spurs]
    puts [format "samples = %d" [llength $spurs]]
    puts [format "sigma_interval_pct = %.4g" $rms]
    puts [spur_figure worst_spur_dbc [lindex $sorted end]]
    puts [spur_figure median_spur_dbc [lindex $sorted [expr {[llength $sorted] / 2}]]]
    puts "* the median of an even count is the higher of the two middle spurs"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {intervalstudy::main $::argv} message]} {
        puts stderr "interval_study: $message"
        exit 1
    }
}
