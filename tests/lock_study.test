package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root benches lock_study.tcl]
source $study
set cases [file join $root tests cases lock_study]

close [file tempfile scratch]
file delete $scratch
configure -tmpdir $scratch

# HELPERS

proc case {name} {
    file join $::cases $name
}

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the corner names of the limits file, in their order
proc corner_names {} {
    set text [text_of [file join $::root signoff multiplier.limits.toml]]
    set names {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "([^"]+)"$} $block -> name]} {
            error "a corner of signoff/multiplier.limits.toml has no name"
        }
        lappend names $name
    }
    if {[llength $names] != 35} {
        error "signoff/multiplier.limits.toml holds [llength $names] corners, not 35"
    }
    return $names
}

# Every row and place of the study as signoff writes them, each with a
# value inside its limit: {row where value unit}.
proc nominal {} {
    set lines {}
    foreach corner [corner_names] {
        lappend lines [list lock_trim_code $corner 3.0 code] \
            [list lock_trim_error $corner 1.257 %] \
            [list lock_cycles $corner 12.0 cycles] \
            [list frequency_error $corner 85.26 ppm] \
            [list phase_drift $corner 1.34 ps] \
            [list edge_dnl $corner 0.04251 steps]
    }
    lappend lines [list supply_current tt 123.4 uA]
    foreach phase {0.0 0.125 0.25 0.375 0.5 0.625 0.75 0.875} {
        lappend lines [list lock_cycles_enable_phase "tt enable_phase=$phase" 14.0 cycles]
    }
    foreach reference {38980000.0 39770000.0} {
        lappend lines [list lock_range "tt fref=$reference" 120.5 ppm] \
            [list lock_range_cycles "tt fref=$reference" 15.0 cycles] \
            [list lock_range_drift "tt fref=$reference" 2.1 ps]
    }
    foreach duty {0.45 0.55} {
        lappend lines [list edge_dnl_duty "tt duty=$duty" 0.051 steps]
    }
    lappend lines [list lock_open_dnl "tt loop_open=1" 0.0871 steps] \
        [list lock_open_trim_error "tt loop_open=1" -2.4 %] \
        [list supply_current_stretch tt 123.4 uA]
}

# A values file in the scratch folder from the nominal lines, with changes
# (a dict from "row,where" to a value, empty for no value) and the places
# in drop ("row,where") left out; reversed writes the lines last first.
proc values_file {name {changes {}} {drop {}} {reversed 0}} {
    set lines {}
    foreach line [nominal] {
        lassign $line row where value unit
        set key $row,$where
        if {$key in $drop} {
            continue
        }
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
            dict unset changes $key
        }
        lappend lines [join [list $row $where $value $unit schematic] ,]
    }
    if {[dict size $changes]} {
        error "no nominal line for [join [dict keys $changes] {, }]"
    }
    if {$reversed} {
        set lines [lreverse $lines]
    }
    makeFile [join [concat [list $lockstudy::header] $lines] \n] $name
}

# the section for a values file, reduced in this interpreter
proc section_for {path} {
    set config [lockstudy::read_config $lockstudy::config]
    set values [lockstudy::read_values $path $config]
    lockstudy::section command commit $config $values [lockstudy::reduce $config $values]
}

# the cells of the table line that begins with these cells
proc cells {section args} {
    set line [lsearch -inline -glob [split $section \n] "| [join $args { | }] |*"]
    if {$line eq {}} {
        error "no table line begins with $args"
    }
    lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }
}

# the lines of the corner table below its heading
proc corner_lines {section} {
    set lines [split $section \n]
    set first [lsearch -exact $lines {|---|---|---|---|---|---|---|}]
    if {$first < 0} {
        error "the section has no corner table"
    }
    set table {}
    foreach line [lrange $lines $first+1 end] {
        if {$line eq {}} {
            break
        }
        lappend table $line
    }
    return $table
}

