set ::ring_build 1
source layout/delay_cell.tcl

# The eight cells fold into two rows, 0 to 3 left to right on top and 7 to 4
# below, so every cell drives a neighbour and the wrap from 7 to 0 stays short.
namespace eval ring {
    variable gap 200             ;# between cells in a row, for the nwell spacing
    variable rowgap 200
    variable stub 120            ;# spacing of the end verticals
    variable order {{0 1 2 3} {7 6 5 4}}
}

proc ring::extend {y x1 x2} {
    columns::hwire $y [expr {min($x1,$x2) - 32}] [expr {max($x1,$x2) + 32}]
}

# a metal2 vertical at x joining metal1 points {x y} through short extensions
proc ring::join {x points} {
    set ys {}
    foreach point $points {
        lassign $point px py
        extend $py $px $x
        columns::via1 $x $py
        lappend ys $py
    }
    columns::vwire $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# via2 with its metal2 pad run along y and a metal3 pad all round
proc ring::via2 {x y} {
    columns::paint_box via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    columns::paint_box metal2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
    columns::paint_box metal3 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
}

# a metal3 wire at y landing on the metal2 pins at xs
proc ring::metal3_link {y xs} {
    foreach x $xs { via2 $x $y }
    columns::paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 33}] [expr {$y - 30}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 33}] [expr {$y + 30}]
}

proc ring::ytrack {tracks base channel net} {
    expr {$base + [dict get $tracks $channel,$net]}
}

# any track of a net, for cells where it lives in one channel only
proc ring::anytrack {tracks base net} {
    foreach channel {B A C} {
        if {[dict exists $tracks $channel,$net]} { return [ytrack $tracks $base $channel $net] }
    }
    error "no track for $net"
}

proc ring::label_at {net layer x y} {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $net c $layer
    port make
}

