namespace eval sendel::size {
    # DELAY CELL
    variable supply 1.8
    variable supply_least 1.71                ;# low end of the supply range
    variable headroom 0.3                     ;# kept below the supply for the bias branch
    variable temperature 27
    variable auxiliary 0.5                    ;# auxiliary stage against the main stage
    variable coupling 0.3                     ;# cross-coupled stage against main and auxiliary
    variable switch_length 0.3
    variable clamp {0.42 0.15}                ;# clamp and dummy on each output
    variable least_width 0.42
    variable switch_widths {0.42 0.63 0.84 1.05 1.26 1.47 1.68 1.89 2.1}
    variable longest_starving 2.0             ;# gate area on vbp and vbn slows the cold start
    variable shortest_starving 0.5
    variable grid 0.01

    # TRIM
    variable trim_floor 2.6                   ;# a resistor-set bias needs at least this
    variable trim_overlap 1.15                ;# one step of margin beyond the spread
    variable trim_codes 8

    # SCHEMATIC
    variable schematic xschem/delay_cell.sch
    variable stages {main aux latch}

    variable tables {}
    variable averages {}
    variable coefficients {}
    variable worst
    # starving devices that stand in while only the switches matter
    variable blank {n {main {1 1} aux {1 1} latch {1 1}} p {main {1 1} aux {1 1} latch {1 1}}}
}

# TABLES

# one table, read once
proc sendel::size::table {folder device corner temperature} {
    variable tables
    set key [list $folder $device $corner $temperature]
    if {![dict exists $tables $key]} {
        set path [file join $folder [sendel::kit::table_name $device $corner $temperature]]
        dict set tables $key [sendel::table::read $path]
    }
    dict get $tables $key
}

# A capacitance per width averaged over a swing of the gate from 0 to the
# supply, so that width times the average is the charge of one edge over
# the swing
proc sendel::size::average {folder device corner temperature quantity length} {
    variable averages
    variable supply
    set key [list $folder $device $corner $temperature $quantity $length]
    if {![dict exists $averages $key]} {
        set table [table $folder $device $corner $temperature]
        set steps 180
        set sum 0.0
        for {set i 0} {$i <= $steps} {incr i} {
            set weight [expr {$i == 0 || $i == $steps ? 0.5 : 1.0}]
            set vgs [expr {$supply * $i / $steps}]
            set sum [expr {$sum + $weight * [sendel::table::value $table $quantity $length $vgs]}]
        }
        dict set averages $key [expr {$sum / $steps}]
    }
    dict get $averages $key
}

