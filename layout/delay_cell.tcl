source layout/rules.tcl

# The cell is two mirrored halves about the vss rail, outp's above and
# outn's below. Each half is one row of PMOS over one row of NMOS, every
# stage a starving device and a switch on one strip of diffusion, and the
# switch gates run straight across both rows as in a standard cell.
namespace eval cell {
    variable order {c0 g1 v1 g2 c1 g3 v2 g4 c2 g5 v3 g6 c3 g7 c4}
    # gate column: kind, stage, side a narrower starving gate keeps to
    variable gates {
        g1 {starving main right}
        g2 {switch main -}
        g3 {switch aux -}
        g4 {starving aux left}
        g5 {starving latch right}
        g6 {switch latch -}
        g7 {single - -}
    }
    variable input_inset {0.40 0.82}  ;# inp and auxp pins from the input edge
    variable output_inset {0.80 1.50} ;# outp and outn verticals from the output edge
}

# DEVICES

# Device names of one gate column of half h (p or n), PMOS then NMOS.
proc cell::pair {gate h} {
    variable gates
    lassign [dict get $gates $gate] kind stage
    switch $kind {
        starving { return [list ${stage}${h}_ps ${stage}${h}_ns] }
        switch   { return [list ${stage}${h}_pw ${stage}${h}_nw] }
        single   { return [expr {$h eq "p" ? {dummy_p clamp_p} : {clamp_n dummy_n}}] }
    }
}

proc cell::device {devices name} {
    if {![dict exists $devices $name]} {
        error "the delay cell netlist has no device M$name"
    }
    dict get $devices $name
}

# PLAN

