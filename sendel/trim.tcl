namespace eval sendel::trim {
    # BIAS CORE OF xschem/bias.sch
    variable schematic xschem/bias.sch
    variable reference_device {1 2}           ;# Mref, W and L
    variable load_share 0.5                   ;# Mload against Mdiode
    variable unit {0.84 2}                    ;# every mirror unit on pg, W and L
    variable units_least 4
    variable units_most 60
    variable ratio_tolerance 0.005            ;# of a bit's factor against its ideal
    variable codes 8
}

# RING AT A FIXED CURRENT

# Free-running frequency (Hz) of a ring of $phases stages at one corner and
# temperature with its main starving devices at a current (uA); every
# starving device sits at the bias that gives the main ones that current
proc sendel::trim::frequency {folder design corner temperature wiring phases current} {
    set bias {}
    foreach type {n p} device {nfet_01v8 pfet_01v8} {
        lassign [dict get $design main $type s] width length
        set table [sendel::size::table $folder $device $corner $temperature]
        lappend bias [sendel::size::vgs_for $table $length [expr {$current / $width}]]
    }
    set currents [sendel::size::currents $folder $design $corner $temperature {*}$bias]
    set trips [sendel::size::trips $folder $design $corner $temperature $currents]
    set capacitance [sendel::size::capacitance $folder $design $corner $temperature $wiring]
    dict get [sendel::size::stage $capacitance $currents $sendel::size::supply $phases $trips] frequency
}

# The ring's spread of frequency at a fixed current over every corner and
# temperature of the tables, with the slowest and fastest corner
proc sendel::trim::ring_spread {folder design wiring phases current} {
    set values {}
    foreach corner $sendel::kit::corners {
        foreach temperature $sendel::kit::temperatures {
            dict set values [list $corner $temperature] [frequency $folder $design $corner $temperature $wiring $phases $current]
        }
    }
    set ends [sendel::corners::reduce $values low]
    set ratio [expr {[dict get $values [dict get $ends fastest]] / [dict get $values [dict get $ends slowest]]}]
    dict create ratio $ratio ends $ends
}

# BIAS CORE

# Current (uA) of the resistor branch of the core at tt, 27 C. The core
# holds the VGS of Mref across the resistor, and Mref carries the share
# of that current that Mload mirrors, so I = VGS(share I) / R. R is given
# as a scale of the resistor that gives the plan's reference current at
# the core's own share.
proc sendel::trim::core_current {folder reference scale share} {
    variable reference_device
    variable load_share
    lassign $reference_device width length
    set table [sendel::size::table $folder nfet_01v8 tt $sendel::size::temperature]
    set resistance [expr {[sendel::size::vgs_for $table $length [expr {$reference * $load_share / $width}]] / $reference}]
    set current $reference
    for {set round 0} {$round < 50} {incr round} {
        set next [expr {[sendel::size::vgs_for $table $length [expr {$current * $share / $width}]] / ($resistance * $scale)}]
        if {abs($next - $current) < 1e-9 * $current} {
            return $next
        }
        set current $next
    }
    error "sendel: the bias core's current does not settle"
}

# SIZING

# The devices of the starving bias branches: a diode of each type at
# 1/ratio of the main starving device, NMOS as long as lets it keep the
# least width
proc sendel::trim::branches {design ratio} {
    set result {}
    foreach type {n p} {
        lassign [dict get $design main $type s] width length
        for {set times 1} {$width * $times / $ratio < $sendel::size::least_width - 1e-9} {incr times} {}
        set branch [list [sendel::size::snap [expr {$width * $times / $ratio}]] [sendel::size::snap [expr {$length * $times}]]]
        lassign $branch branch_width branch_length
        dict set result $type [dict create size $branch \
            ratio [expr {($width / $length) / ($branch_width / $branch_length)}]]
    }
    return $result
}