# VGS at which a device of one length carries a current density (uA/um)
proc sendel::size::vgs_for {table length density} {
    variable supply
    set low 0.0
    set high $supply
    if {[sendel::table::value $table id_w $length $high] < $density} {
        error "sendel: [format %.4g $density] uA/um at L = $length um needs more VGS than the supply"
    }
    for {set i 0} {$i < 30} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[sendel::table::value $table id_w $length $middle] < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

# MISMATCH

# Pelgrom coefficient of each device (mV um) after the kit's size factor,
# least squares of the relative error over the Monte Carlo sizes, whose
# sigmas differ tenfold
proc sendel::size::coefficients {folder} {
    variable coefficients
    if {[dict exists $coefficients $folder]} {
        return [dict get $coefficients $folder]
    }
    set path [file join $folder mismatch.tsv]
    set lines [split [sendel::kit::text $path "sendel: no mismatch table at $path"] \n]
    set header {}
    set sums {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set cells [split $line \t]
        if {$header eq {}} {
            set header $cells
            foreach column {device w_um l_um sigma_vth_mv} {
                if {$column ni $header} {
                    error "sendel: mismatch table $path has no column $column"
                }
            }
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "sendel: mismatch table $path line $number has [llength $cells] cells, the header has [llength $header]"
        }
        foreach name $header cell $cells {
            set row($name) $cell
        }
        foreach name {w_um l_um sigma_vth_mv} {
            if {![string is double -strict $row($name)] || $row($name) <= 0} {
                error "sendel: mismatch table $path line $number, column $name: '$row($name)' is not a positive number"
            }
        }
        set x [expr {[sendel::kit::size_factor $row(device) $row(w_um) $row(l_um)] / sqrt($row(w_um) * $row(l_um))}]
        set x [expr {$x / $row(sigma_vth_mv)}]
        dict set sums $row(device) xx [expr {[dict_or_zero $sums $row(device) xx] + $x * $x}]
        dict set sums $row(device) xy [expr {[dict_or_zero $sums $row(device) xy] + $x}]
    }
    set result {}
    foreach device [dict keys $sendel::kit::devices] {
        if {![dict exists $sums $device]} {
            error "sendel: mismatch table $path has no row of $device"
        }
        dict set result $device [expr {[dict get $sums $device xy] / [dict get $sums $device xx]}]
    }
    dict set coefficients $folder $result
    return $result
}

proc sendel::size::dict_or_zero {dictionary args} {
    if {[dict exists $dictionary {*}$args]} {
        return [dict get $dictionary {*}$args]
    }
    return 0.0
}

# threshold sigma of one device in mV
proc sendel::size::sigma_vth {folder device width length} {
    set coefficient [dict get [coefficients $folder] $device]
    expr {$coefficient * [sendel::kit::size_factor $device $width $length] / sqrt($width * $length)}
}

# CELL EQUATIONS

# Capacitance of one phase node (fF): the gates of the next cell's main and
# auxiliary switches and of the own cell's cross-coupled switches, the
# drains of the own switches and of the clamp and its dummy, and the wiring
proc sendel::size::capacitance {folder design corner temperature wiring} {
    variable switch_length
    variable clamp
    variable stages
    lassign $clamp clamp_width clamp_length
    set total $wiring
    foreach type {n p} device {nfet_01v8 pfet_01v8} {
        set gate [average $folder $device $corner $temperature cgg_w $switch_length]
        set drain [average $folder $device $corner $temperature cdd_w $switch_length]
        foreach stage $stages {
            set width [lindex [dict get $design $stage $type w] 0]
            set total [expr {$total + $width * ($gate + $drain)}]
        }
        set total [expr {$total + $clamp_width * [average $folder $device $corner $temperature cdd_w $clamp_length]}]
    }
    return $total
}

# Currents of the three starving devices of each type (uA) at one bias;
# vbn is the NMOS gate voltage and vsg the PMOS source-gate voltage
proc sendel::size::currents {folder design corner temperature vbn vsg} {
    variable stages
    set result {}
    foreach type {n p} device {nfet_01v8 pfet_01v8} vgs [list $vbn $vsg] {
        set table [table $folder $device $corner $temperature]
        foreach stage $stages {
            lassign [dict get $design $stage $type s] width length
            dict set result $stage $type [expr {$width * [sendel::table::value $table id_w $length $vgs]}]
        }
    }
    return $result
}

# The trip points of a stage in volts from the input's starting rail. A
# falling output starts once its rising input lets the NMOS switches carry
# the main NMOS current, or once it turns the PMOS switches off at their
# threshold below the supply, whichever comes first; a rising output the
# same way with the roles swapped. Between the two thresholds (the window)
# both switches of a stage conduct.
proc sendel::size::trips {folder design corner temperature currents} {
    variable supply
    foreach type {n p} device {nfet_01v8 pfet_01v8} {
        set table [table $folder $device $corner $temperature]
        lassign [dict get $design main $type w] width length
        set carry($type) [vgs_for $table $length [expr {[dict get $currents main $type] / $width}]]
        set threshold($type) [sendel::table::value $table vth_v $length $carry($type)]
    }
    dict create n [expr {min($carry(n), $supply - $threshold(p))}] \
        p [expr {min($carry(p), $supply - $threshold(n))}] \
        window [expr {max(0.0, $supply - $threshold(p) - $threshold(n))}]
}

# Stage delay (s), ring frequency (Hz) and supply current (A) of a ring of
# $phases stages from the node capacitance (fF), the starving currents (uA)
# and the trip points (V). A node ramps at the main and auxiliary current
# less the opposing cross-coupled one. A falling output starts when its
# rising input reaches the NMOS trip, a rising output when its falling input
# is the PMOS trip below the supply, so a stage delays by the time its
# input takes to cover the trip. The cross-coupled stage fights each edge
# until the crossing at half the supply and draws its current from the
# supply on rising and falling edges alike. While an input crosses the
# window both paths of the main and auxiliary stages conduct, which draws
# half the smaller drive on average.
proc sendel::size::stage {capacitance currents supply phases trips} {
    set farad [expr {$capacitance * 1e-15}]
    set falling [expr {([dict get $currents main n] + [dict get $currents aux n] - [dict get $currents latch p]) * 1e-6}]
    set rising [expr {([dict get $currents main p] + [dict get $currents aux p] - [dict get $currents latch n]) * 1e-6}]
    if {$falling <= 0 || $rising <= 0} {
        error "sendel: the cross-coupled stage is as strong as the drive"
    }
    set fall [expr {$farad * $supply / 2 / $falling}]
    set rise [expr {$farad * $supply / 2 / $rising}]
    set delay [expr {($farad * [dict get $trips n] / $rising + $farad * [dict get $trips p] / $falling) / 2}]
    set frequency [expr {1.0 / ($phases * $delay)}]
    set fight [expr {[dict get $currents latch n] * 1e-6 * $rise + [dict get $currents latch p] * 1e-6 * $fall}]
    set drive [expr {min([dict get $currents main n] + [dict get $currents aux n], \
        [dict get $currents main p] + [dict get $currents aux p]) * 1e-6}]
    set crowbar [expr {0.5 * $drive * $farad * [dict get $trips window] * (1 / $rising + 1 / $falling)}]
    set current [expr {$phases * $frequency * ($farad * $supply + $fight + $crowbar)}]
    dict create delay $delay frequency $frequency current $current fall $fall rise $rise
}

# Sigma of one interval as a fraction of a step. Each crossing of true and
# complement is the mean of a falling and a rising half. In a half the
# starving currents set the ramp of the own node, taken as half of the
# step, and the switches' thresholds move the trip point on the input's
# ramp, or, for the cross-coupled switch, the end of the fight on the
# complement's ramp, which moves as the input's does.
proc sendel::size::spread {folder design corner temperature vbn vsg} {
    variable supply
    variable stages
    set currents [currents $folder $design $corner $temperature $vbn $vsg]
    set net(n) [expr {[dict get $currents main n] + [dict get $currents aux n] - [dict get $currents latch p]}]
    set net(p) [expr {[dict get $currents main p] + [dict get $currents aux p] - [dict get $currents latch n]}]
    foreach type {n p} device {nfet_01v8 pfet_01v8} vgs [list $vbn $vsg] {
        set table [table $folder $device $corner $temperature]
        foreach stage $stages {
            lassign [dict get $design $stage $type s] width length
            set gm_id($type,$stage) [sendel::table::value $table gm_id $length $vgs]
            set vth($type,$stage) [sigma_vth $folder $device $width $length]
            lassign [dict get $design $stage $type w] width length
            set switch($type,$stage) [sigma_vth $folder $device $width $length]
        }
    }
    # input ramp in volts a step: rising for the NMOS switches of the
    # falling half, falling for the PMOS switches
    set trips [trips $folder $design $corner $temperature $currents]
    set ramp(n) [expr {([dict get $trips n] + [dict get $trips p] * $net(p) / $net(n)) / 2}]
    set ramp(p) [expr {([dict get $trips n] * $net(n) / $net(p) + [dict get $trips p]) / 2}]
    set terms {}
    foreach type {n p} other {p n} {
        set drive [expr {[dict get $currents main $type] + [dict get $currents aux $type]}]
        set sum 0.0
        foreach stage {main aux} {
            set term [expr {0.5 * $gm_id($type,$stage) * $vth($type,$stage) * 1e-3 \
                * [dict get $currents $stage $type] / $net($type)}]
            dict set terms $type starving_$stage $term
            set sum [expr {$sum + $term * $term}]
        }
        set term [expr {0.5 * $gm_id($other,latch) * $vth($other,latch) * 1e-3 \
            * [dict get $currents latch $other] / $net($type)}]
        dict set terms $type starving_latch $term
        set sum [expr {$sum + $term * $term}]

        # the switches weigh by their share of the drive
        set trip 0.0
        foreach stage {main aux} {
            set share [expr {[dict get $currents $stage $type] / $drive}]
            set trip [expr {$trip + pow($share * $switch($type,$stage) * 1e-3, 2)}]
        }
        set term [expr {sqrt($trip) / $ramp($type)}]
        dict set terms $type switches $term
        set sum [expr {$sum + $term * $term}]

        # the opposing cross-coupled switch ends the fight when the
        # complement passes its threshold, so its mismatch moves the
        # crossing by the fight's share of the net drive
        set term [expr {[dict get $currents latch $other] / $net($type) * $switch($other,latch) * 1e-3 / $ramp($type)}]
        dict set terms $type latch_switch $term
        set sum [expr {$sum + $term * $term}]
        dict set terms $type half [expr {sqrt($sum)}]
    }
    set interval [expr {0.5 * hypot([dict get $terms n half], [dict get $terms p half])}]
    dict create interval $interval terms $terms
}

# SIZING

proc sendel::size::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

# The lowest current density of a device at one length and VGS over every
# corner and temperature of the tables
proc sendel::size::worst_density {folder device length vgs} {
    variable worst
    set key [list $folder $device $length $vgs]
    if {[info exists worst($key)]} {
        return $worst($key)
    }
    set values {}
    foreach corner $sendel::kit::corners {
        foreach temperature $sendel::kit::temperatures {
            dict set values [list $corner $temperature] \
                [sendel::table::value [table $folder $device $corner $temperature] id_w $length $vgs]
        }
    }
    set worst($key) [dict get $values [dict get [sendel::corners::reduce $values low] slowest]]
}

# The starving devices of one type at one length, all three of that length
# so that each stage's strip of the layout stays as short as its switch
# allows. The main device is as narrow as lets it carry the top current at
# the worst corner within the bias headroom, and no narrower than lets the
# auxiliary and cross-coupled devices take their share by width alone.
proc sendel::size::starving {folder device length top} {
    variable least_width
    variable supply_least
    variable headroom
    variable auxiliary
    variable coupling
    set limit [expr {$supply_least - $headroom}]
    set ratios [dict create aux $auxiliary latch [expr {$coupling * (1 + $auxiliary)}]]
    set narrowest [expr {$least_width / min([dict get $ratios aux], [dict get $ratios latch])}]
    set width [expr {max($narrowest, $top / [worst_density $folder $device $length $limit])}]
    set result [dict create main [list $width $length]]
    dict for {stage ratio} $ratios {
        dict set result $stage [list [expr {$ratio * $width}] $length]
    }
    return $result
}

# a design from the main and cross-coupled switch widths of both types and
# the starving devices; the auxiliary switches take their share of the main
proc sendel::size::design {switch starving} {
    variable auxiliary
    variable coupling
    variable least_width
    variable switch_length
    set design {}
    foreach type {n p} {
        set width [dict get $switch $type]
        dict set design main $type w [list $width $switch_length]
        dict set design aux $type w [list [expr {max($least_width, [snap [expr {$auxiliary * $width}]])}] $switch_length]
        dict set design latch $type w [list [dict get $switch latch_$type] $switch_length]
        dict for {stage size} [dict get $starving $type] {
            dict set design $stage $type s $size
        }
    }
    return $design
}

proc sendel::size::rounded {design} {
    dict for {stage types} $design {
        dict for {type roles} $types {
            dict for {role size} $roles {
                lassign $size width length
                dict set design $stage $type $role [list [snap $width] [snap $length]]
            }
        }
    }
    return $design
}

# Starving current (uA) of the main device that gives the stage delay, at
# a balanced cell whose trips follow the current; a few rounds settle it
proc sendel::size::nominal_current {folder design capacitance delay} {
    variable supply
    variable auxiliary
    variable coupling
    variable temperature
    set current [expr {$capacitance * 1e-15 * $supply / (2 * $delay * (1 + $auxiliary) * (1 - $coupling)) * 1e6}]
    for {set round 0} {$round < 20} {incr round} {
        set currents [dict create main [dict create n $current p $current]]
        set trips [trips $folder $design tt $temperature $currents]
        set next [expr {$capacitance * 1e-15 * ([dict get $trips n] + [dict get $trips p]) \
            / (2 * $delay * (1 + $auxiliary) * (1 - $coupling)) * 1e6}]
        if {abs($next - $current) < 1e-6 * $current} {
            return $next
        }
        set current $next
    }
    error "sendel: the nominal current does not settle"
}

# The spread of the ring's node capacitance over the corners, as a trim
# ratio with the bias spread, and the corners at both ends of it; the top
# operating current scales with it
proc sendel::size::capacitance_trim {folder design wiring spread} {
    variable trim_floor
    variable trim_overlap
    set values {}
    foreach corner $sendel::kit::corners {
        foreach temperature $sendel::kit::temperatures {
            dict set values [list $corner $temperature] [capacitance $folder $design $corner $temperature $wiring]
        }
    }
    set ends [sendel::corners::reduce $values high]
    set ring [expr {[dict get $values [dict get $ends slowest]] / [dict get $values [dict get $ends fastest]]}]
    set needed [expr {$ring * $spread * $trim_overlap}]
    dict create ring $ring needed $needed ratio [expr {max($trim_floor, $needed)}] ends $ends
}

# The coarse trim ratio from the product of the ring's spread of frequency
# at a fixed current over the corners and the bias spread, with one step
# of overlap and never below the floor
proc sendel::size::trim {folder design wiring phases current spread} {
    variable trim_floor
    variable trim_overlap
    set ring [sendel::trim::ring_spread $folder $design $wiring $phases $current]
    set needed [expr {[dict get $ring ratio] * $spread * $trim_overlap}]
    dict create ring [dict get $ring ratio] needed $needed ratio [expr {max($trim_floor, $needed)}] ends [dict get $ring ends]
}

# The largest starving current in operation: the nominal current scaled
# by the ring's largest node capacitance over the corners, and one coarse
# step above it for the fine range of the tracking loop. The coarse codes
# beyond it only serve the calibration, where a starving device short of
# headroom slows the ring and so never picks a wrong code.
proc sendel::size::top_current {folder design wiring nominal} {
    variable temperature
    variable trim_codes
    set trim [capacitance_trim $folder $design $wiring 1.0]
    set ratio [dict get $trim ratio]
    set slowest [dict get $trim ends slowest]
    set scale [expr {[capacitance $folder $design {*}$slowest $wiring] / [capacitance $folder $design tt $temperature $wiring]}]
    expr {$nominal * $scale * pow($ratio, 1.0 / ($trim_codes - 1))}
}

# The NMOS VGS and PMOS VSG at which the main starving devices carry the
# nominal current at tt
proc sendel::size::bias {folder design nominal} {
    variable temperature
    set result {}
    foreach type {n p} device {nfet_01v8 pfet_01v8} {
        lassign [dict get $design main $type s] width length
        lappend result [vgs_for [table $folder $device tt $temperature] $length [expr {$nominal / $width}]]
    }
    return $result
}

# The sigma of an interval at the nominal bias of a design at tt
proc sendel::size::nominal_spread {folder design nominal} {
    variable temperature
    dict get [spread $folder $design tt $temperature {*}[bias $folder $design $nominal]] interval
}

proc sendel::size::starving_area {design} {
    set area 0.0
    dict for {stage types} $design {
        dict for {type roles} $types {
            lassign [dict get $roles s] width length
            set area [expr {$area + $width * $length}]
        }
    }
    return $area
}

# One candidate of switch widths with the longest starving devices: its
# switches, nominal current and top current if it meets the target, else
# nothing
proc sendel::size::attempt {folder candidate delay wiring target} {
    variable longest_starving
    variable blank
    lassign $candidate capacitance switch
    set probe [design $switch $blank]
    set nominal [nominal_current $folder $probe $capacitance $delay]
    set top [top_current $folder $probe $wiring $nominal]
    set starving [dict create n [starving $folder nfet_01v8 $longest_starving $top] \
        p [starving $folder pfet_01v8 $longest_starving $top]]
    if {[nominal_spread $folder [design $switch $starving] $nominal] > $target} {
        return {}
    }
    list $switch $nominal $top
}

# Sizes the delay cell for a plan: the least node capacitance, and so the
# least current, whose interval sigma meets the plan, then the shortest
# starving devices that keep it there
proc sendel::size::size {plan folder} {
    variable blank
    variable switch_widths
    variable shortest_starving
    variable longest_starving
    variable temperature
    variable grid
    set delay [expr {1.0 / ([dict get $plan phases] * [dict get $plan reference_mhz] * 1e6)}]
    set wiring [dict get $plan wiring_ff]
    set target [expr {[dict get $plan sigma_pct] / 100.0}]

    set lengths {}
    for {set length $shortest_starving} {$length <= $longest_starving + $grid / 2} {set length [expr {$length + 0.05}]} {
        lappend lengths [snap $length]
    }

    # switches
    set candidates {}
    foreach n $switch_widths {
        foreach p $switch_widths {
            foreach latch_n $switch_widths {
                foreach latch_p $switch_widths {
                    set switch [dict create n $n p $p latch_n $latch_n latch_p $latch_p]
                    lappend candidates [list [capacitance $folder [design $switch $blank] tt $temperature $wiring] $switch]
                }
            }
        }
    }
    # the widest switches match best; if they miss, every candidate does
    set candidates [lsort -real -index 0 $candidates]
    set chosen [attempt $folder [lindex $candidates end] $delay $wiring $target]
    if {$chosen ne {}} {
        foreach candidate $candidates {
            set chosen [attempt $folder $candidate $delay $wiring $target]
            if {$chosen ne {}} {
                break
            }
        }
    }
    if {$chosen eq {}} {
        error "sendel: no switch widths up to [lindex $switch_widths end] um meet [dict get $plan sigma_pct]% a step with starving devices up to $longest_starving um long"
    }
    lassign $chosen switch nominal top

    # starving length, the shortest that holds the sigma
    foreach length $lengths {
        set starving [dict create n [starving $folder nfet_01v8 $length $top] \
            p [starving $folder pfet_01v8 $length $top]]
        set best [design $switch $starving]
        if {[nominal_spread $folder $best $nominal] <= $target} {
            break
        }
    }
    evaluate $plan $folder [rounded $best]
}

# PREDICTION

# The figures of a sized design: the nominal current and bias at tt, and at
# each corner of the plan, with that bias held, the stage delay, frequency,
# supply current and spread
proc sendel::size::evaluate {plan folder design} {
    variable temperature
    variable supply
    variable trim_codes
    set phases [dict get $plan phases]
    set delay [expr {1.0 / ($phases * [dict get $plan reference_mhz] * 1e6)}]
    set wiring [dict get $plan wiring_ff]
    set capacitance [capacitance $folder $design tt $temperature $wiring]
    set nominal [nominal_current $folder $design $capacitance $delay]
    lassign [bias $folder $design $nominal] vbn vsg
    set trim [trim $folder $design $wiring $phases $nominal [dict get $plan bias_spread]]
    set step [expr {pow([dict get $trim ratio], 1.0 / ($trim_codes - 1))}]
    set mirror [sendel::trim::size $plan $folder $design $nominal $step]
    set predicted [sendel::trim::frequencies $folder $design $wiring $phases [dict get $mirror currents]]
    set half [expr {50 * ([dict get $predicted largest] - 1)}]
    if {[dict get $plan fine_pct] <= $half} {
        error [format "sendel: the plan's fine range of %g%% is not more than half the largest step of the trim (%.2f%%)" \
            [dict get $plan fine_pct] $half]
    }

    set corners {}
    foreach corner [dict get $plan corners] {
        dict set corners $corner [predict $plan $folder $design $corner $vbn $vsg]
    }
    dict create plan $plan tables $folder design $design capacitance $capacitance \
        nominal $nominal vbn $vbn vbp [expr {$supply - $vsg}] vsg $vsg trim $trim step $step \
        mirror $mirror predicted $predicted \
        starving_area [starving_area $design] corners $corners
}

proc sendel::size::predict {plan folder design corner vbn vsg} {
    variable temperature
    variable supply
    set phases [dict get $plan phases]
    set capacitance [capacitance $folder $design $corner $temperature [dict get $plan wiring_ff]]
    set currents [currents $folder $design $corner $temperature $vbn $vsg]
    set trips [trips $folder $design $corner $temperature $currents]
    set figures [stage $capacitance $currents $supply $phases $trips]
    dict set figures trips $trips
    set spread [spread $folder $design $corner $temperature $vbn $vsg]
    set sigma [dict get $spread interval]
    dict set figures capacitance $capacitance
    dict set figures currents $currents
    dict set figures sigma $sigma
    dict set figures terms [dict get $spread terms]
    dict set figures locked [expr {$sigma * sqrt(1 - 1.0 / $phases)}]
    dict set figures unlocked [expr {$sigma * sqrt($phases / 2 - 1)}]
    return $figures
}

# FILES

# device name in the schematic of one stage, half, type and role
proc sendel::size::instance {stage half type role} {
    return M${stage}${half}_${type}${role}
}

# The sizes file: every W and L of the delay cell's stages as a property of
# its schematic, the plan and the bias
proc sendel::size::write_sizes {path result} {
    variable schematic
    variable stages
    set plan [dict get $result plan]
    set lines [list "# generated by sendel size from [dict get $plan path] and the tables in [dict get $result tables]" \
        "plan [dict get $plan path]"]
    foreach stage $stages {
        foreach half {p n} {
            foreach type {p n} {
                foreach role {s w} {
                    lassign [dict get $result design $stage $type $role] width length
                    set name [instance $stage $half $type $role]
                    lappend lines "property $schematic $name W [format %g $width]" \
                        "property $schematic $name L [format %g $length]"
                }
            }
        }
    }
    foreach record [sendel::trim::properties [dict get $result mirror]] {
        lassign $record name property value
        lappend lines "property $sendel::trim::schematic $name $property $value"
    }
    set trim [dict get $result trim]
    lappend lines "trim ratio [format %.4f [dict get $trim ratio]]" \
        "trim step [format %.4f [dict get $result step]]" \
        "trim fine_pct [format %g [dict get $plan fine_pct]]" \
        "trim target_mhz [format %g [dict get $plan reference_mhz]]"
    set code 0
    foreach frequency [dict get $result predicted mhz] {
        lappend lines "trim mhz_$code [format %.4f $frequency]"
        incr code
    }
    lappend lines "bias current_ua [format %.4f [dict get $result nominal]]" \
        "bias vbn_v [format %.4f [dict get $result vbn]]" \
        "bias vbp_v [format %.4f [dict get $result vbp]]"
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The design as a list of {instance W L} over both halves
proc sendel::size::properties {design} {
    variable stages
    set result {}
    foreach stage $stages {
        foreach half {p n} {
            foreach type {p n} {
                foreach role {s w} {
                    lassign [dict get $design $stage $type $role] width length
                    lappend result [list [instance $stage $half $type $role] [format %g $width] [format %g $length]]
                }
            }
        }
    }
    return $result
}

proc sendel::size::write_report {path result {stretch {}}} {
    variable stages
    variable trim_codes
    set plan [dict get $result plan]
    set trim [dict get $result trim]
    set lines {}
    lappend lines "# Sizes of the delay cell for [file tail [dict get $plan path]]" "" \
        "Generated by sendel size from [dict get $plan path] and the tables in [dict get $result tables]." \
        "The ring runs [dict get $plan phases] phases at [dict get $plan reference_mhz] MHz, so a stage delays\
            [format %.4f [expr {1e3 / ([dict get $plan phases] * [dict get $plan reference_mhz])}]] ns." "" \
        "| stage | PMOS starving | PMOS switch | NMOS switch | NMOS starving |" "|---|---|---|---|---|"
    foreach stage $stages {
        set row "| $stage |"
        foreach {type role} {p s p w n w n s} {
            lassign [dict get $result design $stage $type $role] width length
            append row " [format %g $width] / [format %g $length] |"
        }
        lappend lines $row
    }
    lappend lines "" "W / L in um, the same in both halves. Starving gate area [format %.2f [dict get $result starving_area]] um2 a half." "" \
        "| bias at tt, 27 C | value |" "|---|---|" \
        "| main starving current | [format %.3f [dict get $result nominal]] uA |" \
        "| vbn | [format %.4f [dict get $result vbn]] V |" \
        "| vbp | [format %.4f [dict get $result vbp]] V |" \
        "| phase node capacitance, with [format %g [dict get $plan wiring_ff]] fF of wiring | [format %.2f [dict get $result capacitance]] fF |" ""
    lappend lines "| corner, bias held | stage delay (ns) | frequency (MHz) | supply current (uA) | sigma a step (%) | locked, loop (%) | locked, no loop (%) |" \
        "|---|---|---|---|---|---|---|"
    dict for {corner figures} [dict get $result corners] {
        lappend lines [format "| %s | %.4f | %.3f | %.2f | %.3f | %.3f | %.3f |" $corner \
            [expr {[dict get $figures delay] * 1e9}] [expr {[dict get $figures frequency] / 1e6}] \
            [expr {[dict get $figures current] * 1e6}] [expr {[dict get $figures sigma] * 100}] \
            [expr {[dict get $figures locked] * 100}] [expr {[dict get $figures unlocked] * 100}]]
    }
    set tt [dict get $result corners tt]
    lappend lines "" "The plan allows [format %g [dict get $plan current_ua]] uA and [format %g [dict get $plan sigma_pct]]% a step.\
        With the tracking loop an interval keeps its own error less the mean; without it, cell 0 takes the errors of the other\
        [expr {[dict get $plan phases] / 2 - 1}] cells. At 3.5 sigma the locked ring's intervals spread\
        [format %.3f [expr {3.5 * [dict get $tt locked]}]] of a step with the loop and [format %.3f [expr {3.5 * [dict get $tt unlocked]}]] without." "" \
        "| term at tt (% of a step) | falling half | rising half |" "|---|---|---|"
    foreach term {starving_main starving_aux starving_latch switches latch_switch half} {
        lappend lines [format "| %s | %.3f | %.3f |" [string map {_ { }} $term] \
            [expr {[dict get $tt terms n $term] * 100}] [expr {[dict get $tt terms p $term] * 100}]]
    }
    set step [dict get $result step]
    set mirror [dict get $result mirror]
    lassign [dict get $mirror factors] bit0 bit1 bit2
    lappend lines "" "Coarse trim: the ring's frequency at a fixed current spreads [format %.3f [dict get $trim ring]]:1 over the corners\
        ([dict get $trim ends slowest] against [dict get $trim ends fastest]), the bias\
        [format %g [dict get $plan bias_spread]]:1, which with one step of overlap asks [format %.3f [dict get $trim needed]]:1;\
        the range is [format %.3f [dict get $trim ratio]]:1 in $trim_codes codes of equal ratio\
        [format %.4f $step], so the tracking loop's fine range must exceed [format %.1f [expr {50 * ($step - 1)}]]%\
        of current, and [format %.1f [expr {50 * ([dict get $result predicted largest] - 1)}]]% of frequency at tt;\
        the plan gives it [format %g [dict get $plan fine_pct]]%." "" \
        "The trim mirror of the bias, for a core current of [format %g [dict get $plan reference_ua]] uA at tt through\
        [format %g [dict get $plan resistor_um]] um of resistor:" "" \
        "| bit | does | sized as | factor, ideal |" "|---|---|---|---|" \
        [format "| 0 | adds a segment to the output | %d + %d units | %.4f, %.4f |" [dict get $mirror output] \
            [dict get $mirror output_segment] $bit0 $step] \
        [format "| 1 | takes a segment off the core's diode | %d + %d units, Mload %d | %.4f, %.4f |" [dict get $mirror diode] \
            [dict get $mirror diode_segment] [dict get $mirror load] $bit1 [expr {$step * $step}]] \
        [format "| 2 | shorts the bottom of the core's resistor | %g um over %g um | %.4f, %.4f |" [dict get $mirror bottom] \
            [dict get $mirror top] $bit2 [expr {pow($step, 4)}]] "" \
        [format "The fine segment of %g units (%d NMOS units on its tail, copying a diode fed like the vbp branch's) is subtracted from the vbn node by a pair\
            that the tracking loop steers, so only the NMOS starving current moves; the output carries %d units, so the middle of the\
            fine range holds each code's current. The NMOS current range is +/-%.1f%% with bit 0 set and +/-%.1f%% without." \
            [dict get $mirror fine] [dict get $mirror tail] [dict get $mirror output_mult] \
            [expr {50.0 * [dict get $mirror fine] / ([dict get $mirror output] + [dict get $mirror output_segment])}] \
            [expr {50.0 * [dict get $mirror fine] / [dict get $mirror output]}]] "" \
        [format "The vbp branch sinks a copy of an NMOS diode of its own, fed by %d + 1 units (bit 0) from pg: the diode is %d and\
            the copy %d NMOS units of %g/%g um, so the branch carries %.3f times the vbn branch's middle current, and bit 0\
            multiplies it by %.4f." \
            [dict get $mirror branches vbp units] [dict get $mirror branches vbp diode] [dict get $mirror branches vbp copy] \
            {*}[dict get $mirror branches vbp size] [dict get $mirror branches vbp share] \
            [dict get $mirror branches vbp factor]] "" \
        "| code | main starving current at tt (uA) | predicted frequency at tt (MHz) |" "|---|---|---|"
    set code 0
    foreach current [dict get $mirror currents] frequency [dict get $result predicted mhz] {
        lappend lines [format "| %d | %.3f | %.3f |" $code $current $frequency]
        incr code
    }
    lappend lines "" "Starving bias branches at 1/[format %g [dict get $plan branch_ratio]] of the main starving current:"
    foreach type {n p} name {NMOS PMOS} {
        lassign [dict get $mirror branches $type size] width length
        lappend lines [format "- %s %g / %g um, %.3f times smaller than the main starving device" $name $width $length \
            [dict get $mirror branches $type ratio]]
    }
    if {$stretch ne {}} {
        lappend lines "" $stretch
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
