# Rows of lock_wave.txt as the lock deck writes them with wrdata: enable,
# ref, the differentials d0 to d7 and the supply current, each with its own
# time column. Reference rising edges fall at phase + m * period from
# m = 0 and enable rises at enable ({} keeps it low); both ramp over two
# samples centred on their edges, so the half-way crossings are exactly
# the edge times. Edge m of edges belongs to cell m % 8, whose crossings
# alternate rising and falling from a low start; the indices in drop are
# left out, so the later crossings of that cell swap direction. Each
# differential ramps between -swing and +swing over the two samples around
# its crossing, so linear interpolation between rows recovers the crossing.
# The run holds cycles whole reference cycles after the first reference
# edge past enable. The current is
# supply * (1 + ripple * sin(2 pi (t - phase) / period)), or when current
# lists breakpoints {time value time value ...}, the straight lines between
# them, held flat past the first and the last.
proc lock_rows {args} {
    set options [dict merge {
        period {} duty 0.5 phase 5e-9 enable 20e-9 vdd 1.8 swing 1.8 step 200e-12
        cycles 58 edges {} drop {} supply 123e-6 ripple 0.0 current {}
    } $args]
    dict with options {}
    if {$period eq {}} {
        set period [expr {1 / 39.375e6}]
    }
    set end [expr {$phase + ($cycles + 1.5) * $period}]
    set pi [expr {acos(-1)}]

    # crossings per cell
    for {set cell 0} {$cell < 8} {incr cell} {
        set own($cell) {}
    }
    set m 0
    foreach time $edges {
        if {$m ni $drop} {
            lappend own([expr {$m % 8}]) $time
        }
        incr m
    }

    # columns
    set count [expr {int(floor($end / $step)) + 1}]
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k * $step}]
    }
    if {$enable eq {}} {
        set enables [lrepeat $count 0.0]
    } else {
        set enables [lmap level [cell_values [list $enable] $count $step 1.0] {
            expr {$vdd * (1 + $level) / 2}
        }]
    }
    set rises {}
    for {set m [expr {int(ceil(-$phase / $period))}]} {$phase + $m * $period <= $end + $period} {incr m} {
        set rise [expr {$phase + $m * $period}]
        lappend rises $rise [expr {$rise + $duty * $period}]
    }
    set references [lmap level [cell_values $rises $count $step 1.0] {
        expr {$vdd * (1 + $level) / 2}
    }]
    for {set cell 0} {$cell < 8} {incr cell} {
        set differential($cell) [cell_values $own($cell) $count $step $swing]
    }
    if {[llength $current]} {
        set currents {}
        set j 0
        set last [expr {[llength $current] - 2}]
        foreach time $times {
            while {$j < $last && [lindex $current $j+2] <= $time} {
                incr j 2
            }
            lassign [lrange $current $j $j+3] t0 i0 t1 i1
            if {$time <= $t0 || $j == $last} {
                lappend currents $i0
            } else {
                lappend currents [expr {$i0 + ($i1 - $i0) * ($time - $t0) / ($t1 - $t0)}]
            }
        }
    } elseif {$ripple == 0} {
        set currents [lrepeat $count $supply]
    } else {
        set currents [lmap time $times {
            expr {$supply * (1 + $ripple * sin(2 * $pi * ($time - $phase) / $period))}
        }]
    }

    # rows
    set rows {}
    foreach t $times e $enables r $references d0 $differential(0) d1 $differential(1) \
            d2 $differential(2) d3 $differential(3) d4 $differential(4) d5 $differential(5) \
            d6 $differential(6) d7 $differential(7) i $currents {
        lappend rows "$t $e $t $r $t $d0 $t $d1 $t $d2 $t $d3 $t $d4 $t $d5 $t $d6 $t $d7 $t $i"
    }
    return [join $rows \n]
}

# Samples k * step, k from 0 to count - 1, of a differential that starts
# low and ramps through each crossing in turn over the two samples around
# it.
proc cell_values {crossings count step swing} {
    set values {}
    set level [expr {-$swing}]
    foreach crossing $crossings {
        set k [expr {int(floor($crossing / $step))}]
        if {$k < [llength $values]} {
            error "the crossing at $crossing shares a sample with the one before"
        }
        if {$k >= $count} {
            break
        }
        lappend values {*}[lrepeat [expr {$k - [llength $values]}] $level]
        set level [expr {-$level}]
        foreach sample [list $k [expr {$k + 1}]] {
            lappend values [expr {$level * max(-1.0, min(1.0, ($sample * $step - $crossing) / $step))}]
        }
    }
    lappend values {*}[lrepeat [expr {max(0, $count - [llength $values])}] $level]
    lrange $values 0 $count-1
}

# Edge times in ring order from first. Interval m (from edge m to edge
# m + 1) is period / 16 * ((1 + error) * weight + extra), with the weight
# of position m % 16 and the extra that intervals maps m to; shifts maps
# an edge index to an offset of that edge alone.
proc ring_edges {args} {
    set options [dict merge {
        first {} count 960 period {} error 0.0 weights {} intervals {} shifts {}
    } $args]
    dict with options {}
    if {$period eq {}} {
        set period [expr {1 / 39.375e6}]
    }
    if {$weights eq {}} {
        set weights [lrepeat 16 1.0]
    }
    set step [expr {$period / 16}]

    set found {}
    set time $first
    for {set m 0} {$m < $count} {incr m} {
        set offset [expr {[dict exists $shifts $m] ? [dict get $shifts $m] : 0.0}]
        lappend found [expr {$time + $offset}]
        set extra [expr {[dict exists $intervals $m] ? [dict get $intervals $m] : 0.0}]
        set time [expr {$time + $step * ((1 + $error) * [lindex $weights [expr {$m % 16}]] + $extra)}]
    }
    return $found
}

# Weights with one interval of value times the mean at position and the
# next one shortened to keep the period.
proc stretched {value position} {
    set weights [lrepeat 16 1.0]
    lset weights $position $value
    lset weights [expr {($position + 1) % 16}] [expr {2 - $value}]
    return $weights
}
