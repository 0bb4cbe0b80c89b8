# Lengths are in um; draw::at converts them to Magic internal units of 5 nm.
namespace eval rules {
    variable values [dict create \
        grid               0.005 \
        contact            0.17 \
        contact_space      0.17 \
        diff_surround      0.06 \
        edge_contact       0.085 \
        gate_contact       0.06 \
        gate_extension     0.13 \
        diff_extension     0.25 \
        poly_diff_space    0.075 \
        poly_space         0.21 \
        poly_surround      0.05 \
        poly_surround_end  0.08 \
        polycont_ndiff     0.19 \
        polycont_pdiff     0.235 \
        poly_tap_space     0.055 \
        tap_surround       0.12 \
        tap_height         0.41 \
        well_pdiff         0.18 \
        well_ndiff         0.34 \
        well_tap           0.18 \
        li_width           0.17 \
        li_space           0.17 \
        li_surround        0.08 \
        mcon_space         0.19 \
        m1_surround        0.03 \
        m1_surround_end    0.06 \
        m1_width           0.14 \
        m1_space           0.14 \
        track_width        0.26 \
        track_pitch        0.40 \
        rail_height        0.50 \
        via1               0.26 \
        via1_end           0.03 \
        via2               0.28 \
        via2_m2_end        0.05 \
        via2_m3            0.025 \
        via2_m3_end        0.05 \
        m2_width           0.14 \
        m2_pin             0.28 \
        m2_space           0.14 \
        m3_width           0.30 \
        m3_wire            0.33 \
        m3_space           0.30 \
    ]
}

proc rules::get {name} {
    variable values
    dict get $values $name
}

# round to the manufacturing grid
proc rules::snap {value} {
    set grid [get grid]
    expr {round($value / $grid) * $grid}
}

# NETLIST

namespace eval netlist {}

# Devices of one subcircuit of an xschem netlist, name -> dict
proc netlist::read {path subckt} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set lines {}
    foreach line [split [::read $channel] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    set inside 0
    set ports {}
    set devices [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {![string match x* $first] || ![regexp {sky130_fd_pr__([np])fet_01v8$} [lindex $words 5] -> kind]} {
            continue
        }
        set params [dict create nf 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^([A-Za-z]+)=([-0-9.eE]+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            }
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$path: device [lindex $words 0] has no $key"
            }
        }
        if {[dict get $params nf] != 1} {
            error "$path: device [lindex $words 0] has nf=[dict get $params nf], only single fingers are drawn"
        }
        dict set devices [string range [lindex $words 0] 2 end] [dict create kind $kind \
            d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4] \
            w [dict get $params w] l [dict get $params l]]
    }
    if {!$inside} {
        error "$path: no subcircuit $subckt"
    }
    list $ports $devices
}

# DRAWERS

namespace eval draw {
    variable mirror 1            ;# 1 or -1: the y axis of the half being drawn
}

proc draw::at {value} {
    expr {round($value / [rules::get grid])}
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable mirror
    set y1 [expr {$mirror * $y1}]
    set y2 [expr {$mirror * $y2}]
    box values [at [expr {min($x1,$x2)}]] [at [expr {min($y1,$y2)}]] \
        [at [expr {max($x1,$x2)}]] [at [expr {max($y1,$y2)}]]
    paint $layer
}

