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
    # vbp branch: its sink copies an NMOS diode of its own, fed from pg
    variable vbp_unit {1 1}                   ;# NMOS unit of that diode, its copy and the boost's copies, W and L
    variable vbp_diode 2                      ;# units of the diode
    variable vbp_tolerance 0.04               ;# of the copy's current against the vbn branch's middle current
    variable boost 7                          ;# the boost's copies of each half of the vbp branch (Mboost_diode)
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
    variable vbp_diode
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

    dict set branches vbp [vbp_branch $output_units $output_segment]
    set vbp_units [dict get $branches vbp units]
    lassign [fine_tail [dict get $plan fine_pct] $output_units $output_segment $vbp_units $vbp_diode] tail fine output_mult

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
        output $output_units output_segment $output_segment fine $fine tail $tail output_mult $output_mult top $top bottom $bottom \
        factors [list $bit0 $bit1 $bit2] branches $branches currents $currents
}

# The vbp branch sinks a copy of an NMOS diode of its own (Mvr_d), fed from
# pg by a number of lvt units and a bit-0 segment of one unit, so the
# steering of the fine segment does not reach vbp, and the sink, with its
# gate at a low-density diode, stays saturated with its drain at vbp (0.25
# to 0.8 V over the corners). With bit 0 clear the branch carries the vbn
# branch's middle current, the output's units: the units nearest output /
# segment keep bit 0's factor, and the copy takes the whole number of the
# diode's NMOS units nearest to the ratio left over. Diode, copy and the
# boost's copies are one NMOS unit, so their ratios hold where the model's
# bins change with width. Returns the branch's dict, or an error where the
# copy misses the vbn branch's current by more than vbp_tolerance.
proc sendel::trim::vbp_branch {output segment} {
    variable vbp_unit
    variable vbp_diode
    variable vbp_tolerance
    variable boost
    if {![string is integer -strict $output] || ![string is integer -strict $segment] || $output < 1 || $segment < 1} {
        error "sendel: the vbp branch needs whole output and segment units, not \"$output\" and \"$segment\""
    }
    set units [expr {max(1, int(round(double($output) / $segment)))}]
    set copy [expr {max(1, int(round(double($vbp_diode) * $output / $units)))}]
    set share [expr {double($units) * $copy / $vbp_diode / $output}]
    if {abs($share - 1) > $vbp_tolerance} {
        error "sendel: the vbp branch's copy of $units x $copy / $vbp_diode units carries\
            [format %+.1f [expr {100 * ($share - 1)}]]% against the vbn branch's middle current, more than\
            [expr {$vbp_tolerance * 100}]%"
    }
    dict create size $vbp_unit units $units diode $vbp_diode copy $copy boost [expr {$boost * $copy}] \
        share $share factor [expr {($units + 1.0) / $units}]
}

# The fine segment: an NMOS pair on a tail of NMOS units (Mftail), which
# copies a diode fed like the vbp branch's (Mtr_p, Mtr_seg, Mtr_d) so that
# the boost's switches on vrd do not reach it, subtracts part of it from
# the vbn node, steered by vctl against vbn (Msteer_a to the supply,
# Msteer_b from vbn), and the output carries half of it on top of its own
# units, so the middle of the fine range keeps every code's current and
# only the NMOS starving current moves. The pair's common source sits a
# VGS below vbn, so the segment needs no headroom above vbn. A stage's
# delay is the mean of its rising and falling ramps, so a share x of NMOS
# current more raises the frequency by 2 / (1 + 1 / (1 + x)) - 1, less
# than the same share less lowers it: the tail is the fewest units whose
# share raises the frequency by fine_pct with bit 0 set, where its share is
# least. Returns the tail's units, the segment in pg units and the
# output's units.
proc sendel::trim::fine_tail {fine_pct output segment vbp_units vbp_diode} {
    if {![string is double -strict $fine_pct] || $fine_pct <= 0 || $fine_pct >= 100} {
        error "sendel: a fine range of \"$fine_pct\"% has no tail"
    }
    set raise [expr {$fine_pct / 100.0}]
    set target [expr {2 * $raise / (1 - $raise)}]
    set per_unit [expr {double($vbp_units) / $vbp_diode}]
    for {set units 1} {$units * $per_unit < 2 * $output} {incr units} {
        if {$units * $per_unit / 2.0 / ($output + $segment) >= $target} {
            set fine [expr {$units * $per_unit}]
            return [list $units $fine [expr {int(round($output + $fine / 2.0))}]]
        }
    }
    error "sendel: no fine segment below [expr {2 * $output}] units reaches a fine range of $fine_pct%"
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
    foreach {instance key} {Mdiode diode Mdiode_seg diode_segment Mload load Mout_seg output_segment Mout output_mult} {
        lappend records [list $instance mult [dict get $trim $key]]
    }
    lappend records [list Rtop L [format %g [dict get $trim top]]] [list Rbottom L [format %g [dict get $trim bottom]]]
    foreach {instance type} {Mvbn n Mvbp p Mboost_diode p} {
        lassign [dict get $trim branches $type size] width length
        lappend records [list $instance W [format %g $width]] [list $instance L [format %g $length]]
    }
    set vbp [dict get $trim branches vbp]
    lassign [dict get $vbp size] width length
    lappend records [list Mvr_p mult [dict get $vbp units]]
    dict set vbp tail [dict get $trim tail]
    lappend records [list Mtr_p mult [dict get $vbp units]]
    foreach {instance key} {Mvr_d diode Mtr_d diode Mcopy copy Mboost_copy boost Mftail tail} {
        lappend records [list $instance W [format %g $width]] [list $instance L [format %g $length]] \
            [list $instance mult [dict get $vbp $key]]
    }
    return $records
}
