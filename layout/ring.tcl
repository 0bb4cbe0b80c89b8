set ::ring_build 1
source layout/delay_cell.tcl

# The cells stand in one row in the order 0 7 1 6 2 5 3 4, every other one
# mirrored, so each link runs over exactly one cell: outputs of two cells
# meet at every odd cell boundary and inputs at every even one. A link's
# wire to the true inputs runs above the vss rail and its wire to the
# complement inputs runs below it, mirrored. Links run on the lower track.
# Where two links meet at a cell edge one of them rises to the upper track:
# a link running right leaves its source there, a link running left lands
# there, so every phase net is drawn from the same pieces, and no link
# passes over the pins of the other.
namespace eval ring {
    variable order {0 7 1 6 2 5 3 4}
    variable clearance 0.70           ;# a step beyond the farthest pin
    variable joins {2.90 3.32 3.74}   ;# bias and supply joins left of cell 0
    variable enable_gap 0.60          ;# between the joins and the enable inverter
}

# x of cell position k, its mirror and its cell index
proc ring::slot {plan k} {
    variable order
    list [expr {$k * [dict get $plan width]}] [expr {$k % 2}] [lindex $order $k]
}

proc ring::position {cell} {
    variable order
    lsearch $order $cell
}

# The edge of the cell at position k where its inputs or outputs lie, and
# the direction from that edge into the cell.
proc ring::edge {plan k which} {
    lassign [slot $plan $k] x0 mirrored
    set width [dict get $plan width]
    # unmirrored cells take inputs at their left edge and give outputs at
    # their right edge
    if {($which eq "out") != $mirrored} {
        return [list [expr {$x0 + $width}] -1]
    }
    list $x0 1
}

# A metal3 piece on one side of the vss rail, squared off half a width
# past its ends so that pieces meeting at a corner fill it.
proc ring::hpiece {side y x1 x2} {
    set half [expr {[rules::get m3_wire] / 2.0}]
    draw::hwire m3 [expr {$side * $y}] [expr {min($x1,$x2) - $half}] [expr {max($x1,$x2) + $half}] [rules::get m3_wire]
}

proc ring::vpiece {side x y1 y2} {
    set half [expr {[rules::get m3_wire] / 2.0}]
    draw::vwire m3 $x [expr {$side * (min($y1,$y2) - $half)}] [expr {$side * (max($y1,$y2) + $half)}] [rules::get m3_wire]
}

# LINKS

# One phase net from the output of cell from to the inputs of cell to.
# dest is p when it lands on the true inputs.
proc ring::link {plan net from to dest} {
    variable clearance
    lassign $cell::input_inset inner outer
    lassign $cell::output_inset near far
    set side [expr {$dest eq "p" ? 1 : -1}]
    set source [position $from]
    set target [position $to]
    set right [expr {$target > $source}]

    # every wire starts at the far vertical, whichever one it takes
    lassign [edge $plan $source out] outedge inward
    set start [expr {$outedge + $inward * $far}]
    set tap [expr {$outedge + $inward * ([string index $net 0] eq "p" ? $near : $far)}]
    # and ends at the far pin of the cell on the far side of the input edge
    lassign [edge $plan $target in] inedge inward
    set end [expr {$right ? $inedge + $outer : $inedge - $outer}]
    set pins [list [expr {$inedge + $inward * $inner}] [expr {$inedge + $inward * $outer}]]

    # one step between the tracks, at the source for a link running right
    # and at the destination for one running left
    if {$right} {
        set turn [expr {$outedge + $far + $clearance}]
        set leave [dict get $plan above]
        set land [dict get $plan below]
    } else {
        set turn [expr {$inedge + $outer + $clearance}]
        set leave [dict get $plan below]
        set land [dict get $plan above]
    }
    hpiece $side $leave $start $turn
    vpiece $side $turn $leave $land
    hpiece $side $land $turn $end
    draw::via2 $tap [expr {$side * $leave}]

    # the destination's pins are taken on to the landing track
    set tracks [dict get $plan tracks]
    set reach [expr {[rules::get via2] / 2.0 + [rules::get via2_m2_end]}]
    foreach pin $pins name {in aux} {
        set via [dict get $tracks $name]
        set tip [expr {$land > $via ? $land + $reach : $land - $reach}]
        draw::vwire m2 $pin [expr {$side * $via}] [expr {$side * $tip}] [rules::get m2_pin]
        draw::via2 $pin [expr {$side * $land}]
    }
    draw::port $net metal3 [expr {($outedge + $inedge) / 2.0}] [expr {$side * [dict get $plan below]}]
}

# SHIELDS

