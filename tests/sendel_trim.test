package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sendel
set tables [file join $root build tables]
set scratch [file join $root build tests trim]
file mkdir $scratch
testConstraint tables [file exists [file join $tables pelgrom.tsv]]

# STEPS

test sendel_trim-1.1 {the largest step is found at the low end and at the high end} -body {
    list [sendel::trim::largest_step {10 20 22}] [sendel::trim::largest_step {10 11 22}]
} -result {2.0 2.0}

test sendel_trim-1.2 {a step needs two values and a positive one to start from} -body {
    list [catch {sendel::trim::largest_step {10}} one] $one \
        [catch {sendel::trim::largest_step {0 10}} two] $two
} -result {1 {sendel: a step needs two values, not 1} 1 {sendel: a step from 0 has no ratio}}

# BRANCHES

# The main starving devices of the sized cell are 0.93/2 (NMOS) and 5.63/2
# (PMOS). At 1/4 the PMOS branch is 1.4075 wide, 1.41 on the grid; the NMOS
# one would be 0.2325 wide, under the least width, so it is twice as long
# and 0.465 wide, 0.47 on the grid: (0.93/2) / (0.47/4) = 3.957. At 1/8 the
# NMOS branch is four times as long: (0.93/2) / (0.47/8) = 7.915.
test sendel_trim-2.1 {the bias branches against a hand calculation} -body {
    set design [dict create main [dict create n [dict create s {0.93 2}] p [dict create s {5.63 2}]]]
    set four [sendel::trim::branches $design 4]
    set eight [sendel::trim::branches $design 8]
    set one [sendel::trim::branches $design 1]
    set result {}
    foreach branch [list $four $four $eight $one $one] type {n p n n p} {
        lappend result [lmap value [dict get $branch $type size] {format %g $value}] \
            [format %.3f [dict get $branch $type ratio]]
    }
    return $result
} -result {{0.47 4} 3.957 {1.41 2} 3.993 {0.47 8} 7.915 {0.93 2} 1.000 {5.63 2} 1.000}

# CORE

# The core holds VGS of Mref across its resistor. With the resistor halved
# the current doubles, and a little more because VGS rises with the
# current; with Mref given a quarter instead of half of it, VGS falls a
# little and so does the current.
test sendel_trim-3.1 {the core current follows its resistor and the share of Mref} -constraints tables -body {
    set same [sendel::trim::core_current $tables 1.0 1.0 0.5]
    set halved [sendel::trim::core_current $tables 1.0 0.5 0.5]
    set quarter [sendel::trim::core_current $tables 1.0 1.0 0.25]
    list [format %.6f $same] [expr {$halved > 2.0 && $halved < 2.25}] [expr {$quarter > 0.9 && $quarter < 1.0}]
} -result {1.000000 1 1}

# SIZING

test sendel_trim-4.1 {each bit of the sized trim is within 0.5% of its ideal factor} -constraints tables -body {
    set plan [sendel::plan::read [file join $root plans ring.tcl]]
    set result [sendel::size::evaluate $plan $tables [sendel::check::design \
        [dict get [sendel::check::read_sizes [file join $root build sizes ring.sizes]] properties]]]
    set step [dict get $result step]
    lassign [dict get $result mirror factors] bit0 bit1 bit2
    set errors {}
    foreach factor [list $bit0 $bit1 $bit2] ideal [list $step [expr {$step ** 2}] [expr {$step ** 4}]] {
        lappend errors [expr {abs($factor / $ideal - 1) <= 0.005}]
    }
    set currents [dict get $result mirror currents]
    set steps {}
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        lappend steps [expr {abs($high / $low / $step - 1) <= 0.01}]
    }
    list $errors $steps
} -result {{1 1 1} {1 1 1 1 1 1 1}}

# a copy of the ring's plan with one line replaced
proc plan_with {key value} {
    set channel [open [file join $::root plans ring.tcl]]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set path [file join $::scratch plan_$key.tcl]
    set channel [open $path w]
    foreach line $lines {
        if {[lindex $line 0] eq $key} {
            set line [list $key $value]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

proc run_size {plan} {
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin sendel] size -out $::scratch $plan 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code [lsearch -inline -glob [split $output \n] {sendel: *}]
}

# The fine range must exceed half the largest step of the predicted
# frequencies; the test reads that step from the sizes the ring's plan gives
test sendel_trim-4.2 {a fine range just under half the largest step is refused, one just over accepted} -constraints tables -body {
    set trim [dict get [sendel::sizes::read [file join $root build sizes ring.sizes]] trim]
    set frequencies {}
    for {set code 0} {$code < 8} {incr code} {
        lappend frequencies [dict get $trim mhz_$code]
    }
    set half [expr {50 * ([sendel::trim::largest_step $frequencies] - 1)}]
    list [run_size [plan_with fine_pct [format %.2f [expr {$half - 0.01}]]]] \
        [lindex [run_size [plan_with fine_pct [format %.2f [expr {$half + 0.01}]]]] 0]
} -match glob -result {{1 {sendel: the plan's fine range of * is not more than half the largest step of the trim*}} 0}

cleanupTests
