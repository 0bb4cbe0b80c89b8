# All lengths are Magic internal units of 5 nm.
namespace eval columns {
    variable wire 40             ;# metal1 and metal2 wire width
    variable pitch 96            ;# track pitch
    variable cut 52              ;# via1 contact square
    variable padlong 64          ;# via1 pad along the wire
    variable colgap 90           ;# space between guard rings of two columns
    variable railh 160           ;# rail height
    variable edge 120            ;# margin at the left and right cell edges
    variable scratch build/layout/scratch
}

# NETLIST
proc columns::read_subckt {file name} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {[string match x* $first] && [regexp {sky130_fd_pr__([np])fet_01v8} [lindex $words 5] -> kind]} {
            set params [dict create nf 1]
            foreach word [lrange $words 6 end] {
                if {[regexp {^([A-Za-z]+)=([-0-9.eE]+)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                }
            }
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "device [lindex $words 0] in $file has no $key"
                }
            }
            lappend devices [dict create name [string range [lindex $words 0] 1 end] kind $kind \
                d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4] \
                w [dict get $params w] l [dict get $params l] nf [dict get $params nf]]
        }
    }
    if {!$inside} { error "no subcircuit $name in $file" }
    return [list $ports $devices]
}

# DEVICES
proc columns::rects_of {magfile layer} {
    set handle [open $magfile r]
    set found {}
    set current ""
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $found
}

proc columns::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

proc columns::groups {rects} {
    set groups {}
    foreach rect $rects {
        set merged [list $rect]
        set rest {}
        foreach group $groups {
            set hit 0
            foreach member $group {
                foreach new $merged {
                    if {[touch $member $new]} { set hit 1; break }
                }
                if {$hit} break
            }
            if {$hit} { set merged [concat $merged $group] } else { lappend rest $group }
        }
        set groups [concat $rest [list $merged]]
    }
    set boxes {}
    foreach group $groups {
        lassign [lindex $group 0] x1 y1 x2 y2
        foreach member $group {
            lassign $member a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
        lappend boxes [list $x1 $y1 $x2 $y2]
    }
    return $boxes
}

# One kit device in its own guard ring, with the ring's metal1 on the side that
# faces the rail and the gate contact on the side that faces channel B.
proc columns::make_device {device} {
    variable scratch
    set kind [dict get $device kind]
    if {[dict get $device nf] != 1} {
        error "device [dict get $device name]: only nf=1 is drawn"
    }
    if {$kind eq "p"} {
        set options {topc 0 botc 1 viagt 100 viagb 0}
    } else {
        set options {topc 1 botc 0 viagt 0 viagb 100}
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}fet_01v8 \
        w [dict get $device w] l [dict get $device l] nf 1 m 1 guard 1 \
        {*}$options viagr 0 viagl 0]
    file mkdir $scratch
    set magfile $scratch/$cell.mag
    load $cell
    if {![file exists $magfile]} {
        set here [pwd]
        cd $scratch
        save $cell
        cd $here
    }
    # getcell places by the generator's FIXED_BBOX property
    set handle [open $magfile r]
    set magtext [read $handle]
    close $handle
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $magtext -> fx1 fy1 fx2 fy2]} {
        error "device [dict get $device name]: $cell has no FIXED_BBOX"
    }
    set cellbox [list $fx1 $fy1 $fx2 $fy2]
    set metal [groups [rects_of $magfile metal1]]
    set well [rects_of $magfile nwell]
    set outline [groups [concat [rects_of $magfile pwell] $well [rects_of $magfile nsubdiff] [rects_of $magfile psubdiff]]]

    # classify metal1 groups
    set ringbox {}
    set gatebox {}
    set strips {}
    foreach box $metal {
        lassign $box x1 y1 x2 y2
        if {$x2 - $x1 > 300 && ($x1 < -150 && $x2 > 150) && $y2 - $y1 < 80} {
            if {$ringbox eq "" || abs($y1) > abs([lindex $ringbox 1])} { set ringbox $box }
        }
    }
    foreach box $metal {
        if {$box eq $ringbox} continue
        lassign $box x1 y1 x2 y2
        if {$x1 < 0 && $x2 > 0} { set gatebox $box } else { lappend strips $box }
    }
    if {$ringbox eq "" || $gatebox eq "" || [llength $strips] != 2} {
        error "device [dict get $device name]: unexpected metal1 in $cell"
    }
    set strips [lsort -integer -index 0 $strips]
    set bound [lindex [groups $outline] 0]
    return [dict create cell $cell ring $ringbox gate $gatebox cellbox $cellbox \
        left [lindex $strips 0] right [lindex $strips 1] bound $bound]
}

