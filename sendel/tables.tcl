package require csv

namespace eval sendel::tables {
    variable lengths {0.15 0.3 0.5 1 2 4}
    variable width 1
    variable vds 0.9
    variable top 1.8
    variable step 0.01
    # operating-point values read for each device
    variable parameters {id gm gds cgg cgso cgdo cgbo cdd capbd vth}
}

# DECK

proc sendel::tables::deck {library device corner temperature} {
    variable lengths
    variable width
    variable vds
    variable top
    variable step
    variable parameters
    set model [dict get [sendel::kit::device $device] model]
    set sign [dict get [sendel::kit::device $device] sign]

    # the pfet is swept with its source at ground and negative gate and
    # drain, so both devices share one deck
    set lines [list "* sendel table of $device, section $corner, $temperature C" \
                   ".lib $library $corner" ".temp $temperature" \
                   "vg g 0 0" "vd d 0 [expr {$sign * $vds}]"]
    set index 0
    set vectors {}
    foreach length $lengths {
        lappend lines "xm$index d g 0 0 $model W=$width L=$length nf=1 [sendel::kit::junctions $width]"
        foreach parameter $parameters {
            lappend vectors "@m.xm$index.m$model\[$parameter\]"
        }
        incr index
    }
    lappend lines .control "set num_threads=1" "save $vectors" \
        "dc vg 0 [expr {$sign * $top}] [expr {$sign * $step}]" \
        "set wr_singlescale" "set wr_vecnames" "wrdata sweep.txt $vectors" \
        .endc .end
    join $lines \n
}

# PARSE AND WRITE

# Turns ngspice's sweep.txt into table rows, one per length and VGS
proc sendel::tables::rows {folder device} {
    variable lengths
    variable width
    variable top
    variable step
    variable parameters
    set model [dict get [sendel::kit::device $device] model]
    set path [file join $folder sweep.txt]
    if {![file exists $path]} {
        error "sendel: ngspice wrote no sweep in $folder (see its ngspice.txt)"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set points [lrange $lines 1 end]
    set expected [expr {round($top / $step) + 1}]
    if {[llength $points] != $expected} {
        error "sendel: $path holds [llength $points] points, the sweep has $expected"
    }

    set sweep {}
    foreach line $points {
        set numbers [regexp -all -inline {\S+} $line]
        if {[llength $numbers] != [llength $header]} {
            error "sendel: $path has a line of [llength $numbers] numbers, its header has [llength $header]"
        }
        foreach number $numbers {
            if {![string is double -strict $number]} {
                error "sendel: $path holds '$number', not a number"
            }
        }
        lappend sweep $numbers
    }

    set rows {}
    set index 0
    foreach length $lengths {
        set column {}
        foreach parameter $parameters {
            set position [lsearch -exact $header "@m.xm$index.m$model\[$parameter\]"]
            if {$position < 0} {
                error "sendel: $path has no $parameter of device xm$index"
            }
            dict set column $parameter $position
        }
        foreach numbers $sweep {
            set value {}
            dict for {parameter position} $column {
                dict set value $parameter [lindex $numbers $position]
            }
            dict with value {
                set current [expr {abs($id)}]
                set gate [expr {$cgg + $cgso + $cgdo + $cgbo}]
                set drain [expr {$cdd + $cgdo + $capbd}]
            }
            if {$current <= 0} {
                error "sendel: $path holds no drain current at L = $length um"
            }
            lappend rows [list $length [format %.3f [expr {abs([lindex $numbers 0])}]] \
                              [format %.6g [expr {$current / $width * 1e6}]] \
                              [format %.6g [expr {abs([dict get $value gm]) / $current}]] \
                              [format %.6g [expr {abs([dict get $value gds]) / $current}]] \
                              [format %.6g [expr {$gate / $width * 1e15}]] \
                              [format %.6g [expr {$drain / $width * 1e15}]] \
                              [format %.6g [expr {abs([dict get $value vth])}]]]
        }
        incr index
    }
    return $rows
}

proc sendel::tables::write {path source rows} {
    set channel [open $path w]
    puts $channel "# $source"
    puts $channel "# magnitudes for the pfet; id_w in uA/um, gm_id and gds_id in 1/V, cgg_w and cdd_w in fF/um (overlaps and drain junction included), vth_v in V"
    puts $channel [::csv::join $sendel::table::columns \t]
    foreach row $rows {
        puts $channel [::csv::join $row \t]
    }
    close $channel
}

# BUILD

# Writes every table and the mismatch tables into $folder, one ngspice
# run each in its own run folder, $workers at a time
proc sendel::tables::build {kit folder workers samples} {
    variable width
    variable vds
    set library [sendel::kit::library $kit]
    set runs [file join $folder run]
    file delete -force $runs
    file mkdir $runs

    # the two Monte Carlo runs take longest, so they start first
    set jobs {}
    foreach device [dict keys $sendel::kit::devices] {
        set run [file join $runs mismatch_$device]
        file mkdir $run
        set channel [open [file join $run deck.sp] w]
        puts $channel [sendel::mismatch::deck $library $device $samples]
        close $channel
        lappend jobs $run [list mismatch $device]
    }
    foreach device [dict keys $sendel::kit::devices] {
        foreach corner $sendel::kit::corners {
            foreach temperature $sendel::kit::temperatures {
                set name [file rootname [sendel::kit::table_name $device $corner $temperature]]
                set run [file join $runs $name]
                file mkdir $run
                set channel [open [file join $run deck.sp] w]
                puts $channel [deck $library $device $corner $temperature]
                close $channel
                lappend jobs $run [list table $device $corner $temperature $name]
            }
        }
    }

    set failures [sendel::pool::run [dict keys $jobs] $workers]
    if {[llength $failures]} {
        set lines {}
        foreach {run message} $failures {
            lappend lines "$run: [lindex [split $message \n] 0]"
        }
        error "sendel: ngspice failed in [expr {[llength $failures] / 2}] runs\n[join $lines \n]"
    }

    set measured {}
    dict for {run job} $jobs {
        set rest [lassign $job kind device]
        if {$kind eq "table"} {
            lassign $rest corner temperature name
            set model [dict get [sendel::kit::device $device] model]
            set source "generated by sendel tables: ngspice dc sweep of $model from $library,\
                section $corner, at $temperature C, W $width um, VDS $vds V"
            write [file join $folder $name.tsv] $source [rows $run $device]
        } else {
            lappend measured $device [sendel::mismatch::measure $run $device $samples]
        }
    }
    sendel::mismatch::write $folder $library $samples $measured
    expr {[dict size $jobs] - [dict size $measured]}
}