# Column x ranges, poly x ranges per row and half, and the heights of
# every level, all from the netlist sizes.
proc cell::plan {devices} {
    variable order
    variable gates

    # widths of gate columns, over both halves and rows
    set widths [dict create]
    foreach gate [dict keys $gates] {
        set width 0
        foreach h {p n} {
            lassign [pair $gate $h] pname nname
            set pl [dict get [device $devices $pname] l]
            set nl [dict get [device $devices $nname] l]
            if {[lindex [dict get $gates $gate] 0] eq "switch" && $pl != $nl} {
                error "switches M$pname and M$nname share a gate but differ in length"
            }
            foreach which {p n} {
                set name [expr {$which eq "p" ? $pname : $nname}]
                if {[dict get [device $devices $name] kind] ne $which} {
                    error "M$name is not a [expr {$which eq "p" ? "PMOS" : "NMOS"}]"
                }
            }
            set width [expr {max($width, $pl, $nl)}]
        }
        dict set widths $gate $width
    }

    # columns left to right; a column between gates of unequal widths
    # leaves room for the jog
    set uneven [rules::snap [expr {[rules::get diff_extension] + [rules::get poly_diff_space]}]]
    set contact [expr {2 * [rules::get gate_contact] + [rules::get contact]}]
    set edge [expr {[rules::get edge_contact] + [rules::get contact] + [rules::get gate_contact]}]
    set x 0.0
    set columns [dict create]
    foreach name $order {
        if {[dict exists $widths $name]} {
            set width [dict get $widths $name]
        } elseif {$name in {c0 c4}} {
            set width $edge
        } else {
            set index [lsearch $order $name]
            set left [lindex $order [expr {$index - 1}]]
            set right [lindex $order [expr {$index + 1}]]
            set even 1
            foreach h {p n} {
                foreach row {0 1} {
                    set a [dict get [device $devices [lindex [pair $left $h] $row]] w]
                    set b [dict get [device $devices [lindex [pair $right $h] $row]] w]
                    if {$a != $b} { set even 0 }
                }
            }
            if {[string index $name 0] eq "c"} {
                set width [expr {$even ? $contact : $uneven}]
            } else {
                set width [expr {$even ? [rules::get diff_extension] : $uneven}]
            }
        }
        dict set columns $name [list $x [rules::snap [expr {$x + $width}]]]
        set x [rules::snap [expr {$x + $width}]]
    }
    set cellwidth $x

    # poly ranges of every gate, per half and row
    set polys [dict create]
    foreach gate [dict keys $gates] {
        lassign [dict get $columns $gate] x1 x2
        set side [lindex [dict get $gates $gate] 2]
        foreach h {p n} {
            foreach row {p n} name [pair $gate $h] {
                set l [dict get [device $devices $name] l]
                if {$side eq "left"} {
                    dict set polys $h,$row,$gate [list $x1 [rules::snap [expr {$x1 + $l}]]]
                } elseif {$side eq "right"} {
                    dict set polys $h,$row,$gate [list [rules::snap [expr {$x2 - $l}]] $x2]
                } else {
                    dict set polys $h,$row,$gate [list $x1 [rules::snap [expr {$x1 + $l}]]]
                }
            }
        }
    }

    # LEVELS
    # u runs from the vss rail outwards; both halves use the same levels
    set wmax [dict create p 0 n 0 ps 0 ns 0]
    foreach gate [dict keys $gates] {
        foreach h {p n} {
            foreach row {p n} name [pair $gate $h] {
                set w [dict get [device $devices $name] w]
                dict set wmax $row [expr {max([dict get $wmax $row], $w)}]
                if {[lindex [dict get $gates $gate] 0] eq "starving"} {
                    dict set wmax ${row}s [expr {max([dict get $wmax ${row}s], $w)}]
                }
            }
        }
    }
    set half [expr {[rules::get contact] / 2.0}]
    set track [expr {[rules::get track_width] / 2.0}]
    set rail [expr {[rules::get rail_height] / 2.0}]
    set pcn [rules::snap [expr {max($rail + [rules::get m1_space] + $track,
        [rules::get tap_height] / 2.0 + [rules::get polycont_pdiff] + $half)}]]
    set nedge [rules::snap [expr {$pcn + $half + [rules::get polycont_ndiff] + [dict get $wmax ns]}]]
    set pitch [rules::get track_pitch]
    set first [rules::snap [expr {$nedge + [rules::get polycont_ndiff] + $half}]]
    set tracks {}
    for {set k 0} {$k < 5} {incr k} { lappend tracks [rules::snap [expr {$first + $k * $pitch}]] }

    # the fourth track holds the clamp contact, under the edge contact's
    # strap and, in the upper half, under the dummy's gate
    set strap [expr {[rules::get li_surround] - [rules::get diff_surround]}]
    set pad [expr {$half + [rules::get poly_surround_end]}]
    set pedge [rules::snap [expr {max([lindex $tracks 4] + [rules::get polycont_pdiff] + $half,
        [lindex $tracks 3] + $half + [rules::get li_surround] + [rules::get li_space] + $strap,
        [lindex $tracks 3] + $pad + [rules::get poly_space] + [rules::get gate_extension])}]]
    set pcp [rules::snap [expr {$pedge + [dict get $wmax ps] + [rules::get polycont_pdiff] + $half}]]
    set tap [rules::snap [expr {$pcp + $track + [rules::get m1_space] + $rail}]]
    set top [rules::snap [expr {$tap + [rules::get tap_height] / 2.0 + [rules::get well_tap]}]]
    set well [rules::snap [expr {($nedge + [rules::get well_ndiff] + $pedge - [rules::get well_pdiff]) / 2.0}]]
    if {$pedge - [rules::get well_pdiff] < $nedge + [rules::get well_ndiff]} {
        error "the channel is too low for the well edge"
    }

    # the ring's link tracks, one below the input pins' vias and one above
    # them, equally far, so that a pin reaching either track is as long.
    # They stand as far apart as the via1 of the cross track allows, where
    # a link taps the output vertical, to keep a link clear of the pins and
    # tracks of the other link at a cell edge.
    set centre [expr {([lindex $tracks 0] + [lindex $tracks 1]) / 2.0}]
    set above [rules::snap [expr {[lindex $tracks 4] - [rules::get via1] / 2.0 - [rules::get via2] / 2.0}]]
    set below [rules::snap [expr {2 * $centre - $above}]]

    dict create columns $columns polys $polys width $cellwidth top $top tap $tap \
        pcp $pcp pcn $pcn pedge $pedge nedge $nedge well $well \
        above $above below $below \
        tracks [dict create in [lindex $tracks 0] aux [lindex $tracks 1] out [lindex $tracks 2] \
            enb [lindex $tracks 3] cross [lindex $tracks 4]]
}

proc cell::centre {plan column} {
    lassign [dict get $plan columns $column] x1 x2
    expr {($x1 + $x2) / 2.0}
}

