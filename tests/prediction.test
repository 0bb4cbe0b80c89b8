package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The check runs on what make has built; it writes its section of
# reports/prediction.md, which CI does not commit
test prediction-1.1 {the ring schematic meets Sendel's prediction within 15% at tt, ss and ff} -body {
    set code 0
    if {[catch {exec make -C $root --no-print-directory check-prediction 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    puts $output
    list $code [regexp {prediction check passed within 15.0% at tt, ss, ff} $output]
} -result {0 1}

cleanupTests