# Sizes the coarse trim for a step ratio. Bit 2 shorts part of the core's
# resistor, bit 1 takes a segment off the core's diode and bit 0 adds a
# segment to the output, so each bit multiplies the current. The VGS of
# Mref moves with its current, which the resistor split and the diode
# segment take into account.
proc sendel::trim::size {plan folder design nominal step} {
    variable load_share
    variable units_least
    variable units_most
    variable ratio_tolerance
    variable codes
    set reference [dict get $plan reference_ua]

    # bit 1, the diode and its segment; Mload is half the diode, so the
    # diode has an even count
    set best {}
    for {set diode $units_least} {$diode <= $units_most} {incr diode 2} {
        set load [expr {$diode * $load_share}]
        set with [core_current $folder $reference 1.0 [expr {$load / double($diode)}]]
        for {set segment 1} {$segment <= $diode} {incr segment} {
            set without [core_current $folder $reference 1.0 [expr {$load / double($diode + $segment)}]]
            set factor [expr {($with / $diode) / ($without / ($diode + $segment))}]
            set error [expr {abs($factor / ($step * $step) - 1)}]
            if {$best eq {} || $error < [dict get $best error] - 1e-12} {
                set best [dict create diode $diode segment $segment factor $factor error $error]
            }
        }
        if {[dict get $best error] <= $ratio_tolerance} {
            break
        }
    }
    if {[dict get $best error] > $ratio_tolerance} {
        error "sendel: no diode of $units_least to $units_most units gives a factor of [format %.4f [expr {$step * $step}]] within [expr {$ratio_tolerance * 100}]%"
    }
    set diode_units [dict get $best diode]
    set diode_segment [dict get $best segment]
    set bit1 [dict get $best factor]

    # bit 2, the resistor split: the whole resistor over its top part
    set low 1.0
    set high 4.0
    set target [expr {pow($step, 4)}]
    if {[core_current $folder $reference [expr {1.0 / $high}] $load_share] / $reference < $target} {
        error "sendel: a quarter of the core's resistor does not raise its current by [format %.4f $target]"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set factor [expr {[core_current $folder $reference [expr {1.0 / $middle}] $load_share] / $reference}]
        if {$factor < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set split [expr {($low + $high) / 2}]
    set total [dict get $plan resistor_um]
    set top [sendel::size::snap [expr {$total / $split}]]
    set bottom [sendel::size::snap [expr {$total - $top}]]
    set bit2 [expr {[core_current $folder $reference [expr {$top / $total}] $load_share] / $reference}]

    # starving bias branches
    set branches [branches $design [dict get $plan branch_ratio]]
    set gain [dict get $branches n ratio]

    # bit 0, the output and its segment: the segment as near its ideal
    # share as the counts allow, then the output whose middle code gives
    # the nominal current
    set best {}
    for {set output $units_least} {$output <= $units_most} {incr output} {
        set segment [expr {max(1, round($output * ($step - 1)))}]
        set bit0 [expr {($output + $segment) / double($output)}]
        set error [expr {abs($bit0 / $step - 1)}]
        set low_code [expr {$gain * $reference * $output / ($diode_units + $diode_segment)}]
        set middle [expr {$low_code * sqrt($bit0 * $bit1 * $bit2)}]
        set level [expr {abs(log($middle / $nominal)) / log($step)}]
        set candidate [dict create output $output segment $segment bit0 $bit0 error $error level $level]
        if {$error > $ratio_tolerance} {
            continue
        }
        if {$best eq {} || $level < [dict get $best level]} {
            set best $candidate
        }
    }
    if {$best eq {}} {
        error "sendel: no output of $units_least to $units_most units gives a step of [format %.4f $step] within [expr {$ratio_tolerance * 100}]%"
    }
    set output_units [dict get $best output]
    set output_segment [dict get $best segment]
    set bit0 [dict get $best bit0]

    # fine segment, which the tracking loop steers between the vbn branch
    # and a sink on the vbp branch, so that only the NMOS starving current
    # moves; the output gives up half of it, so the middle of the fine
    # range keeps every code's current. A stage's delay is the mean of its
    # rising and falling ramps, so the NMOS current alone moves the
    # frequency by about half its own change, and the segment gives at
    # least twice fine_pct of NMOS current either way with bit 0 set,
    # where its share is smallest.
    set target [expr {2 * [dict get $plan fine_pct] / 100.0}]
    set fine {}
    for {set units 2} {$units < 2 * $output_units} {incr units 2} {
        if {$units / 2.0 / ($output_units + $output_segment) >= $target} {
            set fine $units
            break
        }
    }
    if {$fine eq {}} {
        error "sendel: no fine segment below [expr {2 * $output_units}] units reaches a fine range of [dict get $plan fine_pct]%"
    }

    # The vbp branch copies the vbn branch and also sinks the steered-off
    # part of the fine segment, so it carries the output and the whole
    # segment; its copy devices are weaker by output / (output + fine / 2)
    # to give it the vbn branch's middle current.
    set copy_share [expr {double($output_units) / ($output_units + $fine / 2.0)}]
    lassign [dict get $branches n size] branch_width branch_length
    dict set branches copy size [list $branch_width [sendel::size::snap [expr {$branch_length / $copy_share}]]]
    dict set branches copy share $copy_share

    # main starving current at tt of every code
    set currents {}
    for {set code 0} {$code < $codes} {incr code} {
        set b0 [expr {$code & 1}]
        set b1 [expr {($code >> 1) & 1}]
        set b2 [expr {($code >> 2) & 1}]
        set diode [expr {$diode_units + ($b1 ? 0 : $diode_segment)}]
        set core [core_current $folder $reference [expr {$b2 ? $top / $total : 1.0}] [expr {$diode_units * $load_share / double($diode)}]]
        lappend currents [expr {$gain * $core * ($output_units + $b0 * $output_segment) / $diode}]
    }
    dict create diode $diode_units diode_segment $diode_segment load [expr {int($diode_units * $load_share)}] \
        output $output_units output_segment $output_segment fine $fine top $top bottom $bottom \
        factors [list $bit0 $bit1 $bit2] branches $branches currents $currents
}

# The trim's predicted free-running frequency (Hz) of every code at tt,
# 27 C, and the largest ratio of adjacent codes
proc sendel::trim::frequencies {folder design wiring phases currents} {
    set result {}
    foreach current $currents {
        lappend result [frequency $folder $design tt $sendel::size::temperature $wiring $phases $current]
    }
    dict create mhz [lmap value $result {expr {$value / 1e6}}] largest [lindex [largest_step $result] 0]
}

# The largest ratio of a value to the one before it, and the index of the
# value it starts from
proc sendel::trim::largest_step {values} {
    if {[llength $values] < 2} {
        error "sendel: a step needs two values, not [llength $values]"
    }
    set largest {}
    set index 0
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$low <= 0} {
            error "sendel: a step from [format %g $low] has no ratio"
        }
        set ratio [expr {$high / double($low)}]
        if {$largest eq {} || $ratio > [lindex $largest 0]} {
            set largest [list $ratio $index]
        }
        incr index
    }
    return $largest
}

# property records of the bias schematic, as {instance property value}
proc sendel::trim::properties {trim} {
    set records {}
    foreach {instance key} {Mdiode diode Mdiode_seg diode_segment Mload load Mout_seg output_segment Mfine fine} {
        lappend records [list $instance mult [dict get $trim $key]]
    }
    lappend records [list Mout mult [expr {[dict get $trim output] - [dict get $trim fine] / 2}]]
    lappend records [list Rtop L [format %g [dict get $trim top]]] [list Rbottom L [format %g [dict get $trim bottom]]]
    foreach {instance type} {Mvbn n Mcopy copy Mboost_copy n Msink_d n Msink_c copy Mvbp p Mboost_diode p} {
        lassign [dict get $trim branches $type size] width length
        lappend records [list $instance W [format %g $width]] [list $instance L [format %g $length]]
    }
    return $records
}