# A vss strap of metal2 on every cell edge, between the pins or verticals
# of the two cells that meet there.
proc ring::straps {plan} {
    set width [dict get $plan width]
    set reach [expr {[dict get [dict get $plan tracks] out] + [rules::get via1] / 2.0 + [rules::get via1_end]}]
    # the end straps also hold the stand-ins at the ends of the row
    set ends [expr {max($reach, [dict get $plan above] + [rules::get via2] / 2.0 + [rules::get via2_m2_end])}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$k * $width}]
        set y [expr {$k % 8 ? $reach : $ends}]
        draw::vwire m2 $x -$y $y [rules::get m2_width]
        draw::via1 $x 0.0
    }
}

# At each end of the row a link lands on the pins that, inside the row,
# the other link of the edge would pass: pins and a track tied to the end
# strap stand in for the other cell and link, so the end links couple as
# the others do.
proc ring::end_dummies {plan} {
    variable clearance
    lassign $cell::input_inset inner outer
    set width [dict get $plan width]
    set last [expr {8 * $width}]
    set tracks [dict get $plan tracks]
    set reach [expr {[rules::get via2] / 2.0 + [rules::get via2_m2_end]}]
    set long [expr {$outer + $clearance + 1.0}]
    foreach side {1 -1} {
        # edge, direction out of the row, the track of the missing link
        foreach {edge outward zone} [list 0.0 -1 below $last 1 above] {
            set y [dict get $plan $zone]
            if {$zone eq "below"} {
                hpiece $side $y [expr {$edge + $outward * $long}] [expr {$edge - $outward * $outer}]
            } else {
                # a link running left lands from the lower track by a step
                set turn [expr {$edge + $outward * ($outer + $clearance)}]
                hpiece $side $y $turn [expr {$edge - $outward * $outer}]
                vpiece $side $turn $y [dict get $plan below]
                hpiece $side [dict get $plan below] $turn [expr {$edge + $outward * $long}]
            }
            draw::via2 $edge [expr {$side * $y}]
            set tip [dict get $plan [expr {$zone eq "below" ? "above" : "below"}]]
            foreach inset [list $inner $outer] name {in aux} {
                set x [expr {$edge + $outward * $inset}]
                set via [dict get $tracks $name]
                set end [expr {$tip > $via ? $tip + $reach : $tip - $reach}]
                draw::vwire m2 $x [expr {$side * $via}] [expr {$side * $end}] [rules::get m2_pin]
                draw::via1 $x [expr {$side * $via}]
                draw::hwire m1 [expr {$side * $via}] $x [expr {$edge + $outward * [dict get $plan gates $name]}] [rules::get track_width]
            }
            # tied to the strap across the top of the pins
            set tie [dict get $tracks [expr {$tip > [dict get $tracks aux] ? "aux" : "in"}]]
            draw::hwire m2 [expr {$side * $tie}] $edge [expr {$edge + $outward * $outer}] [rules::get m2_width]
        }
    }
    list [expr {-$long}] [expr {$last + $long}]
}

# ENDS

# Joins of the two halves' supply and bias lines, left of cell 0.
proc ring::draw_joins {plan} {
    variable joins
    set track [rules::get track_width]
    foreach x $joins {level name} {tap vdd pcp vbp pcn vbn} {
        set x [expr {-$x}]
        set y [dict get $plan $level]
        foreach side {1 -1} {
            draw::hwire m1 [expr {$side * $y}] $x 0.0 [expr {$level eq "tap" ? [rules::get rail_height] : $track}]
            draw::via1 $x [expr {$side * $y}]
        }
        draw::vwire m2 $x [expr {-$y}] $y [rules::get m2_width]
        draw::port $name metal2 $x 0.0
    }
}

