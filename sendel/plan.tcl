namespace eval sendel::plan {
    # KEYS
    # key {kind lower bound, inclusive or not}
    variable keys {
        reference_mhz {number 0 above}
        phases {phases 4 from}
        current_ua {number 0 above}
        wiring_ff {number 0 from}
        sigma_pct {number 0 above}
        stretch_sigma_pct {number 0 above}
        bias_spread {number 1 from}
        reference_ua {number 0 above}
        resistor_um {number 0 above}
        branch_ratio {number 1 from}
        fine_pct {number 0 above}
        corners {corners {} {}}
    }
}

# Reads a plan into a dict of its keys. A plan is a Tcl file of one key and
# its value a line; it is read as data, never evaluated, so every line can
# be checked and named in a message.
proc sendel::plan::read {path} {
    variable keys
    set text [sendel::kit::text $path "sendel: no plan at $path"]

    set plan [dict create path $path]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "sendel: plan $path line $number: expected a key and one value, not '$line'"
        }
        lassign $line key value
        if {![dict exists $keys $key]} {
            error "sendel: plan $path line $number: unknown key $key (known: [join [dict keys $keys] {, }])"
        }
        if {[dict exists $plan $key]} {
            error "sendel: plan $path line $number: $key is given twice"
        }
        dict set plan $key [check $path $number $key $value]
    }
    foreach key [dict keys $keys] {
        if {![dict exists $plan $key]} {
            error "sendel: plan $path does not give $key"
        }
    }
    return $plan
}

proc sendel::plan::check {path number key value} {
    variable keys
    lassign [dict get $keys $key] kind bound side
    set where "sendel: plan $path line $number: $key"
    switch -- $kind {
        number {
            if {![string is double -strict $value]} {
                error "$where must be a number, not '$value'"
            }
            if {$side eq "above" && $value <= $bound} {
                error "$where must be above $bound, not $value"
            }
            if {$side eq "from" && $value < $bound} {
                error "$where must be $bound or more, not $value"
            }
            return [expr {double($value)}]
        }
        phases {
            if {![string is integer -strict $value]} {
                error "$where must be a whole number, not '$value'"
            }
            if {$value < $bound} {
                error "$where must be $bound or more, not $value"
            }
            if {$value % 2} {
                error "$where must be even (two phases a cell), not $value"
            }
            return [expr {int($value)}]
        }
        corners {
            if {[llength $value] == 0} {
                error "$where names no corner"
            }
            foreach corner $value {
                if {$corner ni $sendel::kit::corners} {
                    error "$where: unknown corner $corner (known: [join $sendel::kit::corners {, }])"
                }
            }
            if {"tt" ni $value} {
                error "$where must hold tt, where the cell is sized"
            }
            if {[llength [lsort -unique $value]] != [llength $value]} {
                error "$where names a corner twice"
            }
            return $value
        }
    }
}
