namespace eval sendel::check {
    variable limit 15.0                       ;# percent, frequency and current alike
    variable step 100e-12
    variable stop 800e-9
    variable enable 20e-9
    variable first_rise 8                     ;# periods left for the start before measuring
    variable periods 8
    variable marks {"<!-- sendel check: from here -->" "<!-- sendel check: to here -->"}
}

# SIZES FILE

# The plan, the bias and the sized properties of the delay cell (instance
# to property to value) of a sizes file; the ring's netlist holds no other
proc sendel::check::read_sizes {path} {
    set sizes [sendel::sizes::read $path]
    if {[dict get $sizes plan] eq {}} {
        error "sendel: $path names no plan"
    }
    foreach name {current_ua vbn_v vbp_v} {
        if {![dict exists $sizes bias $name]} {
            error "sendel: $path gives no bias $name"
        }
    }
    set properties {}
    foreach record [dict get $sizes properties] {
        lassign $record schematic instance property value
        if {$schematic eq $sendel::size::schematic} {
            dict set properties $instance $property $value
        }
    }
    dict set sizes properties $properties
}

# The design dict of sendel::size from the properties of the true half
proc sendel::check::design {properties} {
    set design {}
    foreach stage $sendel::size::stages {
        foreach type {p n} {
            foreach role {s w} {
                set name [sendel::size::instance $stage p $type $role]
                foreach property {W L} {
                    if {![dict exists $properties $name $property]} {
                        error "sendel: the sizes give no $property of $name"
                    }
                }
                dict set design $stage $type $role \
                    [list [dict get $properties $name W] [dict get $properties $name L]]
            }
        }
    }
    return $design
}

# Every sized device of the delay cell in a netlist must carry the sizes
proc sendel::check::compare_netlist {netlist properties} {
    set text [sendel::kit::text $netlist "sendel: no netlist at $netlist"]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^X(M\w+)\s} $line -> name]} {
            foreach property {W L} {
                if {[regexp "\\s$property=(\\S+)" $line -> value]} {
                    dict set found $name $property $value
                }
            }
        }
    }
    set differences {}
    dict for {name values} $properties {
        dict for {property value} $values {
            if {![dict exists $found $name $property]} {
                lappend differences "$name has no $property"
            } elseif {abs([dict get $found $name $property] - $value) > 1e-9} {
                lappend differences "$name $property [dict get $found $name $property] against $value"
            }
        }
    }
    if {[llength $differences]} {
        error "sendel: $netlist does not hold the sizes ([join [lrange $differences 0 3] {; }]); run sendel apply"
    }
}

# DECK

proc sendel::check::deck {library corner netlist plan vbn vbp} {
    variable step
    variable stop
    variable enable
    variable first_rise
    variable periods
    set supply $sendel::size::supply
    set phases [dict get $plan phases]
    set cells [expr {$phases / 2}]
    set nodes {}
    for {set i 0} {$i < $cells} {incr i} {
        lappend nodes p$i n$i
    }
    set lines [list "* sendel check: the ring at $corner with the sized bias and the plan's wiring" \
        ".lib $library $corner" ".temp $sendel::size::temperature" ".include [file normalize $netlist]" \
        "vdd vdd 0 $supply" "vbn vbn 0 $vbn" "vbp vbp 0 $vbp" \
        "ven enable 0 pwl(0 0 $enable 0 [expr {$enable + 100e-12}] $supply)" \
        "xdut vdd 0 vbp vbn enable [join $nodes] ring"]
    foreach node $nodes {
        lappend lines "cw$node $node 0 [dict get $plan wiring_ff]f"
    }
    set half [expr {$supply / 2}]
    lappend lines .control "set num_threads=1" "option klu" "tran $step $stop" \
        "meas tran start when v(p0)=$half rise=$first_rise" \
        "meas tran stop when v(p0)=$half rise=[expr {$first_rise + $periods}]" \
        "meas tran supply avg i(vdd) from=start to=stop" .endc .end
    join $lines \n
}

# Frequency (Hz) and supply current (A) from one run's log
proc sendel::check::measure {folder} {
    variable periods
    variable first_rise
    set text [sendel::kit::text [file join $folder ngspice.txt] "sendel: ngspice wrote no log in $folder"]
    foreach name {start stop supply} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value($name)] || ![string is double -strict $value($name)]} {
            error "sendel: the run in $folder measured no $name; the ring did not run [expr {$first_rise + $periods}] periods"
        }
    }
    if {$value(stop) <= $value(start)} {
        error "sendel: the run in $folder measured no period"
    }
    dict create frequency [expr {$periods / ($value(stop) - $value(start))}] current [expr {-$value(supply)}]
}

