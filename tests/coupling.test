package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A copy of the sources with one patch applied, netlisted by xschem and run
# through the ring bench at schematic level, typical corner.
proc ring_bench_on_copy {patch} {
    global root env
    set copy [file join $root build tests coupling_[file rootname [file tail [expr {$patch eq "" ? "clean" : $patch}]]]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {xschem benches layout signoff sendel} {
        file copy [file join $root $folder] $copy
    }
    if {$patch ne ""} {
        exec patch -p1 -d $copy -i [file join $root $patch]
    }
    file mkdir $copy/build/netlists
    # xschem exits with status 10 even when it writes the netlist
    foreach cell {delay_cell ring} {
        catch {exec xschem -n -s -q -x --rcfile $copy/xschem/xschemrc -o $copy/build/netlists $copy/xschem/$cell.sch}
        if {![file exists $copy/build/netlists/$cell.spice]} {
            error "xschem wrote no netlist of $cell for the copy"
        }
    }
    set here [pwd]
    cd $copy
    # the bench current of the committed sizes, whatever the patch changes
    exec tclsh benches/bench_bias.tcl build/netlists/delay_cell.spice [file join $root build sizes ring.sizes] \
        > build/netlists/bench_bias.spice
    set status [catch {exec signoff sim signoff/multiplier.toml ring --schematic --corner tt --samples 0 2>@1} output]
    cd $here
    if {![regexp -line {^ring tt: .*\mstarts=([01])\M} $output -> starts]} {
        error "no starts figure in the bench output: $output"
    }
    return $starts
}

test coupling-1.1 {the unpatched ring starts at schematic level} -body {
    ring_bench_on_copy ""
} -result 1

test coupling-1.2 {a cross-coupled pair ten times too strong freezes the ring} -body {
    ring_bench_on_copy tests/faults/coupling_too_strong.patch
} -result 0

test coupling-1.3 {a cross-coupled pair starved far below its range lets the ring stop} -body {
    ring_bench_on_copy tests/faults/coupling_too_weak.patch
} -result 0

cleanupTests
