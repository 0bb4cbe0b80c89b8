package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The whole sign-off run on what make has just built. Only OPEN, with every
# open item on signoff/pending, or PASS is accepted; FAIL and ERROR are not.
test signoff-1.1 {signoff run of the multiplier ends open or signed off} -body {
    set here [pwd]
    cd $root
    set status [catch {exec signoff run signoff/multiplier.toml 2>@1} output]
    cd $here
    set channel [open $root/build/signoff-run.txt w]
    puts $channel $output
    close $channel
    set last [lindex [split [string trimright $output] \n] end]
    regexp -inline {^SIGNOFF (OPEN|PASS)\M} $last
} -match regexp -result {SIGNOFF (OPEN|PASS)}

cleanupTests
