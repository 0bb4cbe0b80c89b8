package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sendel
set cases [file join $root tests cases apply]
set scratch [file join $root build tests apply]
file mkdir $scratch

# a fresh project folder holding copies of the delay cell and the rcfile
proc project {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder xschem]
    foreach file {delay_cell.sch delay_cell.sym xschemrc} {
        file copy [file join $::root xschem $file] [file join $folder xschem]
    }
    return $folder
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# loads and saves a schematic in xschem with nothing changed
proc resave {folder} {
    set path [file join $folder xschem delay_cell.sch]
    set script [join [list [list xschem load $path] {xschem set_modify 1} {xschem save} {exit 0}] \n]
    set code [sendel::apply::run [list -x --tcl {set undo_type memory} \
        --rcfile [file join $folder xschem xschemrc]] $script [file join $folder resave.txt]]
    if {$code != 0} {
        error "xschem stopped with status $code saving $path"
    }
}

# the text with one property of one instance replaced, as the delay cell
# writes it (name first, one property a line)
proc substitute {text instance property value} {
    set start [string first "name=$instance\n" $text]
    set end [string first "\n\}" $text $start]
    if {$start < 0 || $end < 0} {
        error "no instance $instance in the text"
    }
    set record [string range $text $start $end]
    if {[regsub -line "^$property=\\S*$" $record "$property=$value" record] != 1} {
        error "$instance has no line of its own for $property"
    }
    string replace $text $start $end $record
}

# SAVE

# xschem writes the text records ahead of the instances while the delay
# cell has them among the instances, so apply-1.2 saves its copy once
# before applying and compares with that
test apply-1.1 {xschem's save keeps every line of the delay cell, in its own order} -body {
    set folder [project resave]
    set before [slurp [file join $folder xschem delay_cell.sch]]
    resave $folder
    set after [slurp [file join $folder xschem delay_cell.sch]]
    expr {[lsort [split $before \n]] eq [lsort [split $after \n]]}
} -result 1

test apply-1.2 {apply changes exactly the named properties and regenerates the netlist} -body {
    set folder [project apply]
    resave $folder
    set path [file join $folder xschem delay_cell.sch]
    set expected [slurp $path]
    set expected [substitute $expected Mmainp_ps W 3.33]
    set expected [substitute $expected Mmainp_ps L 0.77]
    set expected [substitute $expected Mlatchn_ns W 0.55]
    set changed [sendel::apply::apply [file join $cases sizes.sizes] $folder]
    set netlist [slurp [file join $folder build netlists delay_cell.spice]]
    list $changed [expr {[slurp $path] eq $expected}] \
        [regexp -line {^XMmainp_ps .* L=0.77 W=3.33 } $netlist] \
        [regexp -line {^XMlatchn_ns .* W=0.55 } $netlist]
} -result {xschem/delay_cell.sch 1 1 1}

test apply-1.3 {the netlist goes where it is asked} -body {
    set folder [project netlists]
    set netlists [file join $folder elsewhere]
    sendel::apply::apply [file join $cases sizes.sizes] $folder $netlists
    regexp -line {^\.subckt delay_cell } [slurp [file join $netlists delay_cell.spice]]
} -result 1

# MISSING INSTANCE

test apply-2.1 {a missing instance fails, naming it, and leaves the schematic as it was} -body {
    set folder [project missing]
    set path [file join $folder xschem delay_cell.sch]
    set before [slurp $path]
    set code [catch {sendel::apply::apply [file join $cases missing_instance.sizes] $folder} message]
    list $code $message [expr {[slurp $path] eq $before}] \
        [file exists [file join $folder build netlists delay_cell.spice]]
} -result {1 {sendel: xschem/delay_cell.sch has no instance Mnothere (sizes line 3)} 1 0}

# GARBLED SIZES

test apply-3.1 {an unknown record fails, naming its line} -body {
    sendel::apply::apply [file join $cases unknown_record.sizes] [project unknown]
} -returnCodes error -match glob -result {sendel: *unknown_record.sizes line 3: unknown record 'width'}

test apply-3.2 {a short property line fails, naming its line} -body {
    sendel::apply::apply [file join $cases short_property.sizes] [project short]
} -returnCodes error -match glob -result {sendel: *short_property.sizes line 2: a property line has 5 words*this one has 4}

test apply-3.3 {a missing sizes file fails} -body {
    sendel::apply::apply [file join $cases nosuch.sizes] [project nosuch]
} -returnCodes error -match glob -result {sendel: no sizes file at *nosuch.sizes}

test apply-3.4 {a schematic missing from the project fails, naming its line} -body {
    sendel::apply::apply [file join $cases missing_schematic.sizes] [project noschematic]
} -returnCodes error -match glob -result {sendel: *missing_schematic.sizes line 2: no schematic xschem/nothere.sch under *}

# TOOLS

# auto_execok keeps what it found before, so its memory is cleared
test apply-3.5 {apply fails when xschem is not on the PATH} -setup {
    set path $env(PATH)
    set env(PATH) [file join $scratch nobin]
    array unset ::auto_execs
} -body {
    sendel::apply::apply [file join $cases sizes.sizes] [project nobin]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {sendel: xschem is not on the PATH}

test apply-3.6 {apply fails without PDK_ROOT, which the rcfile needs} -setup {
    set kit $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    sendel::apply::apply [file join $cases sizes.sizes] [project nokit]
} -cleanup {
    set env(PDK_ROOT) $kit
} -returnCodes error -match glob -result {sendel: PDK_ROOT does not name a folder*}

# VALUES

# No netlist folder means xschem never ran.
test apply-4.1 {a width that is not a number is refused before xschem runs} -body {
    set folder [project word]
    set before [slurp [file join $folder xschem delay_cell.sch]]
    set code [catch {sendel::apply::apply [file join $cases not_number.sizes] $folder} message]
    list $code $message [expr {[slurp [file join $folder xschem delay_cell.sch]] eq $before}] \
        [file exists [file join $folder build netlists]]
} -match glob -result {1 {sendel: *not_number.sizes line 2: W must be a positive number, not 'wide'} 1 0}

test apply-4.2 {a length below zero is refused before xschem runs} -body {
    set folder [project negative]
    set code [catch {sendel::apply::apply [file join $cases negative_length.sizes] $folder} message]
    list $code $message [file exists [file join $folder build netlists]]
} -match glob -result {1 {sendel: *negative_length.sizes line 2: L must be a positive number, not '-0.5'} 0}

# WATCHDOG

# xschem keeps waiting when its input ends without an exit
test apply-5.1 {an xschem run that never exits is stopped} -setup {
    set limit $sendel::apply::limit
    set sendel::apply::limit 1
} -body {
    sendel::apply::run [list -x --tcl {set undo_type memory} \
        --rcfile [file join $root xschem xschemrc]] {puts waiting} [file join $scratch hang.txt]
} -cleanup {
    set sendel::apply::limit $limit
} -returnCodes error -match glob -result {sendel: xschem ran past 1 s and was stopped*}

cleanupTests
