package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# HELPERS

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the corner names of the specification, in their order
proc corner_names {} {
    set text [text_of [file join $::root signoff multiplier.limits.toml]]
    set names {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "([^"]+)"$} $block -> name]} {
            error "a corner of signoff/multiplier.limits.toml has no name"
        }
        lappend names $name
    }
    return $names
}

# signoff sim of the bias_start bench in a project folder; the output on failure
proc simulate {folder args} {
    file delete [file join $folder build signoff multiplier.sim.bias_start spec values.csv]
    set here [pwd]
    cd $folder
    set status [catch {exec signoff sim signoff/multiplier.toml bias_start --schematic {*}$args 2>@1} output]
    cd $here
    if {$status} {
        error "signoff sim failed: $output"
    }
    return $output
}

# values of one row as a dict from "corner supply_ramp=R" to its value, every
# line of the file parsed and every place given once
proc row_values {folder row} {
    set path [file join $folder build signoff multiplier.sim.bias_start spec values.csv]
    if {![file exists $path]} {
        error "signoff sim left no [file tail $path]"
    }
    set lines [split [string trimright [text_of $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv starts with \"[lindex $lines 0]\""
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),([^,]+),([^,]*),([^,]*),([^,]*)$} $line -> name where value]} {
            error "values.csv holds the unparsed line \"$line\""
        }
        if {$name ne $row} {
            continue
        }
        if {[dict exists $values $where]} {
            error "values.csv gives $row twice at $where"
        }
        dict set values $where $value
    }
    return $values
}

# RUNS

test bias_start-1.1 {the bias starts at every corner, from enable and from the supply ramp} -body {
    simulate $::root --at supply_ramp=0,1
    set flags [row_values $::root bias_starts]
    set settles [row_values $::root bias_settle]

    set corners [corner_names]
    if {[llength $corners] != 35} {
        error "signoff/multiplier.limits.toml holds [llength $corners] corners, not 35"
    }
    set problems {}
    set expected {}
    foreach corner $corners {
        foreach ramp {0.0 1.0} {
            set where "$corner supply_ramp=$ramp"
            lappend expected $where
            if {![dict exists $flags $where]} {
                lappend problems "no bias_on at $where"
            } elseif {![string is double -strict [dict get $flags $where]]} {
                lappend problems "bias_on at $where reads \"[dict get $flags $where]\""
            } elseif {[dict get $flags $where] != 1} {
                lappend problems "the bias stays off at $where"
            }
        }
    }
    foreach where [dict keys $flags] {
        if {$where ni $expected} {
            lappend problems "bias_on at an unknown place: $where"
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }

    # settling ranges
    foreach ramp {0.0 1.0} {
        set range {}
        dict for {where settle} $settles {
            if {[string match "* supply_ramp=$ramp" $where] && [string is double -strict $settle]} {
                lappend range [list $settle [lindex $where 0]]
            }
        }
        set range [lsort -real -index 0 $range]
        puts "supply_ramp=$ramp: settles in [llength $range] corners from [join [lindex $range 0] { ns at }] to [join [lindex $range end] { ns at }]"
    }
    dict size $flags
} -result 70

test bias_start-1.2 {without its start-up device the bias stays off} -body {
    set copy [file join $::root build tests bias_no_startup]
    file delete -force $copy
    file mkdir [file join $copy build]
    foreach folder {signoff benches} {
        file copy [file join $::root $folder] $copy
    }
    file copy [file join $::root build netlists] [file join $copy build]
    exec patch -p1 -N -d $copy -i [file join $::root tests faults bias_no_startup.patch]

    simulate $copy --corner tt --at supply_ramp=0
    set flags [row_values $copy bias_starts]
    if {[dict keys $flags] ne {{tt supply_ramp=0.0}}} {
        error "expected bias_on at tt supply_ramp=0.0 alone, got: $flags"
    }
    set flag [dict get $flags {tt supply_ramp=0.0}]
    if {![string is double -strict $flag]} {
        error "bias_on reads \"$flag\""
    }
    format %g $flag
} -result 0

cleanupTests