# DRAWING
proc columns::paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Both pads run along y: the 0.085 um enclosure then sits on the top and
# bottom sides, which keeps the pads narrow between close source and drain
# strips of short devices.
proc columns::via1 {x y} {
    variable cut
    variable padlong
    set half [expr {$cut / 2}]
    set long [expr {$padlong / 2}]
    paint_box via1 [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    paint_box metal1 [expr {$x-$half}] [expr {$y-$long}] [expr {$x+$half}] [expr {$y+$long}]
    paint_box metal2 [expr {$x-$half}] [expr {$y-$long}] [expr {$x+$half}] [expr {$y+$long}]
}

proc columns::vwire {x y1 y2} {
    variable wire
    set half [expr {$wire / 2}]
    paint_box metal2 [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
}

proc columns::hwire {y x1 x2} {
    variable wire
    set half [expr {$wire / 2}]
    paint_box metal1 $x1 [expr {$y-$half}] $x2 [expr {$y+$half}]
}

# Left edge packing of one channel: bus nets run the whole width, the rest
# share a track where their spans leave room. Tracks are listed bottom up.
proc columns::pack {channel nets spans bus width} {
    set items {}
    foreach net [lsort $nets] {
        if {$net in $bus} {
            set x1 0; set x2 $width
        } else {
            set xs [dict get $spans $channel,$net]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 32}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 32}]
        }
        lappend items [list $net $x1 $x2]
    }
    set tracks {}
    foreach item [lsort -integer -index 1 $items] {
        lassign $item net x1 x2
        set placed 0
        for {set i 0} {$i < [llength $tracks]} {incr i} {
            set track [lindex $tracks $i]
            if {[lindex $track 0] + 80 < $x1} {
                lset tracks $i [list $x2 [concat [lindex $track 1] [list $net]]]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend tracks [list $x2 [list $net]] }
    }
    set result {}
    foreach track $tracks { lappend result [lindex $track 1] }
    return $result
}