# x of the contact column; the edge contacts keep clear of a neighbour's
proc cell::contact_x {plan column} {
    set half [expr {[rules::get contact] / 2.0}]
    switch $column {
        c0 { return [rules::snap [expr {[rules::get edge_contact] + $half}]] }
        c4 { return [rules::snap [expr {[dict get $plan width] - [rules::get edge_contact] - $half}]] }
    }
    rules::snap [centre $plan $column]
}

# DIFFUSION

# One row of one half: gates left to right with the diffusion between them.
# A step in width sits one diffusion extension from the wider gate.
proc cell::draw_row {plan devices h row} {
    variable gates
    set type [expr {$row eq "p" ? "pdiff" : "ndiff"}]
    set segments {}
    foreach gate [dict keys $gates] {
        set name [lindex [pair $gate $h] [expr {$row eq "p" ? 0 : 1}]]
        lassign [dict get $plan polys $h,$row,$gate] x1 x2
        lappend segments [list $x1 $x2 [dict get [device $devices $name] w]]
    }
    set edge [expr {$row eq "p" ? [dict get $plan pedge] : [dict get $plan nedge]}]
    set sign [expr {$row eq "p" ? 1 : -1}]
    set strip [list apply {{type edge sign x1 x2 w} {
        draw::rect $type $x1 $edge $x2 [expr {$edge + $sign * $w}]
    }} $type $edge $sign]

    {*}$strip 0.0 [lindex $segments 0 0] [lindex $segments 0 2]
    set previous {}
    foreach segment $segments {
        lassign $segment x1 x2 w
        {*}$strip $x1 $x2 $w
        if {$previous ne {}} {
            lassign $previous p1 p2 pw
            if {$pw == $w} {
                {*}$strip $p2 $x1 $w
            } elseif {$pw > $w} {
                set step [expr {$p2 + [rules::get diff_extension]}]
                {*}$strip $p2 $step $pw
                {*}$strip $step $x1 $w
            } else {
                set step [expr {$x1 - [rules::get diff_extension]}]
                {*}$strip $p2 $step $pw
                {*}$strip $step $x1 $w
            }
        }
        set previous $segment
    }
    lassign [lindex $segments end] x1 x2 w
    {*}$strip $x2 [dict get $plan width] $w
}

# Contacts of a contact column in one row, in the narrower of its two strips.
proc cell::draw_contacts {plan devices h row column} {
    variable order
    set index [lsearch $order $column]
    set widths {}
    foreach neighbour [list [lindex $order [expr {$index - 1}]] [lindex $order [expr {$index + 1}]]] {
        if {$neighbour ne ""} {
            set name [lindex [pair $neighbour $h] [expr {$row eq "p" ? 0 : 1}]]
            lappend widths [dict get [device $devices $name] w]
        }
    }
    set w [tcl::mathfunc::min {*}$widths]
    set surround [rules::get diff_surround]
    if {$row eq "p"} {
        set edge [dict get $plan pedge]
        draw::diff_contacts pdc [contact_x $plan $column] [expr {$edge + $surround}] [expr {$edge + $w - $surround}]
        return [list $edge [expr {$edge + $w}]]
    }
    set edge [dict get $plan nedge]
    draw::diff_contacts ndc [contact_x $plan $column] [expr {$edge - $w + $surround}] [expr {$edge - $surround}]
    list [expr {$edge - $w}] $edge
}

# HALF

