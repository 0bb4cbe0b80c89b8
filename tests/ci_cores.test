package require tcltest
namespace import ::tcltest::*

# The core check of .ci/run (.ci/cores), run with a stand-in nproc first on
# the PATH that prints a set text.

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root .ci cores]

close [file tempfile scratch]
file delete $scratch
configure -tmpdir $scratch

# exit code and standard output of the check, with nproc printing text
# (no nproc line at all when text is the word none)
proc cores_with {text} {
    set folder [file join [temporaryDirectory] bin]
    file mkdir $folder
    set stand [file join $folder nproc]
    set channel [open $stand w]
    if {$text eq "none"} {
        puts $channel "#!/bin/sh\nexit 1"
    } else {
        puts $channel "#!/bin/sh\necho '$text'"
    }
    close $channel
    file attributes $stand -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    set code [catch {exec bash $::check} output options]
    set ::env(PATH) $saved
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        set output [string trimright [regsub {child process exited abnormally$} $output {}] \n]
    }
    list $code [lindex [split $output \n] 0]
}

test ci_cores-1.1 {six cores, the least that passes} -body {
    cores_with 6
} -result {0 {cores: 6 cores, at least 6}}

test ci_cores-1.2 {five cores, just under the line, fail with the figure} -body {
    lassign [cores_with 5] code line
    list $code [string match {cores: 5 cores, fewer than the 6 *} $line]
} -result {1 1}

test ci_cores-1.3 {two cores, the kind's setting, fail} -body {
    lindex [cores_with 2] 0
} -result 1

test ci_cores-1.4 {eight cores pass} -body {
    lindex [cores_with 8] 0
} -result 0

test ci_cores-2.1 {garbled, empty and missing counts fail} -body {
    lmap text {eight {8 cores} {} -3 6.5 none} { lindex [cores_with $text] 0 }
} -result {1 1 1 1 1 1}

cleanupTests
