package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sendel
set cases [file join $root tests cases]
set fixtures [file join $cases tables]
set scratch [file join $root build tests]
file mkdir $scratch

proc fixture {name} {
    sendel::table::read [file join $::fixtures $name]
}

# exit code and standard error of the command
proc run_sendel {args} {
    set errorPath [file join $::scratch sendel_stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin sendel] {*}$args 2> $errorPath} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set channel [open $errorPath]
    set errors [string trim [read $channel]]
    close $channel
    list $code [lindex [split $errors \n] 0]
}

# READER AND LOOK-UP

test sendel-1.1 {a table gives its lengths and the line that says what generated it} -body {
    set table [fixture nfet_01v8_ss_27.tsv]
    list [dict get $table lengths] [dict get $table source]
} -result {{0.5 1} {# reader test table; its numbers are test values, not from a simulation}}

test sendel-1.2 {a point on the grid is read as it stands} -body {
    set table [fixture nfet_01v8_ss_27.tsv]
    list [sendel::table::value $table id_w 1 0.5] [sendel::table::value $table gm_id 0.5 1.0] \
        [sendel::table::value $table vth_v 1 0.0]
} -result {0.6 6 0.55}

test sendel-1.3 {between two VGS points the value is linear} -body {
    set table [fixture nfet_01v8_ss_27.tsv]
    list [sendel::table::value $table id_w 0.5 0.25] [sendel::table::value $table cgg_w 0.5 0.75]
} -result {0.5 3.5}

test sendel-1.4 {between two lengths the value is linear in 1/L} -body {
    set table [fixture nfet_01v8_ss_27.tsv]
    format %.6f [sendel::table::value $table id_w [expr {1 / 1.5}] 1.0]
} -result 7.000000

# RANGE

test sendel-2.1 {both ends of the lengths and of the sweep are accepted} -body {
    set table [fixture nfet_01v8_ss_27.tsv]
    list [sendel::table::value $table cgg_w 0.5 0.0] [sendel::table::value $table cgg_w 1 1.0]
} -result {2.0 8.0}

test sendel-2.2 {a length just under the shortest is refused} -body {
    sendel::table::value [fixture nfet_01v8_ss_27.tsv] id_w 0.4999 0.5
} -returnCodes error -match glob -result {*L = 0.4999 um is outside*0.5 to 1 um*}

test sendel-2.3 {a length just over the longest is refused} -body {
    sendel::table::value [fixture nfet_01v8_ss_27.tsv] id_w 1.0001 0.5
} -returnCodes error -match glob -result {*L = 1.0001 um is outside*}

test sendel-2.4 {a VGS just under the sweep is refused} -body {
    sendel::table::value [fixture nfet_01v8_ss_27.tsv] id_w 1 -0.0001
} -returnCodes error -match glob -result {*VGS = -0.0001 V is outside*0.0 to 1.0 V*}

test sendel-2.5 {a VGS just over the sweep is refused, between lengths too} -body {
    sendel::table::value [fixture nfet_01v8_ss_27.tsv] id_w 0.7 1.0001
} -returnCodes error -match glob -result {*VGS = 1.0001 V is outside*}

# BAD INPUT

test sendel-3.1 {a missing table fails} -body {
    sendel::table::read [file join $fixtures nfet_01v8_tt_27.tsv]
} -returnCodes error -match glob -result {sendel: no table at *nfet_01v8_tt_27.tsv}

test sendel-3.2 {a table without a column fails} -body {
    fixture no_column.tsv
} -returnCodes error -match glob -result {*no_column.tsv has no column cgg_w}

test sendel-3.3 {a cell that is not a number fails} -body {
    fixture not_number.tsv
} -returnCodes error -match glob -result {*not_number.tsv line 6, column id_w: '1.0e' is not a number}

test sendel-3.4 {a row with a cell missing fails} -body {
    fixture short_row.tsv
} -returnCodes error -match glob -result {*short_row.tsv line 5 has 7 cells, the header has 8}

test sendel-3.5 {a table that does not say what generated it fails} -body {
    fixture no_source.tsv
} -returnCodes error -match glob -result {*no_source.tsv does not say what generated it*}

test sendel-3.6 {a sweep out of order fails} -body {
    fixture descending.tsv
} -returnCodes error -match glob -result {*descending.tsv line 5: VGS does not ascend at L = 0.5 um}

test sendel-3.7 {an unknown quantity fails} -body {
    sendel::table::value [fixture nfet_01v8_ss_27.tsv] id 1 0.5
} -returnCodes error -match glob -result {sendel: no quantity id *}

test sendel-3.8 {the kit nokit fails} -body {
    run_sendel tables -kit nokit -out [file join $::scratch nokit_tables]
} -match glob -result {1 {sendel: no kit nokit under PDK_ROOT (*)}}

test sendel-3.9 {a kit without PDK_ROOT fails} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    run_sendel tables -out [file join $::scratch nokit_tables]
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {1 {sendel: PDK_ROOT is not set}}

test sendel-3.10 {a table name for an unknown corner or temperature fails} -body {
    list [catch {sendel::kit::table_name nfet_01v8 tf 27} first] $first \
        [catch {sendel::kit::table_name nfet_01v8 tt 25} second] $second
} -result {1 {sendel: unknown corner tf (known: tt, ss, ff, sf, fs)} 1 {sendel: no tables at 25 C (known: -40, 27, 125)}}

test sendel-3.11 {an unknown command fails} -body {
    run_sendel table
} -result {1 {sendel: unknown command table}}

test sendel-3.12 {a sweep with points missing fails} -body {
    sendel::tables::rows [file join $cases sweep_short] nfet_01v8
} -returnCodes error -match glob -result {*sweep.txt holds 3 points, the sweep has 181}

# CORNER REDUCTION

test sendel-4.1 {a current: the slow corner given first} -body {
    sendel::corners::reduce {{ss 27} 2.0 {tt 27} 3.0 {ff 27} 5.0} low
} -result {slowest {ss 27} fastest {ff 27}}

test sendel-4.2 {a current: the slow corner given last} -body {
    sendel::corners::reduce {{ff 27} 5.0 {tt 27} 3.0 {ss 27} 2.0} low
} -result {slowest {ss 27} fastest {ff 27}}

test sendel-4.3 {a threshold: the high value is slow, in both orders} -body {
    list [sendel::corners::reduce {{ss 27} 0.7 {ff 27} 0.5} high] \
        [sendel::corners::reduce {{ff 27} 0.5 {ss 27} 0.7} high]
} -result {{slowest {ss 27} fastest {ff 27}} {slowest {ss 27} fastest {ff 27}}}

test sendel-4.4 {both ends in the middle of the list} -body {
    sendel::corners::reduce {{tt 27} 3.0 {ff 125} 6.0 {ss -40} 1.0 {tt 125} 4.0} low
} -result {slowest {ss -40} fastest {ff 125}}

test sendel-4.5 {read from tables, ss first and last} -body {
    list [sendel::corners::reduce [sendel::corners::values $fixtures nfet_01v8 id_w 1 0.75 {ss ff} 27] low] \
        [sendel::corners::reduce [sendel::corners::values $fixtures nfet_01v8 id_w 1 0.75 {ff ss} 27] low]
} -result {{slowest {ss 27} fastest {ff 27}} {slowest {ss 27} fastest {ff 27}}}

test sendel-4.6 {each corner's value comes from its own table} -body {
    sendel::corners::values $fixtures nfet_01v8 vth_v 1 0.5 {ff ss} 27
} -result {{ff 27} 0.5 {ss 27} 0.55}

test sendel-4.7 {a value that is not a number fails} -body {
    sendel::corners::reduce {{ss 27} 2.0 {ff 27} fast} low
} -returnCodes error -result {sendel: the value at corner ff 27, 'fast', is not a number}

test sendel-4.8 {no values and an unknown sense fail} -body {
    list [catch {sendel::corners::reduce {} low} first] $first \
        [catch {sendel::corners::reduce {{ss 27} 1.0} slow} second] $second \
        [catch {sendel::corners::sense gds_id} third] $third
} -result {1 {sendel: no corner values to reduce} 1 {sendel: sense must be low or high, not 'slow'} 1 {sendel: gds_id has no slow end of its own; give the sense (low or high)}}

# MISMATCH

test sendel-5.1 {sigma of four values against the hand figure} -body {
    format %.5f [sendel::mismatch::sigma {1 2 3 4}]
} -result 1.29099

test sendel-5.2 {two sizes on one Pelgrom line give its coefficient} -body {
    sendel::mismatch::pelgrom {{1 1 3.0} {4 4 0.75}}
} -result 3.0

test sendel-5.3 {two sizes off one line give the least-squares coefficient} -body {
    # x = 1 and 0.5, so A = (4 x 1 + 1 x 0.5) / (1 + 0.25)
    sendel::mismatch::pelgrom {{1 1 4.0} {1 4 1.0}}
} -result 3.6

test sendel-5.4 {the ratio of two sizes, measured and from 1/sqrt(W L)} -body {
    sendel::mismatch::ratio {1 1 4.0} {1 4 1.0}
} -result {4.0 2.0}

test sendel-5.5 {a device without area fails the fit} -body {
    sendel::mismatch::pelgrom {{1 0 3.0} {4 4 0.75}}
} -returnCodes error -result {sendel: a device of 1 by 0 um has no area}

test sendel-5.6 {sigmas of threshold and current factor from a log} -body {
    set rows [sendel::mismatch::measure [file join $cases mismatch_log] nfet_01v8 2]
    lmap row $rows {lmap value $row {format %.4g $value}}
} -result {{0.84 0.3 2 7.071 7.071} {0.84 1.75 2 0 14.14} {4 4 2 0 0}}

test sendel-5.7 {a log without a sample's line fails} -setup {
    set folder [file join $::scratch mismatch_cut]
    file mkdir $folder
    set channel [open [file join $cases mismatch_log ngspice.txt]]
    set lines [lsearch -all -inline -not -glob [split [read $channel] \n] {*xm1_1*id]*}]
    close $channel
    set channel [open [file join $folder ngspice.txt] w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    sendel::mismatch::measure $folder nfet_01v8 2
} -returnCodes error -match glob -result {*has no id of xm1_1}

cleanupTests
