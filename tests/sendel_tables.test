package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sendel
set tables [file join $root build tables]
set scratch [file join $root build tests]
file mkdir $scratch

# SECOND SIMULATION

# One device at one bias, run apart from the tables: the drain current and
# a central difference of it at the operating point, the gate capacitance
# from the gate's AC current and the drain capacitance from the drain's.
proc direct {device length vgs} {
    set model [dict get [sendel::kit::device $device] model]
    set sign [dict get [sendel::kit::device $device] sign]
    set step 0.005
    set gate [expr {$sign * $vgs}]
    set drain [expr {$sign * 0.9}]
    set folder [file join $::scratch direct_$device]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list "* second simulation of one table point" \
        ".lib [sendel::kit::library sky130A] tt" ".temp 27" \
        "vg g 0 dc $gate ac 1" "vd d 0 dc $drain ac 0" \
        "xm1 d g 0 0 $model W=1 L=$length nf=1 [sendel::kit::junctions 1]" \
        .control "set num_threads=1" \
        op "print i(vd)" \
        "alter vg dc = [expr {$gate + $step}]" op "print i(vd)" \
        "alter vg dc = [expr {$gate - $step}]" op "print i(vd)" \
        "alter vg dc = $gate" "ac lin 1 1e6 1e6" "print imag(i(vg))" \
        "alter vg ac = 0" "alter vd ac = 1" "ac lin 1 1e6 1e6" "print imag(i(vd))" \
        .endc .end] \n]
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $here
    set numbers {}
    foreach {- number} [regexp -all -inline -line {^\S+ = (\S+)$} $output] {
        lappend numbers $number
    }
    if {[llength $numbers] != 5} {
        error "the direct run printed [llength $numbers] values, not 5:\n$output"
    }
    lassign $numbers current up down gateCurrent drainCurrent
    set omega [expr {2 * acos(-1) * 1e6}]
    set current [expr {abs($current)}]
    dict create \
        id_w [expr {$current * 1e6}] \
        gm_id [expr {abs($up - $down) / (2 * $step) / $current}] \
        cgg_w [expr {abs($gateCurrent) / $omega * 1e15}] \
        cdd_w [expr {abs($drainCurrent) / $omega * 1e15}]
}

# relative difference of the table against the direct run, per quantity
proc compare {device length vgs} {
    set table [sendel::table::read [file join $::tables [sendel::kit::table_name $device tt 27]]]
    set result {}
    dict for {quantity value} [direct $device $length $vgs] {
        set tabulated [sendel::table::value $table $quantity $length $vgs]
        dict set result $quantity [expr {abs($tabulated / $value - 1)}]
    }
    return $result
}

proc within {differences limits} {
    set wide {}
    dict for {quantity limit} $limits {
        if {[dict get $differences $quantity] > $limit} {
            lappend wide $quantity [format %.3f [dict get $differences $quantity]]
        }
    }
    return $wide
}

test sendel_tables-1.1 {the nfet table at tt, 27 C agrees with a direct run} -body {
    within [compare nfet_01v8 1 0.8] {id_w 0.02 gm_id 0.03 cgg_w 0.05 cdd_w 0.1}
} -result {}

test sendel_tables-1.2 {the pfet table at tt, 27 C agrees with a direct run} -body {
    within [compare pfet_01v8 1 1.2] {id_w 0.02 gm_id 0.03 cgg_w 0.05 cdd_w 0.1}
} -result {}

# MISMATCH AGAINST THE KIT'S FORMULA

# Threshold sigma of one device as the kit's model draws it: a coefficient
# over sqrt(W L), with size factors on the nfet only
proc kit_sigma {device width length} {
    set root [expr {sqrt($width * $length)}]
    if {$device eq "pfet_01v8"} {
        return [expr {5.856 / $root}]
    }
    expr {3.356 / $root * (0.064 / $length + 0.992) * (0.245 / $width + 0.965)
          * (0.056 / ($width * $length) + 0.999)}
}

test sendel_tables-1.3 {the Monte Carlo threshold sigma is the kit's at every size} -body {
    set channel [open [file join $tables mismatch.tsv]]
    set lines [lsearch -all -inline -not -glob [split [string trim [read $channel]] \n] #*]
    close $channel
    set header [split [lindex $lines 0] \t]
    set wide {}
    foreach line [lrange $lines 1 end] {
        foreach name $header cell [split $line \t] {
            set $name $cell
        }
        set expected [kit_sigma $device $w_um $l_um]
        if {abs($sigma_vth_mv / $expected - 1) > 0.1} {
            lappend wide "$device $w_um/$l_um [format %.2f $sigma_vth_mv] mV, kit [format %.2f $expected] mV"
        }
    }
    list [expr {[llength $lines] - 1}] $wide
} -result {6 {}}

# WHAT CI BUILT

test sendel_tables-2.1 {CI built every table, each saying what generated it} -body {
    set missing {}
    foreach device {nfet_01v8 pfet_01v8} {
        foreach corner {tt ss ff sf fs} {
            foreach temperature {-40 27 125} {
                set path [file join $tables [sendel::kit::table_name $device $corner $temperature]]
                if {[catch {sendel::table::read $path} table]
                    || ![string match "# generated by sendel tables: ngspice dc sweep*section $corner, at $temperature C*" \
                             [dict get $table source]]
                    || [dict get $table lengths] ne {0.15 0.3 0.5 1 2 4}} {
                    lappend missing [file tail $path]
                }
            }
        }
    }
    set missing
} -result {}

test sendel_tables-2.2 {the slow corner of nfet current is a slow-NMOS corner, cold} -body {
    set values [sendel::corners::values $tables nfet_01v8 id_w 1.75 0.8]
    sendel::corners::reduce $values low
} -result {slowest {fs -40} fastest {sf 125}}

test sendel_tables-2.3 {the corners command marks the slowest and fastest corner} -body {
    set output [exec [info nameofexecutable] [file join $root bin sendel] corners \
                    -tables $tables nfet_01v8 id_w 1.75 0.8]
    list [llength [split [string trim $output] \n]] \
        [regexp -all -inline -line {^(\S+)\s+(\S+) C .*(slowest|fastest)$} $output]
} -result {16 {{sf     125 C  5.36395      fastest} sf 125 fastest {fs     -40 C  1.80693      slowest} fs -40 slowest}}

test sendel_tables-2.4 {the corners command wants a sense for gds_id} -body {
    list [catch {exec [info nameofexecutable] [file join $root bin sendel] corners \
                     -tables $tables pfet_01v8 gds_id 1 1.2} message] $message
} -result {1 {sendel: gds_id has no slow end of its own; give the sense (low or high)}}

cleanupTests
