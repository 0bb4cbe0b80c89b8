#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sendel

namespace eval trimstudy {
    variable root $::root
    variable codes 8
    variable header row,where,value,unit,netlist
    variable units {trim_frequency MHz trim_current uA}
    variable netlists {schematic extracted}
    variable needed {ratio step fine_pct target_mhz mhz_0 mhz_1 mhz_2 mhz_3 mhz_4 mhz_5 mhz_6 mhz_7}
    variable fromMark {<!-- trim study: from here -->}
    variable toMark {<!-- trim study: to here -->}
    variable predictionCorner tt
}

proc trimstudy::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# INPUT

# The sweep as a dict: the netlist, and for every corner in the order of
# the file its frequencies (MHz) and supply currents (uA) in code order.
# The currents are empty at every corner when the sweep has none.
proc trimstudy::read_values {path} {
    variable codes
    variable header
    variable units
    variable netlists
    if {![file isfile $path] || ![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq {}} {
        error "values file $path is empty"
    }

    # lines of the trim rows
    set lines [split $text \n]
    if {[string trimright [lindex $lines 0] \r] ne $header} {
        error "$path:1: expected the header $header"
    }
    set corners {}
    set used {}
    set sweepNetlist {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set line [string trimright $line \r]
        if {[string trim $line] eq {}} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$lineNumber: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![dict exists $units $row]} {
            continue
        }
        if {![regexp {^([A-Za-z]\w*) code=([0-9]+)(\.0+)?$} $where -> corner code]} {
            error "$path:$lineNumber: \"$where\" is not a corner and code=K"
        }
        set code [scan $code %d]
        if {$code >= $codes} {
            error "$path:$lineNumber: code $code is outside 0 to [expr {$codes - 1}]"
        }
        if {![is_number $value]} {
            error "$path:$lineNumber: \"$value\" is not a number"
        }
        if {$unit ne [dict get $units $row]} {
            error "$path:$lineNumber: $row in \"$unit\", expected [dict get $units $row]"
        }
        if {$netlist ni $netlists} {
            error "$path:$lineNumber: netlist \"$netlist\" is neither [join $netlists { nor }]"
        }

        # One netlist at a time, so that the codes of a corner come from
        # one run.
        if {$sweepNetlist eq {}} {
            set sweepNetlist $netlist
        } elseif {$netlist ne $sweepNetlist} {
            error "$path:$lineNumber: a row of the $netlist netlist among rows of the $sweepNetlist netlist"
        }
        if {$row eq "trim_frequency" && $value <= 0} {
            error "$path:$lineNumber: $corner code $code runs at $value MHz, not above zero"
        }
        if {[dict exists $used $row $corner $code]} {
            error "$path:$lineNumber: $row of $corner code $code again (first on line [lindex [dict get $used $row $corner $code] 1])"
        }
        dict set used $row $corner $code [list $value $lineNumber]
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    if {![dict exists $used trim_frequency]} {
        error "$path: no trim_frequency rows"
    }

    # every code of every corner, rising
    set currents [dict exists $used trim_current]
    set values [dict create netlist $sweepNetlist corners {}]
    foreach corner $corners {
        set frequencies {}
        set supply {}
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $used trim_frequency $corner $code]} {
                error "$path: $corner has no trim_frequency at code $code"
            }
            lassign [dict get $used trim_frequency $corner $code] value lineNumber
            if {$code > 0 && $value <= [lindex $frequencies end]} {
                error [format "%s:%d: %s code %d at %s MHz is not above code %d at %s MHz" \
                    $path $lineNumber $corner $code $value [expr {$code - 1}] [lindex $frequencies end]]
            }
            lappend frequencies $value
            if {$currents} {
                if {![dict exists $used trim_current $corner $code]} {
                    error "$path: $corner has no trim_current at code $code, though other corners have"
                }
                lappend supply [lindex [dict get $used trim_current $corner $code] 0]
            }
        }
        dict set values corners $corner [dict create frequency $frequencies current $supply]
    }
    return $values
}

