package require csv

namespace eval sendel::mismatch {
    # switch, starving device and a large reference device of the delay cell
    variable sizes {{0.84 0.3} {0.84 1.75} {4 4}}
    variable seed 20
    variable vgs 1.2
    variable vds 0.9
}

# DECK

# Every sample is its own instance, and the kit draws each instance's
# mismatch on its own, so one operating point gives all samples. The seed
# is an option of the deck, because rndseed set in a .spiceinit did not
# make two runs draw the same devices.
proc sendel::mismatch::deck {library device samples} {
    variable sizes
    variable seed
    variable vgs
    variable vds
    set model [dict get [sendel::kit::device $device] model]
    set sign [dict get [sendel::kit::device $device] sign]
    set lines [list "* sendel mismatch of $device, $samples samples a size" \
                   ".lib $library tt_mm" ".temp 27" ".options seed=$seed" \
                   "vg g 0 [expr {$sign * $vgs}]" "vd d 0 [expr {$sign * $vds}]"]
    set prints {}
    set index 0
    foreach size $sizes {
        lassign $size width length
        for {set sample 0} {$sample < $samples} {incr sample} {
            set name xm${index}_$sample
            lappend lines "$name d g 0 0 $model W=$width L=$length nf=1 [sendel::kit::junctions $width]"
            foreach parameter {vth id gm} {
                lappend prints "print @m.$name.m$model\[$parameter\]"
            }
        }
        incr index
    }
    lappend lines .control "set num_threads=1" op {*}$prints .endc .end
    join $lines \n
}

# MEASURE

# Sigma of the threshold (mV) and of the current factor (%) at each size.
# The current factor of a sample follows from its current and threshold
# against the mean device: dbeta/beta = dI/I + gm/I dVth.
proc sendel::mismatch::measure {folder device samples} {
    variable sizes
    set model [dict get [sendel::kit::device $device] model]
    set path [file join $folder ngspice.txt]
    if {![file exists $path]} {
        error "sendel: ngspice wrote no log in $folder"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach {- name parameter number} [regexp -all -inline -line \
            "^@m\\.(xm\\d+_\\d+)\\.m$model\\\[(\\w+)\\\] = (\\S+)\$" $text] {
        if {![string is double -strict $number]} {
            error "sendel: $path gives $parameter of $name as '$number'"
        }
        dict set found $name $parameter [expr {abs($number)}]
    }

    set result {}
    set index 0
    foreach size $sizes {
        set thresholds {}
        set currents {}
        set slopes {}
        for {set sample 0} {$sample < $samples} {incr sample} {
            set name xm${index}_$sample
            foreach parameter {vth id gm} {
                if {![dict exists $found $name $parameter]} {
                    error "sendel: $path has no $parameter of $name"
                }
            }
            lappend thresholds [dict get $found $name vth]
            lappend currents [dict get $found $name id]
            lappend slopes [dict get $found $name gm]
        }
        set threshold [mean $thresholds]
        set current [mean $currents]
        set gmid [expr {[mean $slopes] / $current}]
        set factors {}
        foreach vth $thresholds id $currents {
            lappend factors [expr {($id - $current) / $current + $gmid * ($vth - $threshold)}]
        }
        lappend result [list {*}$size $samples \
                            [expr {1e3 * [sigma $thresholds]}] [expr {100 * [sigma $factors]}]]
        incr index
    }
    return $result
}

proc sendel::mismatch::mean {values} {
    if {[llength $values] == 0} {
        error "sendel: no values to average"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sendel::mismatch::sigma {values} {
    if {[llength $values] < 2} {
        error "sendel: a sigma needs two values at least"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# FIT

# Pelgrom coefficient of one device's sigma of one quantity: the least
# squares line through the origin of sigma against 1/sqrt(W L). Sizes are
# {width length sigma} triples.
proc sendel::mismatch::pelgrom {sizes} {
    if {[llength $sizes] < 2} {
        error "sendel: a Pelgrom fit needs two sizes at least"
    }
    set products 0.0
    set squares 0.0
    foreach size $sizes {
        lassign $size width length value
        foreach number [list $width $length $value] {
            if {![string is double -strict $number]} {
                error "sendel: '$number' in a Pelgrom fit is not a number"
            }
        }
        if {$width <= 0 || $length <= 0} {
            error "sendel: a device of $width by $length um has no area"
        }
        set x [expr {1.0 / sqrt($width * $length)}]
        set products [expr {$products + $value * $x}]
        set squares [expr {$squares + $x * $x}]
    }
    expr {$products / $squares}
}

# Sigma at size a over sigma at size b, as measured and as 1/sqrt(W L)
# predicts
proc sendel::mismatch::ratio {a b} {
    lassign $a widthA lengthA valueA
    lassign $b widthB lengthB valueB
    list [expr {$valueA / $valueB}] [expr {sqrt($widthB * $lengthB / ($widthA * $lengthA))}]
}

# WRITE

proc sendel::mismatch::write {folder library samples measured} {
    variable seed
    variable vgs
    variable vds
    set source "generated by sendel tables: fixed-seed Monte Carlo (seed $seed, $samples samples a size) of single\
        devices from $library, section tt_mm, at 27 C, |VGS| $vgs V, |VDS| $vds V"

    set channel [open [file join $folder mismatch.tsv] w]
    puts $channel "# $source"
    puts $channel "# sigma of one device; sigma_vth_mv in mV, sigma_beta_pct in % of the current factor, a_vth and a_beta are sigma times sqrt(W L)"
    puts $channel [::csv::join {device w_um l_um samples sigma_vth_mv sigma_beta_pct a_vth_mv_um a_beta_pct_um} \t]
    dict for {device rows} $measured {
        foreach row $rows {
            lassign $row width length count threshold factor
            set root [expr {sqrt($width * $length)}]
            puts $channel [::csv::join [list $device $width $length $count \
                [format %.4g $threshold] [format %.4g $factor] \
                [format %.4g [expr {$threshold * $root}]] [format %.4g [expr {$factor * $root}]]] \t]
        }
    }
    close $channel

    # fit, and the ratio of the two larger sizes against 1/sqrt(W L)
    set channel [open [file join $folder pelgrom.tsv] w]
    puts $channel "# $source"
    puts $channel "# least-squares Pelgrom fit through the origin over the sizes of mismatch.tsv; the ratio is sigma at the first size over sigma at the second"
    puts $channel [::csv::join {device quantity coefficient unit first second measured_ratio predicted_ratio} \t]
    dict for {device rows} $measured {
        foreach quantity {vth beta} column {3 4} unit {{mV um} {% um}} {
            set sizes {}
            foreach row $rows {
                lappend sizes [list [lindex $row 0] [lindex $row 1] [lindex $row $column]]
            }
            set coefficient [pelgrom $sizes]
            foreach {first second} {0 1 1 2 0 2} {
                lassign [ratio [lindex $sizes $first] [lindex $sizes $second]] measuredRatio predicted
                puts $channel [::csv::join [list $device $quantity [format %.4g $coefficient] $unit \
                    [join [lrange [lindex $sizes $first] 0 1] /] [join [lrange [lindex $sizes $second] 0 1] /] \
                    [format %.3f $measuredRatio] [format %.3f $predicted]] \t]
            }
        }
    }
    close $channel
}
