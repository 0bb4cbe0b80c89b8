# Cell i crosses at start + (i + 8m) * period/16, spread by weights, one
# list entry per interval of a period. Before start every node sits still.
# Enable rises at enable; early {rise fall} adds an earlier enable pulse
# during which the ring runs a burst of its own. stop {cell time} drops
# that cell's crossings from time on. The first weak periods swing 0.4 of
# the supply, and the cells listed in invert have p and n swapped, so they
# fall first. The supply source carries
# -(supply + ramp * (t - start) + ripple * supply * sin(2 pi (t - start) / period)).
proc ring_rows {args} {
    set options [dict merge {
        period 2e-9 vdd 1.8 swing 1.0 rise 200e-12 enable 20e-9 delay 0.2 length 10
        step 50e-12 jitter 0.0 weights {} order {0 1 2 3 4 5 6 7} common 0 early {}
        stop {} weak 0 invert {} supply 30e-6 ramp 0.0 ripple 0.0
    } $args]
    dict with options {}
    if {$weights eq {}} {
        set weights [lrepeat 16 1.0]
    }

    # crossing times per cell
    set start [expr {$enable + $delay * $period}]
    set end [expr {$start + $length * $period}]
    set total [tcl::mathop::+ {*}$weights]
    set offsets {}
    set sum 0.0
    foreach weight $weights {
        lappend offsets [expr {$sum / $total * $period}]
        set sum [expr {$sum + $weight}]
    }
    set bursts [list [list $start $end]]
    if {[llength $early]} {
        lassign $early up down
        set bursts [linsert $bursts 0 [list [expr {$up + $delay * $period}] $down]]
    }
    for {set i 0} {$i < 8} {incr i} { set edges($i) {} }
    foreach burst $bursts {
        lassign $burst from to
        for {set q 0} {1} {incr q} {
            set time [expr {$from + $q / 16 * $period + [lindex $offsets [expr {$q % 16}]]}]
            if {$time >= $to} {
                break
            }
            set cell [lindex $order [expr {$q % 8}]]
            if {[llength $stop] && $cell == [lindex $stop 0] && $time >= [lindex $stop 1]} {
                continue
            }
            lappend edges($cell) $time
        }
    }

    # trapezoids around each crossing
    expr {srand(1)}
    set half [expr {$rise / 2}]
    set nearest [lrepeat 8 0]
    set rows {}
    set pi [expr {acos(-1)}]
    for {set k 0} {$k * $step <= $end} {incr k} {
        set time [expr {($k + $jitter * rand()) * $step}]
        # enable ramps over one rise time, centred on its edges
        set high [expr {max(0.0, min(1.0, ($time - $enable) / $rise + 0.5))}]
        if {[llength $early]} {
            lassign $early up down
            set pulse [expr {min(max(0.0, min(1.0, ($time - $up) / $rise + 0.5)), max(0.0, min(1.0, ($down - $time) / $rise + 0.5)))}]
            set high [expr {max($high, $pulse)}]
        }
        set row [list [format "%.6e %.6e" $time [expr {$high * $vdd}]]]
        for {set i 0} {$i < 8} {incr i} {
            set own $edges($i)
            if {![llength $own]} {
                lappend row [format "%.6e %.6e %.6e %.6e" $time 0.0 $time $vdd]
                continue
            }
            set m [lindex $nearest $i]
            while {$m + 1 < [llength $own] && [lindex $own $m+1] - $time < $time - [lindex $own $m]} {
                incr m
            }
            lset nearest $i $m
            set direction [expr {$m % 2 ? -1 : 1}]
            set level [expr {$direction * max(-1.0, min(1.0, ($time - [lindex $own $m]) / $half))}]
            set amplitude [expr {$time < $start + $weak * $period && $weak > 0 ? 0.4 : $swing}]
            set p [expr {$vdd * (1 + $amplitude * $level) / 2}]
            set n [expr {$common ? $p : $vdd * (1 - $amplitude * $level) / 2}]
            if {$i in $invert} {
                lassign [list $n $p] p n
            }
            lappend row [format "%.6e %.6e %.6e %.6e" $time $p $time $n]
        }
        set current [expr {$supply + $ramp * ($time - $start)
            + $ripple * $supply * sin(2 * $pi * ($time - $start) / $period)}]
        lappend row [format "%.6e %.6e" $time [expr {-$current}]]
        lappend rows [join $row]
    }
    return [join $rows \n]
}

# Weights with one interval of value times the mean at position, the other
# fifteen shortened to keep the period.
proc one_long {value position} {
    set rest [expr {(16.0 - $value) / 15}]
    lreplace [lrepeat 16 $rest] $position $position $value
}