# COMPARISON

proc sendel::check::error_pct {predicted simulated} {
    expr {100.0 * ($predicted - $simulated) / $simulated}
}

# Runs the ring at each corner of the plan and compares it with the
# prediction; returns the rows and the list of failures
proc sendel::check::check {sizesPath tables netlist kit runs workers} {
    variable limit
    set sizes [read_sizes $sizesPath]
    set plan [sendel::plan::read [dict get $sizes plan]]
    set design [design [dict get $sizes properties]]
    compare_netlist $netlist [dict get $sizes properties]
    set vbn [dict get $sizes bias vbn_v]
    set vbp [dict get $sizes bias vbp_v]
    set vsg [expr {$sendel::size::supply - $vbp}]

    set library [sendel::kit::library $kit]
    file delete -force $runs
    set folders {}
    foreach corner [dict get $plan corners] {
        set folder [file join $runs $corner]
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts $channel [deck $library $corner $netlist $plan $vbn $vbp]
        close $channel
        lappend folders $folder
    }
    set failures [sendel::pool::run $folders $workers]
    if {[llength $failures]} {
        error "sendel: ngspice failed in [lindex $failures 0]: [lindex [split [lindex $failures 1] \n] 0]"
    }

    set rows {}
    set misses {}
    foreach corner [dict get $plan corners] folder $folders {
        set simulated [measure $folder]
        set predicted [sendel::size::predict $plan $tables $design $corner $vbn $vsg]
        set row [dict create corner $corner]
        foreach figure {frequency current} {
            set error [error_pct [dict get $predicted $figure] [dict get $simulated $figure]]
            dict set row $figure [list [dict get $predicted $figure] [dict get $simulated $figure] $error]
            if {abs($error) > $limit} {
                lappend misses [format "%s %s %.4g predicted against %.4g simulated (%+.1f%%, limit %g%%)" \
                    $corner $figure [scaled $figure [dict get $predicted $figure]] \
                    [scaled $figure [dict get $simulated $figure]] $error $limit]
            }
        }
        lappend rows $row
    }
    dict create sizes $sizes plan $plan rows $rows misses $misses vbn $vbn vbp $vbp
}

# MHz and uA
proc sendel::check::scaled {figure value} {
    expr {$figure eq "frequency" ? $value / 1e6 : $value * 1e6}
}

# REPORT

# The report's section between the marks; the rest of the file is kept
proc sendel::check::write_report {path result command commit} {
    variable marks
    variable limit
    lassign $marks first last
    set plan [dict get $result plan]
    set lines [list $first "## Ring schematic against the prediction" "" \
        "Made by `$command` at commit $commit. The ring's schematic netlist runs in ngspice at each corner\
            at 27 C and [format %g $sendel::size::supply] V, with vbn at [dict get $result vbn] V and vbp at [dict get $result vbp] V\
            as the sizes give them, and [format %g [dict get $plan wiring_ff]] fF from every phase node to vss for the wiring.\
            The frequency is taken over [set sendel::check::periods] periods of p0 after the first [set sendel::check::first_rise],\
            the current is the mean supply current over the same time. The limit is $limit%." "" \
        "| corner | frequency predicted (MHz) | simulated (MHz) | error | current predicted (uA) | simulated (uA) | error |" \
        "|---|---|---|---|---|---|---|"]
    foreach row [dict get $result rows] {
        lassign [dict get $row frequency] fp fs fe
        lassign [dict get $row current] ip is ie
        lappend lines [format "| %s | %.3f | %.3f | %+.1f%% | %.2f | %.2f | %+.1f%% |" [dict get $row corner] \
            [expr {$fp / 1e6}] [expr {$fs / 1e6}] $fe [expr {$ip * 1e6}] [expr {$is * 1e6}] $ie]
    }
    lappend lines "" [expr {[llength [dict get $result misses]] ? "The check fails." : "The check passes."}] $last

    set before {}
    set after {}
    if {[file exists $path]} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set start [string first $first $text]
        set end [string first $last $text]
        if {$start < 0 || $end < $start} {
            error "sendel: $path has no section between the check's marks"
        }
        set before [string range $text 0 $start-1]
        set after [string range $text [expr {$end + [string length $last]}] end]
    } else {
        set before "# Sendel's prediction against ngspice\n\n"
        set after \n
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel "$before[join $lines \n]$after"
    close $channel
}
