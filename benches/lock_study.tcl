#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval lockstudy {
    variable root $::root
    variable config [file join $::root signoff multiplier.toml]
    variable header row,where,value,unit,netlist
    variable fromMark {<!-- lock study: from here -->}
    variable toMark {<!-- lock study: to here -->}

    # figures per corner, in the order of the table's columns
    variable cornerRows {lock_trim_code lock_trim_error lock_cycles frequency_error phase_drift edge_dnl}
    variable currentRow supply_current
    variable runRows {
        lock_cycles_enable_phase lock_range lock_range_cycles lock_range_drift
        edge_dnl_duty lock_open_dnl lock_open_trim_error
    }
    variable spurPattern reference_spur*

    # headings of the corner table, and the kind of every row
    variable labels {
        lock_trim_code {trim code} lock_trim_error {trim error} lock_cycles {lock cycles}
        frequency_error {frequency error} phase_drift {phase drift} edge_dnl {edge DNL}
        supply_current {supply current}
    }
    variable rowKinds {
        lock_trim_code code lock_trim_error percent lock_cycles cycles
        frequency_error ppm phase_drift ps edge_dnl dnl supply_current current
        lock_cycles_enable_phase cycles lock_range ppm lock_range_cycles cycles
        lock_range_drift ps edge_dnl_duty dnl lock_open_dnl dnl lock_open_trim_error percent
    }

    # unit in the values file, unit shown, format, whole numbers only
    variable kinds {
        code    {code   {}     %.0f  1}
        percent {%      %      %+.2f 0}
        cycles  {cycles cycles %.0f  1}
        ppm     {ppm    ppm    %.1f  0}
        ps      {ps     ps     %.1f  0}
        dnl     {steps  steps  %.3f  0}
        current {uA     uA     %.1f  0}
    }
}

