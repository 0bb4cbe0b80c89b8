package require csv

namespace eval sendel::table {
    variable columns {l_um vgs_v id_w gm_id gds_id cgg_w cdd_w vth_v}
    variable quantities {id_w gm_id gds_id cgg_w cdd_w vth_v}
    variable tolerance 1e-9
}

# READER

# Reads one table into a dict: path, source (its first line), lengths
# (ascending) and, for each length, the VGS grid and a list per quantity.
proc sendel::table::read {path} {
    variable columns
    if {![file exists $path]} {
        error "sendel: no table at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set source [string trim [lindex $lines 0]]
    if {![string match "#*" $source]} {
        error "sendel: table $path does not say what generated it on its first line"
    }
    set header {}
    set data {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set cells [::csv::split $line \t]
        if {$header eq {}} {
            set header $cells
            foreach column $columns {
                if {$column ni $header} {
                    error "sendel: table $path has no column $column"
                }
            }
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "sendel: table $path line $number has [llength $cells] cells, the header has [llength $header]"
        }
        set row {}
        foreach name $header cell $cells {
            if {![string is double -strict $cell]} {
                error "sendel: table $path line $number, column $name: '$cell' is not a number"
            }
            dict set row $name $cell
        }
        set length [dict get $row l_um]
        set sweep {}
        if {[dict exists $data $length]} {
            set sweep [dict get $data $length]
        }
        if {[dict exists $sweep vgs_v] && [dict get $row vgs_v] <= [lindex [dict get $sweep vgs_v] end]} {
            error "sendel: table $path line $number: VGS does not ascend at L = $length um"
        }
        foreach name $columns {
            if {$name ne "l_um"} {
                dict lappend sweep $name [dict get $row $name]
            }
        }
        dict set data $length $sweep
    }
    if {$header eq {}} {
        error "sendel: table $path has no header line"
    }
    if {[dict size $data] == 0} {
        error "sendel: table $path holds no rows"
    }
    dict for {length quantities} $data {
        if {[llength [dict get $quantities vgs_v]] < 2} {
            error "sendel: table $path holds a single point at L = $length um"
        }
    }
    dict create path $path source $source \
        lengths [lsort -real [dict keys $data]] data $data
}

# LOOK-UP

# A quantity at one length and VGS: linear in VGS along the sweep, and
# linear in 1/L between two tabulated lengths, since current density goes
# nearly as 1/L. A point outside the table is an error.
proc sendel::table::value {table quantity length vgs} {
    variable quantities
    variable tolerance
    if {$quantity ni $quantities} {
        error "sendel: no quantity $quantity (known: [join $quantities {, }])"
    }
    foreach {name number} [list L $length VGS $vgs] {
        if {![string is double -strict $number]} {
            error "sendel: $name '$number' is not a number"
        }
    }
    set lengths [dict get $table lengths]
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    if {$length < $shortest - $tolerance || $length > $longest + $tolerance} {
        error "sendel: L = $length um is outside the lengths of [dict get $table path] ($shortest to $longest um)"
    }

    # bracketing lengths
    set lower $shortest
    set upper $shortest
    foreach tabulated $lengths {
        if {abs($tabulated - $length) <= $tolerance} {
            return [along $table $tabulated $quantity $vgs]
        }
        if {$tabulated < $length} {
            set lower $tabulated
        } else {
            set upper $tabulated
            break
        }
    }
    set low [along $table $lower $quantity $vgs]
    set high [along $table $upper $quantity $vgs]
    set fraction [expr {(1.0 / $length - 1.0 / $lower) / (1.0 / $upper - 1.0 / $lower)}]
    expr {$low + $fraction * ($high - $low)}
}

# A quantity along the VGS sweep of one tabulated length
proc sendel::table::along {table length quantity vgs} {
    variable tolerance
    set sweep [dict get $table data $length]
    set grid [dict get $sweep vgs_v]
    set values [dict get $sweep $quantity]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$vgs < $first - $tolerance || $vgs > $last + $tolerance} {
        error "sendel: VGS = $vgs V is outside the sweep of [dict get $table path] ($first to $last V at L = $length um)"
    }
    set index [lsearch -real -sorted -bisect $grid $vgs]
    if {$index < 0} {
        set index 0
    }
    if {$index >= [llength $grid] - 1} {
        return [lindex $values end]
    }
    set x0 [lindex $grid $index]
    set x1 [lindex $grid $index+1]
    set y0 [lindex $values $index]
    set y1 [lindex $values $index+1]
    expr {$y0 + ($vgs - $x0) / ($x1 - $x0) * ($y1 - $y0)}
}
