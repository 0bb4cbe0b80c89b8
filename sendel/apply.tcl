namespace eval sendel::apply {
    variable limit 60 ;# seconds an xschem run may take
    variable finished {}
    variable output {}

    # Fed to xschem after the set commands of schematic, label and changes.
    # Every instance is looked up before the first setprop, so a missing
    # one leaves the file as it was.
    variable script {
        if {[catch {
            xschem load $schematic
            set missing {}
            foreach change $changes {
                lassign $change instance property value line
                if {[catch {xschem getprop instance $instance name}]} {
                    lappend missing "$instance (sizes line $line)"
                }
            }
            if {[llength $missing]} {
                error "$label has no instance [join $missing {, }]"
            }
            foreach change $changes {
                lassign $change instance property value
                xschem setprop -fast instance $instance $property $value
            }
            xschem set_modify 1
            xschem save
        } message]} {
            puts stderr "sendel: $message"
            exit 3
        }
        exit 0
    }
}

# SIZES FILE

# The property records of a sizes file as a dict: schematic, as named in
# the file, to its changes, each a list of instance, property, value and
# line number
proc sendel::apply::read {path} {
    set schematics {}
    foreach record [dict get [sendel::sizes::read $path] properties] {
        lassign $record schematic instance property value number
        dict lappend schematics $schematic [list $instance $property $value $number]
    }
    if {[dict size $schematics] == 0} {
        error "sendel: $path holds no property line"
    }
    return $schematics
}

# SCHEMATIC TEXT

# Instance name to its properties (a dict), read from the text of a
# schematic. A record may span lines, so lines gather until they form
# a complete Tcl list.
proc sendel::apply::instances {path} {
    set lines [split [sendel::kit::text $path "sendel: no schematic at $path"] \n]

    set instances {}
    set record {}
    set number 0
    foreach line $lines {
        incr number
        append record $line \n
        if {![info complete $record]} {
            continue
        }
        if {[string index $record 0] eq "C"} {
            if {[catch {lindex $record 6} text]} {
                error "sendel: $path line $number: cannot read the instance record"
            }
            set properties [properties $text]
            if {![dict exists $properties name]} {
                error "sendel: $path line $number: an instance without a name"
            }
            dict set instances [dict get $properties name] $properties
        }
        set record {}
    }
    if {[string trim $record] ne {}} {
        error "sendel: $path ends inside a record"
    }
    return $instances
}

# key=value pairs of a property string; a quoted value keeps its quotes
proc sendel::apply::properties {text} {
    set properties {}
    foreach {-> key value} [regexp -all -inline {([^\s=]+)=("(?:[^"\\]|\\.)*"|\S*)} $text] {
        dict set properties $key $value
    }
    return $properties
}

# Compares the saved instances with the ones expected, property by
# property, and fails at the first difference
proc sendel::apply::compare {label expected saved} {
    foreach instance [lsort -unique [concat [dict keys $expected] [dict keys $saved]]] {
        if {![dict exists $saved $instance]} {
            error "sendel: $label lost instance $instance when xschem saved it"
        }
        if {![dict exists $expected $instance]} {
            error "sendel: $label gained instance $instance when xschem saved it"
        }
        set want [dict get $expected $instance]
        set have [dict get $saved $instance]
        foreach property [lsort -unique [concat [dict keys $want] [dict keys $have]]] {
            set wanted [expr {[dict exists $want $property] ? [dict get $want $property] : "(none)"}]
            set held [expr {[dict exists $have $property] ? [dict get $have $property] : "(none)"}]
            if {$wanted ne $held} {
                error "sendel: after the save, $instance in $label has $property $held, not $wanted"
            }
        }
    }
}

# XSCHEM RUNS

