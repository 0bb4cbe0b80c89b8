package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sendel
set tables [file join $root build tables]
testConstraint tables [file exists [file join $tables pelgrom.tsv]]

# STEPS

test sendel_trim-1.1 {the largest step is found at the low end and at the high end} -body {
    list [sendel::trim::largest_step {10 20 22}] [sendel::trim::largest_step {10 11 22}]
} -result {{2.0 0} {2.0 1}}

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

cleanupTests
