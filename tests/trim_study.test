package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root benches trim_study.tcl]
source $study
set cases [file join $root tests cases trim]

close [file tempfile scratch]
file delete $scratch
configure -tmpdir $scratch

# HELPERS

proc case {name} {
    file join $::cases $name
}

proc reduce_case {name} {
    trimstudy::reduce [trimstudy::read_values [case $name]] [trimstudy::read_trim [case ring.sizes]]
}

# best code, its error, largest step, its lower code and span of one corner
proc figures {result corner} {
    set figures [dict get $result corners $corner]
    list [dict get $figures best] [format %+.3f [dict get $figures error_pct]] \
        [format %.4f [dict get $figures step]] [dict get $figures step_code] \
        [format %.4f [dict get $figures span]]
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

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of a report fixture in the scratch folder
proc report_copy {name} {
    makeFile [text_of [case $name]] $name
}

# the lines between the marks of a report
proc section_of {path} {
    set text [text_of $path]
    set from [string first $trimstudy::fromMark $text]
    set to [string first $trimstudy::toMark $text]
    string range $text [expr {$from + [string length $trimstudy::fromMark] + 1}] [expr {$to - 1}]
}

# BEST CODE

test trim_study-1.1 {the nearer code lies below the target} -body {
    # code 2 at 38.9 MHz is -1.206 %, code 3 at 40.0 MHz is +1.587 %
    lrange [figures [reduce_case best_codes.csv] tt] 0 1
} -result {2 -1.206}

test trim_study-1.2 {the nearer code lies above the target} -body {
    # code 2 at 38.6 MHz is -1.968 %, code 3 at 39.9 MHz is +1.333 %
    lrange [figures [reduce_case best_codes.csv] ss] 0 1
} -result {3 +1.333}

test trim_study-1.3 {every code above the target gives code 0} -body {
    lrange [figures [reduce_case best_codes.csv] ff] 0 1
} -result {0 +4.127}

test trim_study-1.4 {every code below the target gives code 7} -body {
    lrange [figures [reduce_case best_codes.csv] ss_cold_low] 0 1
} -result {7 -3.238}

test trim_study-1.5 {an exact tie goes to the lower code} -body {
    # 24 and 40 MHz lie exactly 25 % either side of 32 MHz
    set values {netlist schematic corners {tt {frequency {10 16 24 40 50 60 70 80} current {}}}}
    lrange [figures [trimstudy::reduce $values {target_mhz 32 fine_pct 10}] tt] 0 1
} -result {2 -25.000}

# LARGEST STEP

test trim_study-2.1 {the largest step at the low end} -body {
    # 36 / 30 against 40 / 36 and smaller steps above
    lrange [figures [reduce_case steps.csv] tt] 2 3
} -result {1.2000 0}

test trim_study-2.2 {the largest step at the high end} -body {
    # 64 / 53.5 against 36.5 / 33 and 53.5 / 48.5 below
    lrange [figures [reduce_case steps.csv] ss] 2 3
} -result {1.1963 6}

test trim_study-2.3 {the largest step over corners} -body {
    dict get [reduce_case steps.csv] largest
} -result tt

# FINE RANGE

test trim_study-3.1 {best error just inside the fine range} -body {
    # 43.3084 / 39.375 = 1.099898
    set figures [dict get [reduce_case fine_range.csv] corners ff_cold_high]
    list [format %+.3f [dict get $figures error_pct]] [dict get $figures inside]
} -result {+9.990 1}

test trim_study-3.2 {best error just past the fine range} -body {
    # 43.3165 / 39.375 = 1.100102
    set result [reduce_case fine_range.csv]
    set figures [dict get $result corners ff_cold_high_rc_low]
    list [format %+.3f [dict get $figures error_pct]] [dict get $figures inside] \
        [dict get $result outside] [dict get $result worst]
} -result {+10.010 0 ff_cold_high_rc_low ff_cold_high_rc_low}

test trim_study-3.3 {the report names the corner past the fine range and only that one} -body {
    set report [report_copy report.md]
    lassign [run_study [case fine_range.csv] [case ring.sizes] $report] code output errors
    set section [section_of $report]
    list $code $errors [regexp -all -line {^At \S+ no code comes within} $section] \
        [string match "*\nAt ff_cold_high_rc_low no code comes within the planned fine range of +/-10%, and the best is code 0 at +10.010%.\n*" $section]
} -result {0 {} 1 1}

test trim_study-3.4 {a sweep with every corner inside says so} -body {
    set report [report_copy report.md]
    lassign [run_study [case prototype_tt.csv] [case ring.sizes] $report] code output errors
    list $code [string match "*\nEvery corner has a code within the planned fine range of +/-10%.\n*" \
        [section_of $report]]
} -result {0 1}

# HAND CALCULATION

# Against the target of 39.375 MHz the prototype's codes lie at
#   code 1: 34.7345 / 39.375 - 1 = -11.785 %
#   code 2: 40.2017 / 39.375 - 1 =  +2.0996 %, printed +2.100 %
#   code 3: 45.4843 / 39.375 - 1 = +15.516 %
# so code 2 is the best. The steps of codes 0 to 7 are
#   1.14663 1.15740 1.13140 1.16905 1.10876 1.10913 1.08900
# and the largest is 53.1736 / 45.4843 = 1.169054, printed 1.1691, between
# codes 3 and 4. The span is 71.2107 / 30.2928 = 2.350747, printed 2.3507.
# The supply current at code 2 is 35.61 uA as swept.
test trim_study-4.1 {the prototype sweep at tt against the hand calculation} -body {
    set result [reduce_case prototype_tt.csv]
    list {*}[figures $result tt] [dict get $result corners tt current] [dict get $result outside]
} -result {2 +2.100 1.1691 3 2.3507 35.61 {}}

test trim_study-4.2 {the report's row and summary of the prototype sweep} -body {
    set report [report_copy report.md]
    lassign [run_study [case prototype_tt.csv] [case ring.sizes] $report] code output errors
    set section [section_of $report]
    list $code $errors $output \
        [lsearch -inline [split $section \n] {| tt |*}] \
        [lsearch -inline [split $section \n] {| 2 |*}]
} -result [list 0 {} "trim_study: 1 corners, worst error 2.100% at tt, largest step 1.1691 at tt (codes 3 to 4), 0 outside +/-10%\n" \
    {| tt | 30.29 | 71.21 | 2.3507 | 2 | +2.100% | 1.1691 | 3 to 4 | 35.61 |} \
    {| 2 | 40.20 | 38.50 | +4.420% |}]

# FAILURES

test trim_study-5.1 {a missing code} -body {
    trimstudy::read_values [case missing_code.csv]
} -returnCodes error -match glob -result {*missing_code.csv: tt has no trim_frequency at code 5}

test trim_study-5.2 {a code given twice, once as 3.0 and once as 3} -body {
    trimstudy::read_values [case duplicate_code.csv]
} -returnCodes error -match glob -result {*duplicate_code.csv:10: trim_frequency of tt code 3 again (first on line 8)}

test trim_study-5.3 {a garbled number} -body {
    trimstudy::read_values [case garbled_number.csv]
} -returnCodes error -match glob -result {*garbled_number.csv:6: "4O.2017" is not a number}

test trim_study-5.4 {a line with too few fields} -body {
    trimstudy::read_values [case short_line.csv]
} -returnCodes error -match glob -result {*short_line.csv:10: 4 fields, expected 5}

test trim_study-5.5 {frequencies that do not rise with the code} -body {
    trimstudy::read_values [case not_rising.csv]
} -returnCodes error -match glob -result {*not_rising.csv:10: tt code 4 at 44.9 MHz is not above code 3 at 45.4843 MHz}

test trim_study-5.6 {an empty file} -body {
    trimstudy::read_values [case empty.csv]
} -returnCodes error -match glob -result {values file *empty.csv is empty}

test trim_study-5.7 {a missing file} -body {
    run_study [case absent.csv] [case ring.sizes] [report_copy report.md]
} -match glob -result {1 {} {trim_study: no values file *absent.csv}}

test trim_study-5.8 {a report without the marks} -body {
    set report [report_copy no_marks.md]
    list {*}[run_study [case prototype_tt.csv] [case ring.sizes] $report] \
        [expr {[text_of $report] eq [text_of [case no_marks.md]]}]
} -match glob -result {1 {} {trim_study: *no_marks.md: the report holds 0 lines "<!-- trim study: from here -->" and 0 lines "<!-- trim study: to here -->", expected one of each} 1}

test trim_study-5.9 {a frequency of zero} -body {
    trimstudy::read_values [case zero_frequency.csv]
} -returnCodes error -match glob -result {*zero_frequency.csv:2: tt code 0 runs at 0.0 MHz, not above zero}

test trim_study-5.10 {a current in an unknown unit} -body {
    trimstudy::read_values [case unknown_unit.csv]
} -returnCodes error -match glob -result {*unknown_unit.csv:5: trim_current in "mA", expected uA}

test trim_study-5.11 {a corner and code that do not parse} -body {
    trimstudy::read_values [case bad_where.csv]
} -returnCodes error -match glob -result {*bad_where.csv:8: "tt code 3" is not a corner and code=K}

test trim_study-5.12 {currents at one corner and not at another} -body {
    trimstudy::read_values [case partial_current.csv]
} -returnCodes error -match glob -result {*partial_current.csv: ss has no trim_current at code 0, though other corners have}

test trim_study-5.13 {sizes without the target} -body {
    trimstudy::read_trim [case no_target.sizes]
} -returnCodes error -match glob -result {*no_target.sizes: no trim target_mhz record}

test trim_study-5.14 {a sweep without tt has no prediction to meet} -body {
    set report [report_copy report.md]
    list {*}[run_study [case no_tt.csv] [case ring.sizes] $report] \
        [expr {[text_of $report] eq [text_of [case report.md]]}]
} -result {1 {} {trim_study: no corner tt in the sweep, so Sendel's prediction has nothing to meet} 1}

test trim_study-5.15 {a failed reduction leaves the report as it was} -body {
    set report [report_copy report.md]
    list [lindex [run_study [case not_rising.csv] [case ring.sizes] $report] 0] \
        [expr {[text_of $report] eq [text_of [case report.md]]}] \
        [file exists $report.new]
} -result {1 1 0}

test trim_study-5.16 {two from marks} -body {
    trimstudy::rewrite [join [list $trimstudy::fromMark $trimstudy::fromMark $trimstudy::toMark] \n] {}
} -returnCodes error -match glob -result {the report holds 2 lines *, expected one of each}

test trim_study-5.17 {rows of two netlists} -body {
    trimstudy::read_values [case mixed_netlist.csv]
} -returnCodes error -match glob -result {*mixed_netlist.csv:16: a row of the extracted netlist among rows of the schematic netlist}

# REPORT

test trim_study-6.1 {the rewrite keeps the text outside the marks} -body {
    set report [report_copy report.md]
    lassign [run_study [case fine_range.csv] [case ring.sizes] $report] code output errors
    set before [text_of [case report.md]]
    set after [text_of $report]
    set head [string range $before 0 [expr {[string first $trimstudy::fromMark $before] - 1}]]
    set tail [string range $before [string first $trimstudy::toMark $before] end]
    list $code $errors [string equal -length [string length $head] $head $after] \
        [string equal $tail [string range $after end-[expr {[string length $tail] - 1}] end]] \
        [string match "*older section*" [section_of $report]]
} -result {0 {} 1 1 0}

test trim_study-6.2 {a second run rewrites the section in place} -body {
    set report [report_copy report.md]
    run_study [case fine_range.csv] [case ring.sizes] $report
    set first [text_of $report]
    run_study [case fine_range.csv] [case ring.sizes] $report
    expr {[text_of $report] eq $first}
} -result 1

test trim_study-6.3 {the section names the command and the commit} -body {
    set report [report_copy report.md]
    run_study [case prototype_tt.csv] [case ring.sizes] $report
    lindex [split [section_of $report] \n] 2
} -match glob -result "Made by `tclsh benches/trim_study.tcl *prototype_tt.csv *ring.sizes *report.md` at commit *. The ring runs free *"

test trim_study-6.4 {a sweep without currents says so} -body {
    set report [report_copy report.md]
    lassign [run_study [case best_codes.csv] [case ring.sizes] $report] code output errors
    set section [section_of $report]
    list $code [lsearch -inline [split $section \n] {| ss_cold_low |*}] \
        [string match "*\nThe sweep holds no trim_current rows, so the supply current is not given.\n*" $section]
} -result {0 {| ss_cold_low | 22.00 | 38.10 | 1.7318 | 7 | -3.238% | 1.1325 | 1 to 2 | not swept |} 1}

cleanupTests
file delete -force $scratch