# The inverter that makes enable_b: a PMOS over an NMOS with one gate, in
# the upper half's rows, left of the joins. Returns its left edge.
proc ring::draw_enable {plan devices right} {
    set p [cell::device $devices enable_p]
    set n [cell::device $devices enable_n]
    if {[dict get $p l] != [dict get $n l]} {
        error "the enable inverter's devices differ in length"
    }
    set l [dict get $p l]
    set edge [expr {[rules::get diff_surround] + [rules::get contact] + [rules::get gate_contact]}]
    set x0 [rules::snap [expr {$right - 2 * $edge - $l}]]
    set g1 [expr {$x0 + $edge}]
    set g2 [expr {$g1 + $l}]
    set source [expr {$x0 + [rules::get diff_surround] + [rules::get contact] / 2.0}]
    set drain [expr {$right - [rules::get diff_surround] - [rules::get contact] / 2.0}]
    set pedge [dict get $plan pedge]
    set nedge [dict get $plan nedge]
    set pw [dict get $p w]
    set nw [dict get $n w]
    set surround [rules::get diff_surround]
    set tracks [dict get $plan tracks]

    draw::rect pdiff $x0 $pedge $right [expr {$pedge + $pw}]
    draw::rect ndiff $x0 [expr {$nedge - $nw}] $right $nedge
    draw::rect poly $g1 [expr {$nedge - $nw - [rules::get gate_extension]}] $g2 [expr {$pedge + $pw + [rules::get gate_extension]}]
    foreach x [list $source $drain] {
        draw::diff_contacts pdc $x [expr {$pedge + $surround}] [expr {$pedge + $pw - $surround}]
        draw::diff_contacts ndc $x [expr {$nedge - $nw + $surround}] [expr {$nedge - $surround}]
    }
    draw::vwire li $source $pedge [dict get $plan tap] [rules::get li_width]
    draw::vwire li $source 0.0 $nedge [rules::get li_width]
    draw::vwire li $drain [expr {$nedge - $nw + $surround}] [expr {$pedge + $pw - $surround}] [rules::get li_width]
    draw::mcon $drain [dict get $tracks enb]

    # the gate is contacted left of the drain strap and taken down to the
    # lower half's enable track
    set gate [rules::snap [expr {min(($g1 + $g2) / 2.0, $drain - [rules::get li_width] - [rules::get li_space])}]]
    set y [dict get $tracks aux]
    draw::poly_contact $gate $y
    draw::mcon $gate $y
    set column [expr {$x0 - 0.4}]
    draw::hwire m1 $y $column $gate [rules::get track_width]
    draw::via1 $column $y
    draw::via1 $column [expr {-[dict get $tracks enb]}]
    draw::vwire m2 $column [expr {-[dict get $tracks enb]}] $y [rules::get m2_width]
    draw::hwire m1 [expr {-[dict get $tracks enb]}] $column 0.0 [rules::get track_width]
    draw::hwire m1 [dict get $tracks enb] $drain 0.0 [rules::get track_width]
    draw::port enable metal2 $column 0.0
    expr {$column - 0.4}
}

# BUILD

proc ring::build {netlist} {
    variable clearance
    variable joins
    variable enable_gap
    set plan [cell::build build/netlists/delay_cell.spice]
    lassign [netlist::read $netlist ring] ports devices
    set width [dict get $plan width]
    set top [dict get $plan top]

    cellname create ring
    load ring
    box values 0 0 0 0

    # CELLS
    for {set k 0} {$k < 8} {incr k} {
        lassign [slot $plan $k] x mirrored index
        box values [draw::at $x] [draw::at -$top] [draw::at $x] [draw::at -$top]
        getcell delay_cell
        if {$mirrored} { sideways }
        identify x$index
    }

    # LINKS
    # cells 1 to 7 take the complement of the cell before on their true
    # inputs, and cell 0 takes cell 7 straight, which closes the twist
    set draw::mirror 1
    for {set cell 0} {$cell < 8} {incr cell} {
        set next [expr {($cell + 1) % 8}]
        if {$next == 0} {
            link $plan p$cell $cell $next p
            link $plan n$cell $cell $next n
        } else {
            link $plan n$cell $cell $next p
            link $plan p$cell $cell $next n
        }
    }
    straps $plan
    lassign [end_dummies $plan] leftmost rightmost

    # LEFT END
    draw_joins $plan
    set right [expr {-[lindex $joins end] - $enable_gap}]
    set left [draw_enable $plan $devices $right]
    set margin [rules::get well_pdiff]
    foreach side {1 -1} {
        set draw::mirror $side
        draw::tap_row nsd nsc $left 0.0 [dict get $plan tap]
        draw::rect nwell [expr {$left - $margin}] [dict get $plan well] 0.0 $top
    }
    set draw::mirror 1
    draw::tap_row psd psc $left 0.0 0.0

    # PORTS
    draw::port vdd metal1 [expr {$left + 0.1}] [dict get $plan tap]
    draw::port vss metal1 [expr {$left + 0.1}] 0.0
    set x1 [expr {$left - $margin}]
    set x2 [expr {$rightmost + [rules::get m3_wire] / 2.0}]
    property FIXED_BBOX "[draw::at $x1] [draw::at -$top] [draw::at $x2] [draw::at $top]"
    expr {($x2 - $x1) * 2 * $top}
}

if {[info exists argv0] && [file tail [info script]] eq "ring.tcl"} {
    units internal
    snap internal
    drc off
    set area [ring::build build/netlists/ring.spice]
    load ring
    file mkdir build/layout
    cd build/layout
    save delay_cell
    save ring
    gds write ring.gds
    puts [format "ring: %.0f um2 in its frame" $area]
    quit -noprompt
}