proc ring::build {netlist} {
    variable gap
    variable rowgap
    variable stub
    variable order

    set cell [delay_cell_build $netlist]
    set enable [columns::build ring_enable $netlist \
        [list [dict create p Menable_p n Menable_n] [dict create riser enable_b]] \
        ring {vdd vss enable enable_b} {vdd vss enable enable_b}]
    set width [dict get $cell width]
    set height [dict get $cell height]
    set tracks [dict get $cell tracks]
    set rail(vdd) [expr {([lindex [dict get $cell vddrail] 0] + [lindex [dict get $cell vddrail] 1]) / 2}]
    set rail(vss) [expr {([lindex [dict get $cell vssrail] 0] + [lindex [dict get $cell vssrail] 1]) / 2}]

    cellname create ring
    load ring

    # CELLS
    set left [expr {12 * $stub + 200}]
    foreach row {0 1} {
        set base [expr {$row == 0 ? $height + $rowgap : 0}]
        foreach position {0 1 2 3} {
            set index [lindex $order $row $position]
            set x [expr {$left + $position * ($width + $gap)}]
            set origin($index) [list $x $base]
            box values $x $base $x $base
            getcell delay_cell
            identify x$index
        }
    }

    # SHARED NETS ALONG EACH ROW
    set right [expr {$left + 4 * $width + 3 * $gap}]
    foreach row {0 1} {
        set base [expr {$row == 0 ? $height + $rowgap : 0}]
        foreach net {vbp vbn en enb} {
            extend [ytrack $tracks $base B $net] $left $right
        }
        foreach net {vdd vss} {
            set y [expr {$base + $rail($net)}]
            box values $left [expr {$y - 60}] $right [expr {$y + 60}]
            paint metal1
        }
    }

    # PHASE LINKS
    # Each phase node is a metal3 wire over the P row, from the output pin
    # of its cell to the input pins of the next. Cells 1 to 7 take the
    # complement output of the cell before on their true inputs; cell 0
    # takes cell 7 straight, which closes the twist. Wires whose spans
    # meet in one cell take the other pair of slots.
    set pins [dict get $cell pins]
    set band [lrange [dict get $pins outp] 1 2]
    # four slots spread over the band; the two wires of one link are not neighbours
    set slotpitch [expr {(([lindex $band 1] - [lindex $band 0] - 120) / 3 / 10) * 10}]
    if {$slotpitch < 160} { error "the P row is too low for four metal3 slots" }
    set xr [expr {$right + $stub}]
    set xl [expr {$left - $stub}]
    # from, to, then row and slot pair for each row the link crosses
    set links {
        {0 1 {0 0}} {1 2 {0 1}} {2 3 {0 0}} {3 4 {0 1 1 1}}
        {4 5 {1 0}} {5 6 {1 1}} {6 7 {1 0}} {7 0 {1 1 0 1}}
    }
    foreach link $links {
        lassign $link from to slots
        if {$to == 0} {
            set wires {outp {inp auxp} outn {inn auxn}}
        } else {
            set wires {outn {inp auxp} outp {inn auxn}}
        }
        set k 0
        foreach {out inputs} $wires {
            set net [expr {$out eq "outp" ? "p$from" : "n$from"}]
            lassign $origin($from) fx fy
            lassign $origin($to) tx ty
            set frompoints [list [expr {$fx + [lindex [dict get $pins $out] 0]}]]
            set topoints {}
            foreach input $inputs { lappend topoints [expr {$tx + [lindex [dict get $pins $input] 0]}] }
            if {$fy == $ty} {
                set y [expr {$fy + [lindex $band 0] + 60 + (2 * $k + [lindex $slots 1]) * $slotpitch}]
                metal3_link $y [concat $frompoints $topoints]
                label_at $net metal3 [lindex $frompoints 0] $y
            } else {
                # between rows, down a metal2 vertical at the row end
                set xend [expr {$to == 4 ? $xr + $k * $stub : $xl - $k * $stub}]
                set y1 [expr {$fy + [lindex $band 0] + 60 + (2 * $k + [lindex $slots 1]) * $slotpitch}]
                set y2 [expr {$ty + [lindex $band 0] + 60 + (2 * $k + [lindex $slots 3]) * $slotpitch}]
                metal3_link $y1 [concat $frompoints [list $xend]]
                metal3_link $y2 [concat $topoints [list $xend]]
                columns::vwire $xend [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]
                label_at $net metal3 [lindex $frompoints 0] $y1
            }
            incr k
        }
    }

    # ENABLE INVERTER
    # above the top row at the left end, clear of every row track
    set ewidth [dict get $enable width]
    set etracks [dict get $enable tracks]
    set ebase [expr {2 * $height + 2 * $rowgap}]
    set ex [expr {$left - 11 * $stub - $ewidth}]
    box values $ex $ebase $ex $ebase
    getcell ring_enable
    identify xenable
    set eright [expr {$ex + $ewidth}]
    set erail(vdd) [expr {$ebase + ([lindex [dict get $enable vddrail] 0] + [lindex [dict get $enable vddrail] 1]) / 2}]
    set erail(vss) [expr {$ebase + ([lindex [dict get $enable vssrail] 0] + [lindex [dict get $enable vssrail] 1]) / 2}]

    # SHARED NETS BETWEEN ROWS
    set top [expr {$height + $rowgap}]
    set x [expr {$left - 3 * $stub}]
    foreach {net enet} {vbp "" vbn "" en enable enb enable_b vdd vdd vss vss} {
        if {$net in {vdd vss}} {
            set points [list [list $left [expr {$rail($net)}]] [list $left [expr {$top + $rail($net)}]] [list $eright $erail($net)]]
        } else {
            set points [list [list $left [ytrack $tracks 0 B $net]] [list $left [ytrack $tracks $top B $net]]]
            if {$enet ne ""} { lappend points [list $eright [anytrack $etracks $ebase $enet]] }
        }
        join $x $points
        set portname [expr {$net eq "en" ? "enable" : $net}]
        if {$net ne "enb"} { label_at $portname metal2 $x [lindex [lindex $points 0] 1] }
        set x [expr {$x - $stub}]
    }
    property FIXED_BBOX "$ex 0 [expr {$xr + 2 * $stub}] [expr {$ebase + [dict get $enable height]}]"
}

if {[info exists argv0] && [file tail [info script]] eq "ring.tcl"} {
    set columns::scratch build/layout/scratch/ring
    units internal
    snap internal
    drc off
    ring::build build/netlists/ring.spice
    load ring
    file mkdir build/layout
    cd build/layout
    save ring
    gds write ring.gds
    quit -noprompt
}