# CELL
# Every column holds at most one P and one N device with their gates on one x.
# The P row hangs from a vdd rail and the N row stands on a vss rail.
# Terminals rise on metal2 to metal1 tracks in three channels: A above the
# vdd rail (P sources and drains), B between the rows (gates) and C below
# the vss rail (N sources and drains). A net found in more than one channel,
# and every signal port, gets a metal2 riser column.
# plan: list of columns, each a dict with keys p and n (device names or "")
# or riser (a net name). Returns a dict of the drawn geometry for the level above.
proc columns::build {cellname netlist plan {subckt ""} {ports ""} {bus {vdd vss vbp vbn en enb}}} {
    variable pitch
    variable colgap
    variable railh
    variable edge

    if {$subckt eq ""} { set subckt $cellname }
    lassign [read_subckt $netlist $subckt] subports alldevices
    if {$ports eq ""} { set ports $subports }
    set devices {}
    foreach device $alldevices {
        foreach column $plan {
            foreach row {p n} {
                if {[dict exists $column $row] && [dict get $column $row] eq [dict get $device name]} {
                    lappend devices $device
                }
            }
        }
    }
    if {$subckt ne $cellname && [llength $devices] == 0} { error "plan of $cellname names no device of $subckt" }
    set bydevice [dict create]
    foreach device $devices { dict set bydevice [dict get $device name] $device }
    set placed {}
    foreach column $plan {
        foreach row {p n} {
            if {[dict exists $column $row] && [dict get $column $row] ne ""} {
                set name [dict get $column $row]
                if {![dict exists $bydevice $name]} { error "plan names $name, which $netlist lacks" }
                if {[dict get $bydevice $name kind] ne $row} { error "plan puts $name in the wrong row" }
                lappend placed $name
            }
        }
    }
    if {$subckt eq $cellname} {
        foreach device $alldevices {
            if {[dict get $device name] ni $placed} { error "plan leaves out device [dict get $device name]" }
        }
    }

    # device cells
    set geometry [dict create]
    foreach name $placed {
        dict set geometry $name [make_device [dict get $bydevice $name]]
    }

    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    # column x positions
    set x $edge
    set centers {}
    foreach column $plan {
        set half 0
        foreach row {p n} {
            if {[dict exists $column $row] && [dict get $column $row] ne ""} {
                lassign [dict get $geometry [dict get $column $row] bound] x1 y1 x2 y2
                set half [expr {max($half, max(-$x1, $x2))}]
            }
        }
        if {[dict exists $column riser]} { set half 60 }
        set center [expr {$x + $half}]
        lappend centers $center
        set x [expr {$center + $half + $colgap}]
    }
    set width [expr {$x - $colgap + $edge}]

    # rows: P devices hang from the vdd rail, N devices stand on the vss rail
    set prow 0
    set nrow 0
    foreach name $placed {
        set g [dict get $geometry $name]
        lassign [dict get $g bound] x1 y1 x2 y2
        if {[dict get $bydevice $name kind] eq "p"} {
            set prow [expr {max($prow, [lindex [dict get $g ring] 3] - $y1)}]
        } else {
            set nrow [expr {max($nrow, $y2 - [lindex [dict get $g ring] 1])}]
        }
    }

    # terminals: list of {net channel x y} with y the pad centre
    set terminals {}
    foreach column $plan center $centers {
        foreach row {p n} {
            if {![dict exists $column $row] || [dict get $column $row] eq ""} continue
            set name [dict get $column $row]
            set device [dict get $bydevice $name]
            set g [dict get $geometry $name]
            dict set g x $center
            dict set geometry $name $g
            foreach side {left right} net [list [dict get $device d] [dict get $device s]] {
                lassign [dict get $g $side] x1 y1 x2 y2
                set sx [expr {$center + ($x1 + $x2) / 2}]
                if {$row eq "p"} {
                    lappend terminals [list $net A $sx [list p $name $y2]]
                } else {
                    lappend terminals [list $net C $sx [list n $name $y1]]
                }
            }
            lassign [dict get $g gate] x1 y1 x2 y2
            set gx [expr {$center + ($x1 + $x2) / 2}]
            if {$row eq "p"} {
                lappend terminals [list [dict get $device g] B $gx [list p $name $y1]]
            } else {
                lappend terminals [list [dict get $device g] B $gx [list n $name $y2]]
            }
            if {[dict get $device b] ne [expr {$row eq "p" ? "vdd" : "vss"}]} {
                error "device $name: bulk [dict get $device b] is not the rail of its row"
            }
        }
    }

    # risers and pins
    set risers [dict create]
    foreach column $plan center $centers {
        if {[dict exists $column riser]} { dict set risers [dict get $column riser] $center }
    }

    # spans of every net in every channel; rails stand in for vdd in A and vss in C
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net channel tx
        if {($channel eq "A" && $net eq "vdd") || ($channel eq "C" && $net eq "vss")} continue
        dict lappend spans $channel,$net $tx
    }
    foreach net [dict keys $risers] {
        foreach channel {A B C} {
            if {[dict exists $spans $channel,$net]} { dict lappend spans $channel,$net [dict get $risers $net] }
        }
    }
    foreach key [dict keys $spans] {
        lassign [split $key ,] channel net
        set channels [lsearch -all -inline -glob [dict keys $spans] *,$net]
        if {[llength $channels] > 1 && ![dict exists $risers $net]} {
            error "net $net of $cellname lies in [llength $channels] channels and has no riser"
        }
        if {$net in $ports && $net ni $bus && ![dict exists $risers $net]} {
            error "port $net of $cellname has no pin column"
        }
    }
    foreach net $ports {
        if {$net in {vdd vss}} continue
        if {![llength [lsearch -all -glob [dict keys $spans] *,$net]]} { error "port $net of $cellname reaches no device" }
    }

    # channel B: nets gated only in the P row on top, only in the N row below
    set bgroups [dict create top {} middle {} bottom {}]
    foreach key [lsearch -all -inline -glob [dict keys $spans] B,*] {
        set net [lindex [split $key ,] 1]
        set rows {}
        foreach terminal $terminals {
            lassign $terminal tnet channel tx where
            if {$tnet eq $net && $channel eq "B"} { lappend rows [lindex $where 0] }
        }
        if {"p" in $rows && "n" in $rows} {
            dict lappend bgroups middle $net
        } elseif {"p" in $rows} {
            dict lappend bgroups top $net
        } else {
            dict lappend bgroups bottom $net
        }
    }

    set netsof [dict create A {} B {} C {}]
    foreach key [dict keys $spans] {
        lassign [split $key ,] channel net
        dict lappend netsof $channel $net
    }

    # vertical stack, bottom up: C, vss rail, N row, B, P row, vdd rail, A
    set tracky [dict create]
    set y $pitch
    foreach track [pack C [dict get $netsof C] $spans $bus $width] {
        foreach net $track { dict set tracky C,$net $y }
        incr y $pitch
    }
    set vssrail [list $y [expr {$y + $railh}]]
    set nbase [expr {$y + $railh - 46}]
    set y [expr {$nbase + $nrow + $pitch}]
    foreach group {bottom middle top} {
        foreach track [pack B [dict get $bgroups $group] $spans $bus $width] {
            foreach net $track { dict set tracky B,$net $y }
            incr y $pitch
        }
    }
    set ptop [expr {$y + $prow}]
    set vddrail [list [expr {$ptop - 46}] [expr {$ptop - 46 + $railh}]]
    set y [expr {[lindex $vddrail 1] + $pitch}]
    foreach track [pack A [dict get $netsof A] $spans $bus $width] {
        foreach net $track { dict set tracky A,$net $y }
        incr y $pitch
    }
    set height $y

    # place devices
    foreach name $placed {
        set g [dict get $geometry $name]
        if {[dict get $bydevice $name kind] eq "p"} {
            set dy [expr {$ptop - [lindex [dict get $g ring] 3]}]
        } else {
            set dy [expr {$nbase - [lindex [dict get $g ring] 1]}]
        }
        dict set g y $dy
        dict set geometry $name $g
        # getcell puts the lower left corner of FIXED_BBOX at the box
        lassign [dict get $g cellbox] bx1 by1
        box values [expr {[dict get $g x]+$bx1}] [expr {$dy+$by1}] [expr {[dict get $g x]+$bx1}] [expr {$dy+$by1}]
        getcell [dict get $g cell]
        identify $name
    }

    # nwell over the whole P row
    set wx1 {}; set wy1 {}; set wx2 {}; set wy2 {}
    foreach name $placed {
        if {[dict get $bydevice $name kind] ne "p"} continue
        set g [dict get $geometry $name]
        lassign [dict get $g bound] x1 y1 x2 y2
        lappend wx1 [expr {[dict get $g x]+$x1}]; lappend wx2 [expr {[dict get $g x]+$x2}]
        lappend wy1 [expr {[dict get $g y]+$y1}]; lappend wy2 [expr {[dict get $g y]+$y2}]
    }
    if {[llength $wx1]} {
        paint_box nwell [tcl::mathfunc::min {*}$wx1] [tcl::mathfunc::min {*}$wy1] [tcl::mathfunc::max {*}$wx2] [tcl::mathfunc::max {*}$wy2]
    }

    # rails
    paint_box metal1 0 [lindex $vssrail 0] $width [lindex $vssrail 1]
    paint_box metal1 0 [lindex $vddrail 0] $width [lindex $vddrail 1]
    set railmid(vdd) [expr {([lindex $vddrail 0] + [lindex $vddrail 1]) / 2}]
    set railmid(vss) [expr {([lindex $vssrail 0] + [lindex $vssrail 1]) / 2}]

    # terminal wires
    foreach terminal $terminals {
        lassign $terminal net channel tx where
        lassign $where row name edgey
        set g [dict get $geometry $name]
        set py [expr {[dict get $g y] + $edgey}]
        # the pad sits inside the strip or gate contact, at its end
        if {$channel eq "A"} {
            set pady [expr {$py - 32}]
        } elseif {$channel eq "C"} {
            set pady [expr {$py + 32}]
        } elseif {$row eq "p"} {
            set pady [expr {$py + 14}]
        } else {
            set pady [expr {$py - 14}]
        }
        via1 $tx $pady
        if {$channel eq "A" && $net eq "vdd"} {
            set ty $railmid(vdd)
        } elseif {$channel eq "C" && $net eq "vss"} {
            set ty $railmid(vss)
        } else {
            set ty [dict get $tracky $channel,$net]
        }
        vwire $tx $pady $ty
        via1 $tx $ty
    }

    # risers join the tracks of a net; a signal port's riser also runs up
    # through the P row so the level above can land on it anywhere there
    set pins [dict create]
    foreach net [dict keys $risers] {
        set rx [dict get $risers $net]
        set ys {}
        foreach channel {A B C} {
            if {[dict exists $tracky $channel,$net]} { lappend ys [dict get $tracky $channel,$net] }
        }
        if {$net in {vdd vss}} { lappend ys $railmid($net) }
        foreach ry $ys { via1 $rx $ry }
        if {$net in $ports && $net ni $bus} {
            lappend ys [expr {$ptop - 100}] [expr {[lindex $vddrail 0] - $prow + 100}]
            dict set pins $net [list $rx [expr {[lindex $vddrail 0] - $prow + 100}] [expr {$ptop - 100}]]
        }
        if {[llength $ys] < 2} { error "riser $net of $cellname joins one place only" }
        vwire $rx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    # tracks
    foreach key [dict keys $tracky] {
        lassign [split $key ,] channel net
        set ty [dict get $tracky $key]
        if {$net in $bus} {
            set x1 0
            set x2 $width
        } else {
            set xs [dict get $spans $key]
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 32}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 32}]
        }
        hwire $ty $x1 $x2
    }

    # port labels: bus nets on their track at the left edge, signal ports on their pin
    foreach net $ports {
        if {$net in {vdd vss}} {
            set lx 0
            set ly $railmid($net)
            set layer metal1
        } elseif {$net in $bus} {
            set lx 0
            set ly [dict get $tracky [lindex [lsearch -all -inline -glob [dict keys $tracky] *,$net] 0]]
            set layer metal1
        } else {
            lassign [dict get $pins $net] lx y1 y2
            set ly [expr {($y1 + $y2) / 2}]
            set layer metal2
        }
        box values [expr {$lx - 10}] [expr {$ly - 10}] [expr {$lx + 10}] [expr {$ly + 10}]
        label $net c $layer
        port make
    }

    property FIXED_BBOX "0 0 $width $height"
    return [dict create width $width height $height tracks $tracky pins $pins \
        vddrail $vddrail vssrail $vssrail ports $ports]
}