proc draw::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A column of diffusion contacts centred on x and spread over y1..y2 (the
# room for cuts), with the local interconnect strap over them.
proc draw::diff_contacts {type x y1 y2} {
    set size [rules::get contact]
    set pitch [expr {$size + [rules::get contact_space]}]
    set count [expr {int(($y2 - $y1 - $size) / $pitch + 1e-6) + 1}]
    if {$count < 1} {
        error "no room for a contact between $y1 and $y2 um"
    }
    set first [expr {($y1 + $y2) / 2.0 - ($count - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        square $type $x [rules::snap [expr {$first + $i * $pitch}]] $size
    }
    set half [expr {$size / 2.0}]
    set top [rules::snap [expr {$first + ($count - 1) * $pitch}]]
    rect li [expr {$x - $half}] [expr {$first - $half - [rules::get li_surround]}] \
        [expr {$x + $half}] [expr {$top + $half + [rules::get li_surround]}]
}

# A contact cut of the given size at x, y with a pad on the layer below
# and one on the layer above, each enclosure given as {along-x along-y}.
proc draw::stack {cut size below under above over x y} {
    set half [expr {$size / 2.0}]
    foreach layer [list $below $above] enclosure [list $under $over] {
        lassign $enclosure ex ey
        rect $layer [expr {$x - $half - $ex}] [expr {$y - $half - $ey}] \
            [expr {$x + $half + $ex}] [expr {$y + $half + $ey}]
    }
    square $cut $x $y $size
}

# a poly contact, the longer enclosures along y
proc draw::poly_contact {x y} {
    stack pc [rules::get contact] poly [list [rules::get poly_surround] [rules::get poly_surround_end]] \
        li [list 0 [rules::get li_surround]] $x $y
}

# an mcon, metal1 lengthened along x
proc draw::mcon {x y} {
    stack mcon [rules::get contact] li {0 0} \
        m1 [list [rules::get m1_surround_end] [rules::get m1_surround]] $x $y
}

# via1, metal1 lengthened along x and metal2 along y
proc draw::via1 {x y} {
    stack via1 [rules::get via1] m1 [list [rules::get via1_end] 0] m2 [list 0 [rules::get via1_end]] $x $y
}

# via2, metal2 lengthened along y and metal3 all round
proc draw::via2 {x y} {
    stack via2 [rules::get via2] m2 [list 0 [rules::get via2_m2_end]] \
        m3 [list [rules::get via2_m3_end] [rules::get via2_m3]] $x $y
}

proc draw::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# A tap row along y from x1 to x2: tap diffusion, a row of contacts, the
# local interconnect strip, mcons and the metal1 rail.
proc draw::tap_row {tap contact x1 x2 y} {
    set size [rules::get contact]
    set half [expr {$size / 2.0}]
    set pitch [expr {$size + [rules::get contact_space]}]
    rect $tap $x1 [expr {$y - [rules::get tap_height] / 2.0}] $x2 [expr {$y + [rules::get tap_height] / 2.0}]
    set room [expr {$x2 - $x1 - 2 * [rules::get tap_surround]}]
    set count [expr {int(($room - $size) / $pitch + 1e-6) + 1}]
    # the first is snapped once, so that every pitch stays whole when the
    # row's centre falls between grid points
    set first [rules::snap [expr {($x1 + $x2) / 2.0 - ($count - 1) * $pitch / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        square $contact [rules::snap [expr {$first + $i * $pitch}]] $y $size
    }
    rect li $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    set mpitch [expr {$size + [rules::get mcon_space]}]
    # half a spacing from each end, so that rows meeting end to end keep it
    set room [expr {$x2 - $x1 - [rules::get mcon_space]}]
    set count [expr {int(($room - $size) / $mpitch + 1e-6) + 1}]
    set first [rules::snap [expr {($x1 + $x2) / 2.0 - ($count - 1) * $mpitch / 2.0}]]
    for {set i 0} {$i < $count} {incr i} {
        square mcon [rules::snap [expr {$first + $i * $mpitch}]] $y $size
    }
    hwire m1 $y $x1 $x2 [rules::get rail_height]
}

proc draw::port {name layer x y} {
    variable mirror
    set y [expr {$mirror * $y}]
    box values [at [expr {$x - 0.05}]] [at [expr {$y - 0.05}]] [at [expr {$x + 0.05}]] [at [expr {$y + 0.05}]]
    label $name c $layer
    uplevel #0 {port make}
}