proc cell::draw_half {plan devices h} {
    variable gates
    variable input_inset
    variable output_inset
    set width [dict get $plan width]
    set pedge [dict get $plan pedge]
    set nedge [dict get $plan nedge]
    set tracks [dict get $plan tracks]
    set extension [rules::get gate_extension]
    set pad [expr {[rules::get contact] / 2.0 + [rules::get poly_surround_end]}]
    set lihalf [expr {[rules::get li_width] / 2.0}]
    set clear [expr {[rules::get li_width] + [rules::get li_space]}]

    draw_row $plan $devices $h p
    draw_row $plan $devices $h n

    # source and output contacts with their straps
    foreach column {c0 c2 c4} {
        set x [contact_x $plan $column]
        lassign [draw_contacts $plan $devices $h p $column] low high
        draw::vwire li $x $low [dict get $plan tap] [rules::get li_width]
        lassign [draw_contacts $plan $devices $h n $column] low high
        draw::vwire li $x 0.0 $high [rules::get li_width]
    }
    foreach column {c1 c3} {
        set x [contact_x $plan $column]
        lassign [draw_contacts $plan $devices $h p $column] low phigh
        lassign [draw_contacts $plan $devices $h n $column] nlow high
        draw::vwire li $x [expr {$nlow + [rules::get diff_surround]}] [expr {$phigh - [rules::get diff_surround]}] [rules::get li_width]
        draw::mcon $x [dict get $tracks out]
    }

    # switch gates cross both rows; their contacts sit in the channel,
    # moved off the output strap beside them
    foreach {gate name column direction} {g2 in c1 -1 g3 aux c1 1 g6 cross c3 -1} {
        lassign [pair $gate $h] pname nname
        lassign [dict get $plan polys $h,p,$gate] x1 x2
        set low [expr {$nedge - [dict get [device $devices $nname] w] - $extension}]
        set high [expr {$pedge + [dict get [device $devices $pname] w] + $extension}]
        draw::rect poly $x1 $low $x2 $high
        set strap [contact_x $plan $column]
        set x [expr {($x1 + $x2) / 2.0}]
        if {$direction < 0} {
            set x [rules::snap [expr {min($x, $strap - $clear)}]]
        } else {
            set x [rules::snap [expr {max($x, $strap + $clear)}]]
        }
        draw::poly_contact $x [dict get $tracks $name]
        draw::mcon $x [dict get $tracks $name]
        dict set contacts $gate $x
    }

    # starving gates reach their bias lines beyond the rows
    foreach gate {g1 g4 g5} {
        lassign [pair $gate $h] pname nname
        lassign [dict get $plan polys $h,p,$gate] x1 x2
        draw::rect poly $x1 [expr {$pedge - $extension}] $x2 [expr {[dict get $plan pcp] + $pad}]
        set x [rules::snap [expr {($x1 + $x2) / 2.0}]]
        draw::poly_contact $x [dict get $plan pcp]
        draw::mcon $x [dict get $plan pcp]
        lassign [dict get $plan polys $h,n,$gate] x1 x2
        draw::rect poly $x1 [expr {[dict get $plan pcn] - $pad}] $x2 [expr {$nedge + $extension}]
        set x [rules::snap [expr {($x1 + $x2) / 2.0}]]
        draw::poly_contact $x [dict get $plan pcn]
        draw::mcon $x [dict get $plan pcn]
    }

    # the clamp and its dummy: the clamp gate is contacted in the channel,
    # the dummy gate on its own rail side, both beside the edge contact
    # and drawn to the edge, where they meet the neighbour's of the same net
    lassign [pair g7 $h] pname nname
    set x4 [contact_x $plan c4]
    lassign [dict get $plan polys $h,p,g7] x1 x2
    set pw [dict get [device $devices $pname] w]
    set nw [dict get [device $devices $nname] w]
    set enb [dict get $tracks enb]
    if {$h eq "p"} {
        set tie [rules::snap [expr {$pedge + $pw + [rules::get polycont_pdiff] + [rules::get contact] / 2.0}]]
        draw::rect poly $x1 [expr {$pedge - $extension}] $x2 [expr {$tie + $pad}]
        draw::rect poly $x1 [expr {$tie - $pad}] $width [expr {$tie + $pad}]
        draw::poly_contact $x4 $tie
        draw::rect poly $x1 [expr {$nedge - $nw - $extension}] $x2 [expr {$enb + $pad}]
    } else {
        set tie [rules::snap [expr {$nedge - $nw - [rules::get polycont_ndiff] - [rules::get contact] / 2.0}]]
        draw::rect poly $x1 [expr {$tie - $pad}] $x2 [expr {$nedge + $extension}]
        draw::rect poly $x1 [expr {$tie - $pad}] $width [expr {$tie + $pad}]
        draw::poly_contact $x4 $tie
        draw::rect poly $x1 [expr {$enb - $pad}] $x2 [expr {$pedge + $pw + $extension}]
    }
    # the clamp's mcon keeps half a spacing from the edge, where the
    # neighbour's meets it
    set xc [rules::snap [expr {$width - [rules::get mcon_space] / 2.0 - [rules::get contact] / 2.0}]]
    draw::rect poly $x1 [expr {$enb - $pad}] $width [expr {$enb + $pad}]
    draw::poly_contact $xc $enb
    draw::mcon $xc $enb

    # TRACKS
    set track [rules::get track_width]
    lassign $input_inset inner outer
    lassign $output_inset near far
    set right [expr {$h eq "p" ? $width - $near : $width - $far}]
    set cross [expr {$h eq "p" ? $width - $far : $width - $near}]
    draw::hwire m1 $enb 0.0 $width $track
    draw::hwire m1 [dict get $tracks in] $inner [dict get $contacts g2] $track
    draw::hwire m1 [dict get $tracks aux] $outer [dict get $contacts g3] $track
    draw::hwire m1 [dict get $tracks out] [contact_x $plan c1] [expr {max([contact_x $plan c3], $right)}] $track
    draw::hwire m1 [dict get $tracks cross] [expr {min($cross, [dict get $contacts g6])}] [expr {max($cross, [dict get $contacts g6])}] $track

    # input pins; the ring takes each on to the track its link lands on
    foreach x [list $inner $outer] name {in aux} {
        draw::via1 $x [dict get $tracks $name]
    }
    draw::via1 $right [dict get $tracks out]
    draw::via1 $cross [dict get $tracks cross]

    # RAILS
    draw::tap_row nsd nsc 0.0 $width [dict get $plan tap]
    draw::hwire m1 [dict get $plan pcp] 0.0 $width $track
    draw::hwire m1 [dict get $plan pcn] 0.0 $width $track
    # the well reaches past the cell edges, where a neighbour's well meets it
    set margin [rules::get well_pdiff]
    draw::rect nwell -$margin [dict get $plan well] [expr {$width + $margin}] [dict get $plan top]
    return $contacts
}