# Sendel's trim records, each needed one present and above zero.
proc trimstudy::read_trim {path} {
    variable needed
    set trim [dict get [sendel::sizes::read $path] trim]
    foreach name $needed {
        if {![dict exists $trim $name]} {
            error "$path: no trim $name record"
        }
        if {[dict get $trim $name] <= 0} {
            error "$path: trim $name is [dict get $trim $name], not above zero"
        }
    }
    return $trim
}

# REDUCTION

# Figures of every corner, and the worst over corners. Errors are in %,
# signed, of the frequency against the target.
proc trimstudy::reduce {values trim} {
    variable codes
    set target [dict get $trim target_mhz]
    set fine [dict get $trim fine_pct]
    set results {}
    set outside {}
    set worst {}
    set largest {}
    dict for {corner data} [dict get $values corners] {
        set frequencies [dict get $data frequency]

        # best code
        # A tie goes to the lower code, since only a strictly nearer code
        # replaces the one found so far.
        set best 0
        for {set code 1} {$code < $codes} {incr code} {
            if {abs(double([lindex $frequencies $code]) / $target - 1)
                    < abs(double([lindex $frequencies $best]) / $target - 1)} {
                set best $code
            }
        }
        set error [expr {100.0 * (double([lindex $frequencies $best]) / $target - 1)}]

        lassign [sendel::trim::largest_step $frequencies] step stepCode

        set span [expr {double([lindex $frequencies end]) / [lindex $frequencies 0]}]
        set current [lindex [dict get $data current] $best]
        set inside [expr {abs($error) <= $fine}]
        if {!$inside} {
            lappend outside $corner
        }
        dict set results $corner [dict create frequency $frequencies best $best error_pct $error \
            step $step step_code $stepCode span $span current $current inside $inside]

        if {$worst eq {} || abs($error) > abs([dict get $results $worst error_pct])} {
            set worst $corner
        }
        if {$largest eq {} || $step > [dict get $results $largest step]} {
            set largest $corner
        }
    }
    dict create corners $results worst $worst largest $largest outside $outside
}

# REPORT

proc trimstudy::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]
            || [catch {exec git -C $root status --porcelain} changes]} {
        error "no git commit for $root"
    }
    if {$changes ne {}} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc trimstudy::pct {value} {
    format %+.3f%% $value
}