proc lockstudy::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc lockstudy::text_of {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# CONFIGURATION

# The tables of a TOML file in order, each as its name and a dict from key
# to {text lineNumber}. Only single-line keys are kept, since the rows of
# the study need no more.
proc lockstudy::read_tables {path} {
    set tables {}
    set table {}
    set keys {}
    set lineNumber 0
    foreach line [split [text_of $path configuration] \n] {
        incr lineNumber
        set line [string trim $line]
        if {[regexp {^\[\[?([\w.]+)\]\]?\s*(#.*)?$} $line -> name]} {
            lappend tables $table $keys
            set table $name
            set keys {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            dict set keys $key [list $text $lineNumber]
        }
    }
    lappend tables $table $keys
}

# One value of a table, read as a string, a number, a list of strings or
# a single name=[numbers] table; empty when the key is absent.
proc lockstudy::value_of {path keys key form} {
    if {![dict exists $keys $key]} {
        return {}
    }
    lassign [dict get $keys $key] text lineNumber
    set name {}
    set inside {}
    switch $form {
        string {
            set ok [regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]
        }
        number {
            set ok [expr {[regexp {^([^\s#]+)\s*(#.*)?$} $text -> value] && [is_number $value]}]
        }
        strings {
            set ok [regexp {^\[([^\]]*)\]\s*(#.*)?$} $text -> inside]
            set value {}
            foreach item [split $inside ,] {
                if {![regexp {^\s*"([^"\\]*)"\s*$} $item -> name]} {
                    set ok 0
                }
                lappend value $name
            }
        }
        conditions {
            set ok [regexp {^\{\s*(\w+)\s*=\s*\[([^\]]*)\]\s*\}\s*(#.*)?$} $text -> name inside]
            set numbers [lmap item [split $inside ,] { string trim $item }]
            foreach number $numbers {
                if {![is_number $number]} {
                    set ok 0
                }
            }
            set value [list $name $numbers]
        }
    }
    if {!$ok} {
        error "$path:$lineNumber: cannot read \"$key = $text\" as [dict get {
            string {a string} number {a number} strings {a list of strings}
            conditions {one name = [numbers]}
        } $form]"
    }
    return $value
}

# The corners and the rows of the study from the project's configuration
# and the limits file that it includes, as a dict: limits (the included
# path), corners in order, rows (name to a dict of limit, unit, kind and
# places) and spurs (names of the spur rows).
proc lockstudy::read_config {path} {
    variable root
    variable cornerRows
    variable currentRow
    variable runRows
    variable spurPattern
    variable rowKinds
    variable kinds
    set tables [read_tables $path]
    set include [value_of $path [lindex $tables 1] include string]
    if {$include eq {}} {
        error "$path: no include of the limits file"
    }
    set limitsPath [file join $root $include]
    set corners {}
    set specs {}
    foreach file [list $limitsPath $path] tables [list [read_tables $limitsPath] $tables] {
        foreach {table keys} $tables {
            if {$table ni {corner spec}} {
                continue
            }
            set name [value_of $file $keys name string]
            if {$name eq {}} {
                error "$file: a \[\[$table\]\] without a name"
            }
            if {$table eq "corner"} {
                if {$name in $corners} {
                    error "$file: corner $name again"
                }
                lappend corners $name
            } elseif {[dict exists $specs $name]} {
                error "$file: \[\[spec\]\] $name again"
            } else {
                dict set specs $name [list $file $keys]
            }
        }
    }
    if {[llength $corners] == 0} {
        error "$limitsPath: no corners"
    }

    # rows of the study
    set rows {}
    foreach name [concat $cornerRows [list $currentRow] $runRows] {
        if {![dict exists $specs $name]} {
            error "$path: no \[\[spec\]\] $name in the configuration or the limits file"
        }
        lassign [dict get $specs $name] file keys
        if {[value_of $file $keys min number] ne {}} {
            error "$file: $name has a min, and the study judges a max alone"
        }
        set kind [dict get $rowKinds $name]
        set unit [value_of $file $keys unit string]
        if {$unit ne [lindex [dict get $kinds $kind] 0]} {
            error "$file: $name is in \"$unit\", expected [lindex [dict get $kinds $kind] 0]"
        }
        set rowCorners [value_of $file $keys corners strings]
        set conditions [value_of $file $keys at conditions]
        if {$name in $cornerRows && ($rowCorners ne {} || $conditions ne {})} {
            error "$file: $name must run at every corner with no conditions, as it fills a column of the corner table"
        }
        if {$name in $runRows && $conditions eq {}} {
            error "$file: $name has no conditions (at), and the study puts it among the runs with a parameter"
        }
        if {$name eq $currentRow && $conditions ne {}} {
            error "$file: $name has conditions (at), and the study reads it at plain corners"
        }
        if {$rowCorners eq {}} {
            set rowCorners $corners
        }
        foreach corner $rowCorners {
            if {$corner ni $corners} {
                error "$file: $name runs at $corner, which is no corner of $limitsPath"
            }
        }

        # A place is a corner, or a corner and one condition. Its key is
        # the text of the report, with the condition as the file writes it.
        set places {}
        foreach corner $rowCorners {
            if {$conditions eq {}} {
                dict set places $corner [list $corner {} {}]
                continue
            }
            lassign $conditions parameter numbers
            foreach number $numbers {
                dict set places "$corner $parameter=$number" [list $corner $parameter $number]
            }
        }
        dict set rows $name [dict create limit [value_of $file $keys max number] unit $unit \
            kind $kind places $places]
    }

    set spurs [lsearch -all -inline -glob [dict keys $specs] $spurPattern]
    dict create limits $include corners $corners rows $rows spurs $spurs
}

# INPUT

# The fields of one line, with the quoting of Python's csv writer undone.
proc lockstudy::split_fields {line} {
    if {[string first \" $line] < 0} {
        return [split $line ,]
    }
    set fields {}
    set rest $line
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> quoted comma rest]} {
                error "a quoted field not closed before a comma or the end of the line"
            }
            lappend fields [string map {{""} {"}} $quoted]
        } else {
            regexp {^([^,]*)(,?)(.*)$} $rest -> field comma rest
            lappend fields $field
        }
        if {$comma eq {}} {
            return $fields
        }
    }
}

# The key of the place of a row that a where field names, or an error.
proc lockstudy::place_of {config name where} {
    if {![regexp {^(\w+)(?: (\w+)=(\S+))?$} $where -> corner parameter number]} {
        error "\"$where\" is not a corner, or a corner and one name=value"
    }
    if {$corner ni [dict get $config corners]} {
        error "corner $corner is not in [dict get $config limits]"
    }
    if {$number ne {} && ![is_number $number]} {
        error "\"$where\" sets $parameter to \"$number\", which is not a number"
    }
    set places [dict get $config rows $name places]
    if {$parameter eq {} && [dict exists $places $corner]} {
        return $corner
    }
    dict for {key place} $places {
        lassign $place placeCorner placeParameter placeNumber
        if {$parameter ne {} && $corner eq $placeCorner && $parameter eq $placeParameter
                && $number == $placeNumber} {
            return $key
        }
    }
    error "$name is not run at $where"
}

# The values of the study as a dict: netlist, and values from row and place
# key to the value, empty where the run gave none. A place that the file
# does not hold has no entry.
proc lockstudy::read_values {path config} {
    variable header
    variable kinds
    set text [text_of $path "values file"]
    if {[string trim $text] eq {}} {
        error "values file $path is empty"
    }
    set lines [split $text \n]
    if {[string trimright [lindex $lines 0] \r] ne $header} {
        error "$path:1: expected the header $header"
    }
    set rows [dict get $config rows]
    set values {}
    set used {}
    set netlist {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set line [string trimright $line \r]
        if {[string trim $line] eq {}} {
            continue
        }
        if {[catch {split_fields $line} fields]} {
            error "$path:$lineNumber: $fields"
        }
        if {[llength $fields] != 5} {
            error "$path:$lineNumber: [llength $fields] fields, expected 5"
        }
        lassign $fields name where value unit lineNetlist
        if {$name in [dict get $config spurs]} {
            if {$value ne {}} {
                error "$path:$lineNumber: $name has a value, and the study does not reduce the reference spur"
            }
            continue
        }
        if {![dict exists $rows $name]} {
            continue
        }

        if {[catch {place_of $config $name $where} key]} {
            error "$path:$lineNumber: $key"
        }
        if {$value ne {} && ![is_number $value]} {
            error "$path:$lineNumber: \"$value\" is not a number"
        }
        set kind [dict get $rows $name kind]
        if {$value ne {} && [lindex [dict get $kinds $kind] 3] && $value != floor($value)} {
            error "$path:$lineNumber: $name at $where is $value, not a whole number"
        }
        if {$unit ne [dict get $rows $name unit]} {
            error "$path:$lineNumber: $name in \"$unit\", expected [dict get $rows $name unit]"
        }

        # One netlist at a time, so that every figure comes from the same
        # circuit.
        if {$netlist eq {}} {
            set netlist $lineNetlist
        } elseif {$lineNetlist ne $netlist} {
            error "$path:$lineNumber: a row of the $lineNetlist netlist among rows of the $netlist netlist"
        }
        if {[dict exists $used $name $key]} {
            error "$path:$lineNumber: $name at $key again (first on line [dict get $used $name $key])"
        }
        dict set used $name $key $lineNumber
        dict set values $name $key $value
    }
    if {$netlist eq {}} {
        error "$path: no rows of the lock study"
    }
    dict create netlist $netlist values $values
}

# REDUCTION

# Every figure of every place of the study as a dict from row and place key
# to {text missed}. The text is the formatted value, or no value where the
# file has none, and a missing value counts as missed.
proc lockstudy::reduce {config values} {
    variable kinds
    set figures {}
    dict for {name row} [dict get $config rows] {
        set form [lindex [dict get $kinds [dict get $row kind]] 2]
        set limit [dict get $row limit]
        foreach key [dict keys [dict get $row places]] {
            if {![dict exists $values values $name $key]
                    || [set value [dict get $values values $name $key]] eq {}} {
                dict set figures $name $key [list {no value} 1]
            } else {
                dict set figures $name $key [list [format $form $value] \
                    [expr {$limit ne {} && $value > $limit}]]
            }
        }
    }
    return $figures
}

# The runs with a parameter in the order of the rows, each with its rows.
proc lockstudy::runs {config} {
    variable runRows
    set runs {}
    foreach name $runRows {
        foreach key [dict keys [dict get $config rows $name places]] {
            dict lappend runs $key $name
        }
    }
    return $runs
}

# The misses as a dict from place key to the items that name them, corners
# first in the order of the limits file and then the runs.
proc lockstudy::misses {config figures} {
    variable cornerRows
    variable currentRow
    set runs [runs $config]
    set misses {}
    foreach key [concat [dict get $config corners] [dict keys $runs]] {
        set names [concat $cornerRows [list $currentRow]]
        if {[dict exists $runs $key]} {
            set names [dict get $runs $key]
        }
        foreach name $names {
            if {![dict exists $figures $name $key]} {
                continue
            }
            lassign [dict get $figures $name $key] text missed
            if {!$missed} {
                continue
            }
            set row [dict get $config rows $name]
            set unit [unit_of $row]
            if {$text ne {no value}} {
                set text [quantity $text $unit]
            }
            if {[dict get $row limit] eq {}} {
                set limit {no limit}
            } else {
                set limit "limit [quantity [dict get $row limit] $unit]"
            }
            dict lappend misses $key "$name $text ($limit)"
        }
    }
    return $misses
}

# REPORT

proc lockstudy::unit_of {row} {
    variable kinds
    lindex [dict get $kinds [dict get $row kind]] 1
}

# A figure's text in a table, marked where it misses its limit.
proc lockstudy::cell {figure} {
    lassign $figure text missed
    if {$missed && $text ne {no value}} {
        append text " (miss)"
    }
    return $text
}

proc lockstudy::quantity {number unit} {
    if {$unit in {{} %}} {
        return $number$unit
    }
    return "$number $unit"
}

proc lockstudy::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]
            || [catch {exec git -C $root status --porcelain} changes]} {
        error "no git commit for $root"
    }
    if {$changes ne {}} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# The lines of the report's section between the marks.
proc lockstudy::section {command commit config values figures} {
    variable cornerRows
    variable currentRow
    variable labels
    set rows [dict get $config rows]
    set corners [dict get $config corners]
    set lines {}

    lappend lines "## Lock across corners" {}
    lappend lines [format "Made by `%s` at commit %s. The values come from the lock bench on the %s netlist, and every limit is the max of its row in %s. A value past its limit is marked (miss), and a place where the values file holds no value is written no value. The table gives the %d corners of the limits file in its order." \
        $command $commit [dict get $values netlist] [dict get $config limits] [llength $corners]]
    lappend lines {}

    # CORNERS
    set headings {}
    foreach name $cornerRows {
        set row [dict get $rows $name]
        set heading [dict get $labels $name]
        set notes {}
        if {[unit_of $row] ni [list {} [lindex $heading end]]} {
            lappend notes [unit_of $row]
        }
        if {[dict get $row limit] ne {}} {
            lappend notes "limit [dict get $row limit]"
        }
        if {[llength $notes]} {
            append heading " ([join $notes {, }])"
        }
        lappend headings $heading
    }
    lappend lines "| corner | [join $headings { | }] |"
    lappend lines "|---[string repeat |--- [llength $cornerRows]]|"
    foreach corner $corners {
        set cells [list $corner]
        foreach name $cornerRows {
            lappend cells [cell [dict get $figures $name $corner]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines {}

    # RUNS WITH A PARAMETER
    lappend lines "The runs with a parameter:" {}
    lappend lines "| run | row | value | unit | limit |" "|---|---|---|---|---|"
    dict for {key names} [runs $config] {
        foreach name $names {
            set row [dict get $rows $name]
            set limit [expr {[dict get $row limit] eq {} ? {no limit} : [dict get $row limit]}]
            lappend lines [format "| %s | %s | %s | %s | %s |" $key $name \
                [cell [dict get $figures $name $key]] [unit_of $row] $limit]
        }
    }
    lappend lines {}

    # MISSES
    lappend lines "The places that miss a figure, where a missing value counts as a miss:" {}
    set misses [misses $config $figures]
    if {[dict size $misses] == 0} {
        lappend lines "- none"
    }
    dict for {key items} $misses {
        lappend lines "- $key: [join $items {, }]"
    }
    lappend lines {}

    # SUPPLY CURRENT
    set row [dict get $rows $currentRow]
    foreach key [dict keys [dict get $row places]] {
        lassign [dict get $figures $currentRow $key] text missed
        if {$text eq {no value}} {
            set text "has no value"
        } else {
            set text "is [quantity $text [unit_of $row]][expr {$missed ? { (miss)} : {}}]"
        }
        if {[dict get $row limit] eq {}} {
            set limit "no limit"
        } else {
            set limit "a limit of [quantity [dict get $row limit] [unit_of $row]]"
        }
        lappend lines "At $key the [dict get $labels $currentRow] $text, and the row $currentRow has $limit."
    }

    # NOT MEASURED
    set spurs [dict get $config spurs]
    if {[llength $spurs]} {
        lappend lines {} "The reference spur is not measured, since the values file holds no value of the rows [join $spurs {, }]."
    }
    join $lines \n
}

# The report's text with the section between the marks replaced.
proc lockstudy::rewrite {text section} {
    variable fromMark
    variable toMark
    set lines [split $text \n]
    set from [lsearch -all -exact $lines $fromMark]
    set to [lsearch -all -exact $lines $toMark]
    if {[llength $from] != 1 || [llength $to] != 1} {
        error "the report holds [llength $from] lines \"$fromMark\" and [llength $to] lines \"$toMark\", expected one of each"
    }
    if {$to < $from} {
        error "the report's mark \"$toMark\" comes before \"$fromMark\""
    }
    join [concat [lrange $lines 0 $from] [split $section \n] [lrange $lines $to end]] \n
}

proc lockstudy::summary {config figures} {
    set misses [misses $config $figures]
    set missing 0
    dict for {name places} $figures {
        dict for {key figure} $places {
            if {[lindex $figure 0] eq {no value}} {
                incr missing
            }
        }
    }
    format "lock_study: %d corners and %d runs with a parameter, misses at %d places, no value at %d" \
        [llength [dict get $config corners]] [dict size [runs $config]] [dict size $misses] $missing
}

# MAIN

proc lockstudy::main {arguments} {
    variable config
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/lock_study.tcl VALUES_CSV REPORT"
    }
    lassign $arguments valuesPath reportPath
    set study [read_config $config]
    set values [read_values $valuesPath $study]
    set figures [reduce $study $values]

    set text [text_of $reportPath report]
    set command [join [concat tclsh benches/lock_study.tcl $arguments]]
    set section [section $command [commit] $study $values $figures]
    if {[catch {rewrite $text $section} text]} {
        error "$reportPath: $text"
    }

    # The new text goes to a file beside the report and then over it, so
    # that a failed write leaves the old report whole.
    set channel [open $reportPath.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $reportPath.new $reportPath
    puts [summary $study $figures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lockstudy::main $::argv} message]} {
        puts stderr "lock_study: $message"
        exit 1
    }
}
