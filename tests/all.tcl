#!/usr/bin/env tclsh

set testsDirectory [file dirname [file normalize [info script]]]

# KNOWN MISSES

set misses {}
set missesPath [file join $testsDirectory misses]
if {[file exists $missesPath]} {
    set channel [open $missesPath]
    set lineNumber 0
    foreach line [split [read $channel] \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts stderr "tests/misses:$lineNumber: expected a test name and a reason"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

# RUNS

# Each file runs in its own tclsh; tcltest reads its options from the
# environment, since test files that call configure ignore the command line.
set env(TCLTEST_OPTIONS) {-verbose {body pass error}}
# a list of test files on the command line narrows the run
if {[llength $argv]} {
    set files {}
    foreach name $argv { lappend files [file join $testsDirectory [file tail $name]] }
} else {
    set files [lsort [glob -nocomplain -directory $testsDirectory *.test]]
}
if {[llength $files] == 0} {
    puts stderr "no test files in $testsDirectory"
    exit 1
}
set passed 0
set failed 0
set missed 0

# The sign-off run takes most of the time, its simulations side by side on
# every core. It starts first, so that the files before it in the order run
# beside it, and the files after it, which read its results, run after it
# ends; the outcomes are still read and printed in the order of the files.
set signoffFile [file join $testsDirectory signoff.test]
set signoffChannel {}
if {$signoffFile in $files} {
    set signoffChannel [open |[list [info nameofexecutable] $signoffFile 2>@1]]
}
foreach file $files {
    if {$file eq $signoffFile} {
        set channel $signoffChannel
    } else {
        set channel [open |[list [info nameofexecutable] $file 2>@1]]
    }
    set output [read $channel]
    set status [catch {close $channel}]

    # outcome per test, empty when it passed
    set outcomes {}
    set block {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            dict set outcomes $name {}
            continue
        }
        if {$block ne {} || [regexp {^==== \S+ .*FAILED$} $line]} {
            append block $line \n
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set outcomes $name $block
            set block {}
        }
    }

    # tally against tcltest's own count
    set failures [llength [lsearch -all -not -exact [dict values $outcomes] {}]]
    if {$status
        || ![regexp -line {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                 $output -> filePassed fileSkipped fileFailed]
        || $fileSkipped != 0
        || $filePassed != [dict size $outcomes] - $failures || $fileFailed != $failures} {
        puts -nonewline $output
        puts "[file tail $file] did not run or report every test"
        incr failed
        continue
    }

    dict for {name block} $outcomes {
        if {$block eq {}} {
            incr passed
            if {[dict exists $misses $name]} {
                puts "known miss now passes: $name"
            }
        } elseif {[dict exists $misses $name]} {
            incr missed
            puts "known miss: $name  [dict get $misses $name]"
        } else {
            incr failed
            puts -nonewline $block
        }
    }
}

if {$passed + $failed + $missed == 0} {
    puts stderr "no test cases ran"
    exit 1
}
set summary "$passed passed, $failed failed"
file mkdir build
set channel [open build/test-summary w]
puts $channel $summary
close $channel
puts $summary
exit [expr {$failed > 0}]