# The lines of the report's section between the marks.
proc trimstudy::section {command commit values trim result} {
    variable predictionCorner
    set corners [dict get $result corners]
    if {![dict exists $corners $predictionCorner]} {
        error "no corner $predictionCorner in the sweep, so Sendel's prediction has nothing to meet"
    }
    set fine [dict get $trim fine_pct]
    set currents [expr {[dict get $corners $predictionCorner current] ne {}}]
    set lines {}

    lappend lines "## Coarse trim across corners" {}
    lappend lines [format "Made by `%s` at commit %s. The ring runs free at every code of the coarse trim at %d corners on the %s netlist. The best code of a corner is the one whose frequency comes nearest the reference of %s MHz in ratio, and its error is the free-running error that the tracking loop must take up within its planned fine range of +/-%s%%." \
        $command $commit [dict size $corners] [dict get $values netlist] \
        [dict get $trim target_mhz] $fine]
    lappend lines {}

    # TABLE
    lappend lines [format "| corner | code 0 (MHz) | code 7 (MHz) | span (Sendel %.4f) | best code | error | largest step | codes | current at best code (uA) |" \
        [dict get $trim ratio]]
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    dict for {corner figures} $corners {
        set current [expr {$currents ? [format %.2f [dict get $figures current]] : "not swept"}]
        set code [dict get $figures step_code]
        lappend lines [format "| %s | %.2f | %.2f | %.4f | %d | %s | %.4f | %d to %d | %s |" \
            $corner [lindex [dict get $figures frequency] 0] [lindex [dict get $figures frequency] end] \
            [dict get $figures span] [dict get $figures best] [pct [dict get $figures error_pct]] \
            [dict get $figures step] $code [expr {$code + 1}] $current]
    }
    lappend lines {}
    if {!$currents} {
        lappend lines "The sweep holds no trim_current rows, so the supply current is not given." {}
    }

    # WORST OVER CORNERS
    set worst [dict get $result worst]
    set largest [dict get $result largest]
    set code [dict get $corners $largest step_code]
    lappend lines [format "The worst error over corners is %.3f%% at %s. The largest step is %.4f at %s between codes %d and %d, against Sendel's %.4f." \
        [expr {abs([dict get $corners $worst error_pct])}] $worst \
        [dict get $corners $largest step] $largest $code [expr {$code + 1}] [dict get $trim step]]
    lappend lines {}
    if {[llength [dict get $result outside]] == 0} {
        lappend lines "Every corner has a code within the planned fine range of +/-$fine%."
    } else {
        foreach corner [dict get $result outside] {
            lappend lines [format "At %s no code comes within the planned fine range of +/-%s%%, and the best is code %d at %s." \
                $corner $fine [dict get $corners $corner best] [pct [dict get $corners $corner error_pct]]]
        }
    }
    lappend lines {}

    # PREDICTION AT TT
    lappend lines "At $predictionCorner the measured frequency of every code against Sendel's prediction (27 C, 1.8 V):" {}
    lappend lines "| code | measured (MHz) | Sendel (MHz) | difference |" "|---|---|---|---|"
    set code 0
    foreach frequency [dict get $corners $predictionCorner frequency] {
        set predicted [dict get $trim mhz_$code]
        lappend lines [format "| %d | %.2f | %.2f | %s |" $code $frequency $predicted \
            [pct [expr {100.0 * (double($frequency) / $predicted - 1)}]]]
        incr code
    }
    join $lines \n
}

# The report's text with the section between the marks replaced.
proc trimstudy::rewrite {text section} {
    variable fromMark
    variable toMark
    set lines [split $text \n]
    set from [lsearch -all -exact $lines $fromMark]
    set to [lsearch -all -exact $lines $toMark]
    if {[llength $from] != 1 || [llength $to] != 1} {
        error "the report holds [llength $from] lines \"$fromMark\" and [llength $to] lines \"$toMark\", expected one of each"
    }
    if {$to < $from} {
        error "the report's mark \"$toMark\" comes before \"$fromMark\""
    }
    join [concat [lrange $lines 0 $from] [split $section \n] [lrange $lines $to end]] \n
}

proc trimstudy::summary {result trim} {
    set corners [dict get $result corners]
    set worst [dict get $result worst]
    set largest [dict get $result largest]
    set code [dict get $corners $largest step_code]
    format "trim_study: %d corners, worst error %.3f%% at %s, largest step %.4f at %s (codes %d to %d), %d outside +/-%s%%" \
        [dict size $corners] [expr {abs([dict get $corners $worst error_pct])}] $worst \
        [dict get $corners $largest step] $largest $code [expr {$code + 1}] \
        [llength [dict get $result outside]] [dict get $trim fine_pct]
}

# MAIN

proc trimstudy::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh benches/trim_study.tcl VALUES_CSV SIZES REPORT"
    }
    lassign $arguments valuesPath sizesPath reportPath
    set values [read_values $valuesPath]
    set trim [read_trim $sizesPath]
    set result [reduce $values $trim]

    if {![file isfile $reportPath] || ![file readable $reportPath]} {
        error "no report $reportPath"
    }
    set channel [open $reportPath]
    set text [read $channel]
    close $channel
    set command [join [concat tclsh benches/trim_study.tcl $arguments]]
    set section [section $command [commit] $values $trim $result]
    if {[catch {rewrite $text $section} text]} {
        error "$reportPath: $text"
    }

    # The new text goes to a file beside the report and then over it, so
    # that a failed write leaves the old report whole.
    set channel [open $reportPath.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $reportPath.new $reportPath
    puts [summary $result $trim]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trimstudy::main $::argv} message]} {
        puts stderr "trim_study: $message"
        exit 1
    }
}