# Runs xschem without X on $input and returns its exit code; its output
# goes to $log. xschem hangs when standard input is a file, as exec's <<
# makes it, so the input goes through a pipe, and a run past $limit
# seconds is killed.
proc sendel::apply::run {arguments input log} {
    variable limit
    variable finished
    variable output
    set channel [open |[list xschem {*}$arguments 2>@1] r+]
    puts $channel $input
    chan close $channel write
    fconfigure $channel -blocking 0
    set output {}
    set finished {}
    fileevent $channel readable [list sendel::apply::drain $channel]
    set watchdog [after [expr {$limit * 1000}] {set sendel::apply::finished timeout}]
    vwait sendel::apply::finished
    after cancel $watchdog
    if {$finished eq "timeout"} {
        catch {exec kill {*}[pid $channel]}
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]

    set file [open $log w]
    puts -nonewline $file $output
    close $file
    if {$finished eq "timeout"} {
        error "sendel: xschem ran past $limit s and was stopped (see $log)"
    }
    if {!$status} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "sendel: xschem did not finish: $message (see $log)"
    }
    return [lindex $code 2]
}

proc sendel::apply::drain {channel} {
    variable output
    variable finished
    append output [::read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        set finished done
    }
}

# Sets the properties in one schematic and saves it. The script ends
# with an exit on every path, since xschem waits for more input otherwise.
proc sendel::apply::edit {root label changes log} {
    variable script
    set path [file join $root $label]
    set input [join [list [list set schematic $path] [list set label $label] \
                         [list set changes $changes] $script] \n]
    set arguments [list -x --tcl {set undo_type memory} \
                       --rcfile [file join $root xschem xschemrc]]
    set code [run $arguments $input $log]
    if {$code == 0} {
        return
    }
    set channel [open $log]
    set messages [lsearch -all -inline [split [::read $channel] \n] "sendel: *"]
    close $channel
    if {[llength $messages]} {
        error [join $messages \n]
    }
    error "sendel: xschem stopped with status $code editing $label (see $log)"
}

# The Makefile's netlist command line. xschem may exit with status 10
# when it wrote the netlist, so the netlist itself is checked.
proc sendel::apply::netlist {root label netlists} {
    set name [file rootname [file tail $label]]
    set netlist [file join $netlists $name.spice]
    set log [file join $netlists $name.xschem.txt]
    file delete $netlist
    run [list -n -s -q -x --tcl {set undo_type memory} \
             --rcfile [file join $root xschem xschemrc] -o $netlists \
             [file join $root $label]] {} $log

    set text {}
    if {[file isfile $netlist]} {
        set channel [open $netlist]
        set text [::read $channel]
        close $channel
    }
    if {![regexp -line "^\\.subckt $name " $text] || ![regexp -line {^\.ends} $text]} {
        file delete $netlist
        error "sendel: xschem wrote no netlist for $label (see $log)"
    }
    return $netlist
}

# APPLY

# Writes the sizes into the schematics under $root and regenerates
# their netlists; returns the schematics changed, as the sizes file
# names them
proc sendel::apply::apply {sizesPath {root .} {netlists {}}} {
    set schematics [read $sizesPath]
    set root [file normalize $root]
    if {$netlists eq {}} {
        set netlists [file join $root build netlists]
    }
    set netlists [file normalize $netlists]

    # checks before the first run
    dict for {label changes} $schematics {
        if {![file isfile [file join $root $label]]} {
            error "sendel: $sizesPath line [lindex $changes 0 3]: no schematic $label under $root"
        }
    }
    if {[auto_execok xschem] eq {}} {
        error "sendel: xschem is not on the PATH"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)]} {
        error "sendel: PDK_ROOT does not name a folder, and xschem/xschemrc needs the kit under it"
    }
    if {![file isfile [file join $root xschem xschemrc]]} {
        error "sendel: no xschem/xschemrc under $root"
    }
    file mkdir $netlists
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    # one schematic at a time
    set written {}
    dict for {label changes} $schematics {
        set path [file join $root $label]
        set expected [instances $path]
        foreach change $changes {
            lassign $change instance property value
            if {[dict exists $expected $instance]} {
                dict set expected $instance $property $value
            }
        }
        set log [file join $netlists [file rootname [file tail $label]].apply.txt]
        if {[catch {
            edit $root $label $changes $log
            compare $label $expected [instances $path]
            netlist $root $label $netlists
        } message]} {
            if {[llength $written]} {
                append message "\nsendel: [join $written {, }] already written"
            }
            error $message
        }
        lappend written $label
    }
    return $written
}