# the lines of the miss list
proc miss_list {section} {
    set lines [split $section \n]
    set first [lsearch -exact $lines "The places that miss a figure, where a missing value counts as a miss:"]
    if {$first < 0} {
        error "the section has no miss list"
    }
    set list {}
    foreach line [lrange $lines $first+2 end] {
        if {$line eq {}} {
            break
        }
        lappend list $line
    }
    return $list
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

# a copy of a report fixture in the scratch folder
proc report_copy {name} {
    makeFile [text_of [case $name]] $name
}

# A run on a values file against a copy of the report: the exit code, the
# output, the errors, and whether the report is as it was with no new
# file beside it.
proc run_on_report {values {report report.md}} {
    set copy [report_copy $report]
    lassign [run_study $values $copy] code output errors
    list $code $output $errors \
        [expr {[text_of $copy] eq [text_of [case $report]] && ![file exists $copy.new]}]
}

# the lines between the marks of a report
proc section_of {path} {
    set text [text_of $path]
    set from [string first $lockstudy::fromMark $text]
    set to [string first $lockstudy::toMark $text]
    string range $text [expr {$from + [string length $lockstudy::fromMark] + 1}] [expr {$to - 2}]
}

# A configuration in the scratch folder whose limits file is the real one
# with each {from to} of edits applied by regsub.
proc edited_config {edits} {
    set limits [text_of [file join $::root signoff multiplier.limits.toml]]
    foreach {from to} $edits {
        if {![regsub -line $from $limits $to limits]} {
            error "no line of the limits file matches $from"
        }
    }
    set limitsPath [makeFile $limits edited.limits.toml]
    set config [text_of $lockstudy::config]
    if {![regsub -line {^include = ".*"$} $config "include = \"$limitsPath\"" config]} {
        error "the configuration has no include line"
    }
    makeFile $config edited.toml
}

set realConfig $lockstudy::config

# LIMITS

test lock_study-1.1 {lock cycles at the limit and one past} -body {
    set section [section_for [values_file values.csv {lock_cycles,tt 40 lock_cycles,tt_cold_low 41}]]
    list [lindex [cells $section tt] 3] [lindex [cells $section tt_cold_low] 3]
} -result {40 {41 (miss)}}

test lock_study-1.2 {frequency error just inside and just past} -body {
    set section [section_for [values_file values.csv \
        {frequency_error,ss_cold_low 999.9 frequency_error,ss_cold_high 1000.1}]]
    list [lindex [cells $section ss_cold_low] 4] [lindex [cells $section ss_cold_high] 4]
} -result {999.9 {1000.1 (miss)}}

test lock_study-1.3 {phase drift just inside and just past} -body {
    set section [section_for [values_file values.csv {phase_drift,ff_room_low 9.9 phase_drift,ff_room_high 10.1}]]
    list [lindex [cells $section ff_room_low] 5] [lindex [cells $section ff_room_high] 5]
} -result {9.9 {10.1 (miss)}}

test lock_study-1.4 {edge DNL just inside and just past} -body {
    set section [section_for [values_file values.csv {edge_dnl,sf_hot_low 0.149 edge_dnl,sf_hot_high 0.151}]]
    list [lindex [cells $section sf_hot_low] 6] [lindex [cells $section sf_hot_high] 6]
} -result {0.149 {0.151 (miss)}}

test lock_study-1.5 {the runs with a parameter just inside and just past} -body {
    set section [section_for [values_file values.csv {
        {lock_cycles_enable_phase,tt enable_phase=0.25} 40
        {lock_cycles_enable_phase,tt enable_phase=0.375} 41
        {lock_range,tt fref=38980000.0} 999.9
        {lock_range,tt fref=39770000.0} 1000.1
        {lock_range_drift,tt fref=38980000.0} 9.9
        {lock_range_drift,tt fref=39770000.0} 10.1
        {edge_dnl_duty,tt duty=0.45} 0.149
        {edge_dnl_duty,tt duty=0.55} 0.151
    }]]
    lmap start {
        {{tt enable_phase=0.25} lock_cycles_enable_phase} {{tt enable_phase=0.375} lock_cycles_enable_phase}
        {{tt fref=38.98e6} lock_range} {{tt fref=39.77e6} lock_range}
        {{tt fref=38.98e6} lock_range_drift} {{tt fref=39.77e6} lock_range_drift}
        {{tt duty=0.45} edge_dnl_duty} {{tt duty=0.55} edge_dnl_duty}
    } { lindex [cells $section {*}$start] 2 }
} -result {40 {41 (miss)} 999.9 {1000.1 (miss)} 9.9 {10.1 (miss)} 0.149 {0.151 (miss)}}

test lock_study-1.6 {the supply current at its limit and just past} -body {
    set met [section_for [values_file values.csv {supply_current,tt 150.0}]]
    set missed [section_for [values_file values.csv {supply_current,tt 150.1}]]
    list [lsearch -inline [split $met \n] {At tt *}] [lsearch -inline [split $missed \n] {At tt *}] \
        [lindex [miss_list $missed] 0]
} -result {{At tt the supply current is 150.0 uA, and the row supply_current has a limit of 150 uA.} {At tt the supply current is 150.1 uA (miss), and the row supply_current has a limit of 150 uA.} {- tt: supply_current 150.1 uA (limit 150 uA)}}

test lock_study-1.7 {the limit comes from the limits file} -setup {
    set lockstudy::config [edited_config {
        {^max = 40\n(unit = "cycles"\nabout = "reference cycles from enable)} "max = 45\n\\1"
    }]
} -body {
    set section [section_for [values_file values.csv {lock_cycles,tt 41 lock_cycles,tt_cold_low 46}]]
    list [lindex [cells $section corner] 3] [lindex [cells $section tt] 3] [lindex [cells $section tt_cold_low] 3] \
        [lindex [cells $section {tt enable_phase=0.0}] 4]
} -cleanup {
    set lockstudy::config $realConfig
} -result {{lock cycles (limit 45)} 41 {46 (miss)} 40}

test lock_study-1.8 {figures without a limit are never marked} -body {
    set section [section_for [values_file values.csv {
        lock_trim_code,tt 7.0 lock_trim_error,tt 25.0 {lock_open_dnl,tt loop_open=1} 0.9
        {lock_open_trim_error,tt loop_open=1} -30.0
    }]]
    list {*}[lrange [cells $section tt] 1 2] \
        [lindex [cells $section {tt loop_open=1} lock_open_dnl] 2] \
        [lindex [cells $section {tt loop_open=1} lock_open_trim_error] 2] [miss_list $section]
} -result {7 +25.00 0.900 -30.00 {{- none}}}

# MISSES

test lock_study-2.1 {a clean values file misses nothing} -body {
    set section [section_for [values_file values.csv]]
    set tables [join [lsearch -all -inline -glob [split $section \n] |*] \n]
    list [miss_list $section] [regexp -all {\(miss\)|no value} $tables]
} -result {{{- none}} 0}

test lock_study-2.2 {misses at the first and last corner and the first and last run} -body {
    miss_list [section_for [values_file values.csv {
        lock_cycles,tt 41 edge_dnl,ff_hot_low_rc_low 0.151
        {lock_cycles_enable_phase,tt enable_phase=0.0} 41
    } {{lock_open_trim_error,tt loop_open=1}}]]
} -result {{- tt: lock_cycles 41 cycles (limit 40 cycles)} {- ff_hot_low_rc_low: edge_dnl 0.151 steps (limit 0.15 steps)} {- tt enable_phase=0.0: lock_cycles_enable_phase 41 cycles (limit 40 cycles)} {- tt loop_open=1: lock_open_trim_error no value (no limit)}}

test lock_study-2.3 {the same misses from the lines in reverse order} -body {
    set changes {
        lock_cycles,tt 41 edge_dnl,ff_hot_low_rc_low 0.151
        {lock_cycles_enable_phase,tt enable_phase=0.0} 41
    }
    set drop {{lock_open_trim_error,tt loop_open=1}}
    expr {[section_for [values_file forward.csv $changes $drop]]
        eq [section_for [values_file reversed.csv $changes $drop 1]]}
} -result 1

test lock_study-2.4 {several misses at one place in one item, in the order of the columns} -body {
    miss_list [section_for [values_file values.csv {
        edge_dnl,tt 0.2 supply_current,tt 151.0 lock_trim_error,tt {} frequency_error,tt 1000.1
    }]]
} -result {{- tt: lock_trim_error no value (no limit), frequency_error 1000.1 ppm (limit 1000 ppm), edge_dnl 0.200 steps (limit 0.15 steps), supply_current 151.0 uA (limit 150 uA)}}

test lock_study-2.5 {an empty value is written no value and counts as a miss} -body {
    set section [section_for [values_file values.csv {phase_drift,fs_hot_low {}}]]
    list [lindex [cells $section fs_hot_low] 5] [miss_list $section]
} -result {{no value} {{- fs_hot_low: phase_drift no value (limit 10 ps)}}}

test lock_study-2.6 {a corner left out of the file is listed as no value} -body {
    set section [section_for [values_file values.csv {} {lock_trim_code,ss_hot_high edge_dnl,tt}]]
    list [llength [corner_lines $section]] \
        [lrange [cells $section ss_hot_high] 0 1] [lindex [cells $section tt] 6] [miss_list $section]
} -result {35 {ss_hot_high {no value}} {no value} {{- tt: edge_dnl no value (limit 0.15 steps)} {- ss_hot_high: lock_trim_code no value (no limit)}}}

test lock_study-2.7 {a run left out of the file is listed as no value} -body {
    set section [section_for [values_file values.csv {} {{lock_range_cycles,tt fref=39770000.0}}]]
    list [llength [lsearch -all -glob [split $section \n] {| tt *=*}]] \
        [cells $section {tt fref=39.77e6} lock_range_cycles] [miss_list $section]
} -result {18 {{tt fref=39.77e6} lock_range_cycles {no value} cycles 40} {{- tt fref=39.77e6: lock_range_cycles no value (limit 40 cycles)}}}

test lock_study-2.8 {a supply current left out of the file} -body {
    set section [section_for [values_file values.csv {} {supply_current,tt}]]
    list [lsearch -inline [split $section \n] {At tt *}] [miss_list $section]
} -result {{At tt the supply current has no value, and the row supply_current has a limit of 150 uA.} {{- tt: supply_current no value (limit 150 uA)}}}

# FAILURES

test lock_study-3.1 {a line with too few fields} -body {
    run_on_report [case short_line.csv]
} -match glob -result {1 {} {lock_study: *short_line.csv:4: 4 fields, expected 5} 1}

test lock_study-3.2 {a header of another form} -body {
    run_on_report [case bad_header.csv]
} -match glob -result {1 {} {lock_study: *bad_header.csv:1: expected the header row,where,value,unit,netlist} 1}

test lock_study-3.3 {a place given twice, once as 0.125 and once as 1.25e-1} -body {
    run_on_report [case duplicate_place.csv]
} -match glob -result {1 {} {lock_study: *duplicate_place.csv:5: lock_cycles_enable_phase at tt enable_phase=0.125 again (first on line 3)} 1}

test lock_study-3.4 {a corner not in the limits file} -body {
    run_on_report [case unknown_corner.csv]
} -match glob -result {1 {} {lock_study: *unknown_corner.csv:3: corner tt_warm_low is not in signoff/multiplier.limits.toml} 1}

test lock_study-3.5 {a value that is not a number} -body {
    run_on_report [case garbled_number.csv]
} -match glob -result {1 {} {lock_study: *garbled_number.csv:3: "8S.2" is not a number} 1}

test lock_study-3.6 {a run at a corner where its row is not run} -body {
    run_on_report [case not_run_there.csv]
} -match glob -result {1 {} {lock_study: *not_run_there.csv:3: lock_range is not run at ss_cold_low fref=38980000.0} 1}

test lock_study-3.7 {a condition on a row of plain corners} -body {
    run_on_report [case condition_on_plain_row.csv]
} -match glob -result {1 {} {lock_study: *condition_on_plain_row.csv:3: lock_cycles is not run at tt enable_phase=0.125} 1}

test lock_study-3.8 {lock cycles that are not a whole number} -body {
    run_on_report [case fractional_cycles.csv]
} -match glob -result {1 {} {lock_study: *fractional_cycles.csv:3: lock_cycles at tt_cold_low is 12.5, not a whole number} 1}

test lock_study-3.9 {a reference spur with a value} -body {
    run_on_report [case spur_value.csv]
} -match glob -result {1 {} {lock_study: *spur_value.csv:3: reference_spur has a value, and the study does not reduce the reference spur} 1}

test lock_study-3.10 {a figure in another unit} -body {
    run_on_report [case wrong_unit.csv]
} -match glob -result {1 {} {lock_study: *wrong_unit.csv:3: phase_drift in "ns", expected ps} 1}

test lock_study-3.11 {rows of two netlists} -body {
    run_on_report [case mixed_netlist.csv]
} -match glob -result {1 {} {lock_study: *mixed_netlist.csv:3: a row of the layout netlist among rows of the schematic netlist} 1}

test lock_study-3.12 {a quoted field not closed before a comma or the end of the line} -body {
    run_on_report [case open_quote.csv]
} -match glob -result {1 {} {lock_study: *open_quote.csv:3: a quoted field not closed before a comma or the end of the line} 1}

test lock_study-3.13 {an empty file} -body {
    run_on_report [case empty.csv]
} -match glob -result {1 {} {lock_study: values file *empty.csv is empty} 1}

test lock_study-3.14 {a missing file} -body {
    run_on_report [case absent.csv]
} -match glob -result {1 {} {lock_study: no values file *absent.csv} 1}

test lock_study-3.15 {a file without a row of the study} -body {
    run_on_report [case other_rows.csv]
} -match glob -result {1 {} {lock_study: *other_rows.csv: no rows of the lock study} 1}

test lock_study-3.16 {a report without the marks} -body {
    run_on_report [values_file values.csv] no_marks.md
} -match glob -result {1 {} {lock_study: *no_marks.md: the report holds 0 lines "<!-- lock study: from here -->" and 0 lines "<!-- lock study: to here -->", expected one of each} 1}

test lock_study-3.17 {a report with the first mark alone} -body {
    run_on_report [values_file values.csv] one_mark.md
} -match glob -result {1 {} {lock_study: *one_mark.md: the report holds 1 lines "<!-- lock study: from here -->" and 0 lines "<!-- lock study: to here -->", expected one of each} 1}

test lock_study-3.18 {marks in the wrong order} -body {
    lockstudy::rewrite [join [list $lockstudy::toMark text $lockstudy::fromMark] \n] {}
} -returnCodes error -result {the report's mark "<!-- lock study: to here -->" comes before "<!-- lock study: from here -->"}

test lock_study-3.19 {a row of the study with a min in the limits file} -setup {
    set lockstudy::config [edited_config {{^max = 10\n(unit = "ps"\nabout = "magnitude)} "min = 0\nmax = 10\n\\1"}]
} -body {
    lockstudy::read_config $lockstudy::config
} -cleanup {
    set lockstudy::config $realConfig
} -returnCodes error -match glob -result {*edited.limits.toml: phase_drift has a min, and the study judges a max alone}

test lock_study-3.20 {a row of the study missing from the limits file} -setup {
    set lockstudy::config [edited_config {{^name = "edge_dnl_duty"$} {name = "edge_dnl_duty_old"}}]
} -body {
    lockstudy::read_config $lockstudy::config
} -cleanup {
    set lockstudy::config $realConfig
} -returnCodes error -match glob -result {*edited.toml: no \[\[spec\]\] edge_dnl_duty in the configuration or the limits file}

# INPUT

test lock_study-4.1 {the rows of the real configuration} -body {
    set config [lockstudy::read_config $lockstudy::config]
    set rows [dict get $config rows]
    list [expr {[dict get $config corners] eq [corner_names]}] \
        [lmap name {lock_cycles frequency_error phase_drift edge_dnl supply_current lock_cycles_enable_phase
            lock_range lock_range_cycles lock_range_drift edge_dnl_duty lock_trim_code lock_open_dnl} {
            dict get $rows $name limit
        }] \
        [dict keys [dict get $rows lock_range places]] [dict keys [dict get $rows lock_open_dnl places]] \
        [dict size [dict get $rows lock_cycles places]] [dict keys [dict get $rows supply_current places]] \
        [dict get $config spurs]
} -result {1 {40 1000 10 0.15 150 40 1000 40 10 0.15 {} {}} {{tt fref=38.98e6} {tt fref=39.77e6}} {{tt loop_open=1}} 35 tt {reference_spur reference_spur_mismatch reference_spur_duty reference_spur_stretch}}

test lock_study-4.2 {fields quoted as Python's csv writer quotes them} -body {
    list [lockstudy::split_fields {a,"b, c",d,,}] [lockstudy::split_fields {"say ""x""",,}]
} -result {{a {b, c} d {} {}} {{say "x"} {} {}}}

test lock_study-4.3 {a quoted field of a row outside the study, and a spur with no value} -body {
    set path [values_file values.csv]
    set channel [open $path a]
    puts $channel {edge_dnl_mismatch,"tt, worst of 40 samples",0.12,steps,schematic}
    puts $channel {reference_spur,tt,,dBc,schematic}
    close $channel
    miss_list [section_for $path]
} -result {{- none}}

test lock_study-4.4 {lines that end in CR LF} -body {
    set path [values_file values.csv {lock_cycles,tt 41}]
    set text [string map [list \n \r\n] [text_of $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    miss_list [section_for $path]
} -result {{- tt: lock_cycles 41 cycles (limit 40 cycles)}}

# REPORT

# The nominal tt line by hand: code 3.0 is 3, 1.257 % is +1.26, 12.0
# cycles are 12, 85.26 ppm is 85.3, 1.34 ps is 1.3 and 0.04251 is 0.043.
test lock_study-5.1 {the numbers of the corner table} -body {
    set section [section_for [values_file values.csv]]
    list [cells $section corner] [cells $section tt] \
        [lrange [cells $section {tt loop_open=1} lock_open_dnl] 2 end] \
        [lrange [cells $section {tt loop_open=1} lock_open_trim_error] 2 end]
} -result {{corner {trim code} {trim error (%)} {lock cycles (limit 40)} {frequency error (ppm, limit 1000)} {phase drift (ps, limit 10)} {edge DNL (steps, limit 0.15)}} {tt 3 +1.26 12 85.3 1.3 0.043} {0.087 steps {no limit}} {-2.40 % {no limit}}}

test lock_study-5.2 {the corners in the order of the limits file and the runs in the order of the rows} -body {
    set section [section_for [values_file values.csv]]
    set corners [lmap line [corner_lines $section] { string trim [lindex [split $line |] 1] }]
    set runs [lmap line [lsearch -all -inline -glob [split $section \n] {| tt *=*}] {
        join [lmap cell [lrange [split $line |] 1 2] { string trim $cell }]
    }]
    list [expr {$corners eq [corner_names]}] $runs
} -result {1 {{tt enable_phase=0.0 lock_cycles_enable_phase} {tt enable_phase=0.125 lock_cycles_enable_phase} {tt enable_phase=0.25 lock_cycles_enable_phase} {tt enable_phase=0.375 lock_cycles_enable_phase} {tt enable_phase=0.5 lock_cycles_enable_phase} {tt enable_phase=0.625 lock_cycles_enable_phase} {tt enable_phase=0.75 lock_cycles_enable_phase} {tt enable_phase=0.875 lock_cycles_enable_phase} {tt fref=38.98e6 lock_range} {tt fref=38.98e6 lock_range_cycles} {tt fref=38.98e6 lock_range_drift} {tt fref=39.77e6 lock_range} {tt fref=39.77e6 lock_range_cycles} {tt fref=39.77e6 lock_range_drift} {tt duty=0.45 edge_dnl_duty} {tt duty=0.55 edge_dnl_duty} {tt loop_open=1 lock_open_dnl} {tt loop_open=1 lock_open_trim_error}}}

test lock_study-5.3 {the section is replaced once and the text around it kept} -body {
    set report [report_copy report.md]
    lassign [run_study [values_file values.csv] $report] code output errors
    set before [text_of [case report.md]]
    set after [text_of $report]
    set head [string range $before 0 [expr {[string first $lockstudy::fromMark $before] - 1}]]
    set tail [string range $before [string first $lockstudy::toMark $before] end]
    list $code $errors [string equal -length [string length $head] $head $after] \
        [string equal $tail [string range $after end-[expr {[string length $tail] - 1}] end]] \
        [regexp -all {older section} $after] [regexp -all -line {^## Lock across corners$} $after] \
        [regexp -all -line "^$lockstudy::fromMark$" $after] [regexp -all -line "^$lockstudy::toMark$" $after] \
        [file exists $report.new]
} -result {0 {} 1 1 0 1 1 1 0}

test lock_study-5.4 {a second run rewrites the section in place} -body {
    set report [report_copy report.md]
    set values [values_file values.csv {edge_dnl,tt 0.151}]
    run_study $values $report
    set first [text_of $report]
    run_study $values $report
    expr {[text_of $report] eq $first}
} -result 1

test lock_study-5.5 {the section names the command and the netlist, and the summary counts the misses} -body {
    set report [report_copy report.md]
    set values [values_file values.csv {edge_dnl,tt 0.151} {phase_drift,ss_hot_low}]
    lassign [run_study $values $report] code output errors
    list $code $output [lindex [split [section_of $report] \n] 2]
} -match glob -result [list 0 "lock_study: 35 corners and 13 runs with a parameter, misses at 2 places, no value at 1\n" \
    "Made by `tclsh benches/lock_study.tcl *values.csv *report.md` at commit *. The values come from the lock bench on the schematic netlist, and every limit is the max of its row in signoff/multiplier.limits.toml. *"]

test lock_study-5.6 {the reference spur rows are listed as not measured} -body {
    set report [report_copy report.md]
    run_study [values_file values.csv] $report
    lindex [split [section_of $report] \n] end
} -result {The reference spur is not measured, since the values file holds no value of the rows reference_spur, reference_spur_mismatch, reference_spur_duty, reference_spur_stretch.}

cleanupTests
file delete -force $scratch
