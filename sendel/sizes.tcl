namespace eval sendel::sizes {
    variable whole {nf mult}
}

# Reads a sizes file into a dict: the plan's path, the bias values and the
# property records, each a list of schematic, instance, property, value
# and line number
proc sendel::sizes::read {path} {
    set lines [split [sendel::kit::text $path "sendel: no sizes file at $path"] \n]
    set plan {}
    set bias {}
    set trim {}
    set properties {}
    set seen {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set record [lindex $words 0]
        switch -- $record {
            plan {
                if {[llength $words] != 2} {
                    error "sendel: $path line $number: expected plan PATH"
                }
                set plan [lindex $words 1]
            }
            bias - trim {
                if {[llength $words] != 3 || ![string is double -strict [lindex $words 2]]} {
                    error "sendel: $path line $number: expected $record NAME NUMBER"
                }
                dict set $record [lindex $words 1] [lindex $words 2]
            }
            property {
                if {[llength $words] != 5} {
                    error "sendel: $path line $number: a property line has 5 words (property SCHEMATIC INSTANCE NAME VALUE), this one has [llength $words]"
                }
                lassign [lrange $words 1 end] schematic instance property value
                check $path $number $schematic $property $value
                set key [list $schematic $instance $property]
                if {[dict exists $seen $key]} {
                    error "sendel: $path line $number sets $property of $instance in $schematic again (first on line [dict get $seen $key])"
                }
                dict set seen $key $number
                lappend properties [list $schematic $instance $property $value $number]
            }
            default {
                error "sendel: $path line $number: unknown record '$record'"
            }
        }
    }
    dict create plan $plan bias $bias trim $trim properties $properties
}

# Values go into SPICE as they stand, so only plain decimals are taken
# (Tcl alone would also read 0x10 and Inf as numbers).
proc sendel::sizes::check {path number schematic property value} {
    variable whole
    if {[file extension $schematic] ne ".sch"} {
        error "sendel: $path line $number: '$schematic' is not an xschem schematic (.sch)"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $property] || $property eq "name"} {
        error "sendel: $path line $number: '$property' is not a property sizes may set"
    }
    if {$property in $whole} {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "sendel: $path line $number: $property must be a positive whole number, not '$value'"
        }
    } elseif {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        error "sendel: $path line $number: $property must be a positive number, not '$value'"
    }
}