# CELL

proc cell::build {netlist} {
    variable input_inset
    variable output_inset
    lassign [netlist::read $netlist delay_cell] ports devices
    set plan [plan $devices]
    set width [dict get $plan width]
    set tracks [dict get $plan tracks]

    cellname create delay_cell
    load delay_cell
    foreach h {p n} mirror {1 -1} {
        set draw::mirror $mirror
        set contacts [draw_half $plan $devices $h]
    }
    # where the input tracks end, for the ring's stand-ins at its ends
    dict set plan gates [dict create in [dict get $contacts g2] aux [dict get $contacts g3]]
    set draw::mirror 1
    draw::tap_row psd psc 0.0 $width 0.0

    # output verticals, each joining its own output track to the other
    # half's cross-coupled gate. Both run the same length, from cross
    # track to cross track, so that a link leaving a neighbour crosses the
    # true and the complement alike.
    lassign $output_inset near far
    set reach [expr {[dict get $tracks cross] + [rules::get via1] / 2.0 + [rules::get via1_end]}]
    foreach inset [list $near $far] {
        draw::vwire m2 [expr {$width - $inset}] -$reach $reach [rules::get m2_width]
    }

    # PORTS
    set edge 0.1
    foreach h {p n} mirror {1 -1} {
        set draw::mirror $mirror
        draw::port vdd metal1 $edge [dict get $plan tap]
        draw::port vbp metal1 $edge [dict get $plan pcp]
        draw::port vbn metal1 $edge [dict get $plan pcn]
        draw::port [expr {$h eq "p" ? "enb" : "en"}] metal1 $edge [dict get $tracks enb]
        draw::port in$h metal2 [lindex $input_inset 0] [dict get $tracks in]
        draw::port aux$h metal2 [lindex $input_inset 1] [dict get $tracks aux]
    }
    set draw::mirror 1
    draw::port vss metal1 $edge 0.0
    draw::port outp metal2 [expr {$width - $near}] 0.0
    draw::port outn metal2 [expr {$width - $far}] 0.0

    set top [dict get $plan top]
    property FIXED_BBOX "0 [draw::at -$top] [draw::at $width] [draw::at $top]"
    dict set plan ports $ports
    return $plan
}

if {[info exists argv0] && [file tail [info script]] eq "delay_cell.tcl" && ![info exists ::ring_build]} {
    units internal
    snap internal
    drc off
    set plan [cell::build build/netlists/delay_cell.spice]
    load delay_cell
    file mkdir build/layout
    cd build/layout
    save delay_cell
    gds write delay_cell.gds
    puts [format "delay_cell: %.3f x %.3f um" [dict get $plan width] [expr {2 * [dict get $plan top]}]]
    quit -noprompt
}
