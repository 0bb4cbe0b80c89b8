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

# VBP BRANCH AND FINE TAIL

# The ring's output of 27 units and bit-0 segment of 4: 27 / 4 = 6.75, so
# 7 units feed the vbp branch's diode of 2 NMOS units; the copy takes
# 2 x 27 / 7 = 7.71, 8 units, and carries 7 x 8 / 2 = 28 units against 27,
# +3.7%; bit 0 multiplies it by 8 / 7 = 1.1429; the boost's seven copies
# are 56 units.
test sendel_trim-4.1 {the vbp branch of the ring's trim against a hand calculation} -body {
    set branch [sendel::trim::vbp_branch 27 4]
    list [dict get $branch units] [dict get $branch diode] [dict get $branch copy] [dict get $branch boost] \
        [format %.4f [dict get $branch share]] [format %.4f [dict get $branch factor]]
} -result {7 2 8 56 1.0370 1.1429}

# 23 / 4 = 5.75, so 6 units; 2 x 23 / 6 = 7.67, 8 units, which carry
# 6 x 8 / 2 = 24 against 23, +4.35%, just past the 4% tolerance; 22 / 5 =
# 4.4, so 4 units and 2 x 22 / 4 = 11 units exactly, 0%.
test sendel_trim-4.2 {a vbp branch just past its tolerance is refused, an exact one accepted} -body {
    list [catch {sendel::trim::vbp_branch 23 4} message] $message \
        [format %.4f [dict get [sendel::trim::vbp_branch 22 5] share]]
} -result {1 {sendel: the vbp branch's copy of 6 x 8 / 2 units carries +4.3% against the vbn branch's middle current, more than 4.0%} 1.0000}

test sendel_trim-4.3 {garbled or missing units fail} -body {
    lmap pair {{27 0} {0 4} {27.5 4} {x 4} {{} 4}} {
        catch {sendel::trim::vbp_branch {*}$pair}
    }
} -result {1 1 1 1 1}

# The tail's NMOS units each carry 7 / 2 = 3.5 pg units. For 12% the share
# must reach 2 x 0.12 / 0.88 = 0.2727 of the 31 units with bit 0 set: 4
# units give 14 / 2 / 31 = 0.2258, 5 give 17.5 / 2 / 31 = 0.2823, so 5,
# and the output carries 27 + 8.75, 36 units. For 10% the share must reach
# 0.2222, so 4 units (0.2258), 14 pg units and an output of 34; 10.2% asks
# 0.2272, just past 4 units, so 5.
test sendel_trim-4.4 {the fine tail against a hand calculation, and just past a step} -body {
    list [sendel::trim::fine_tail 12 27 4 7 2] [sendel::trim::fine_tail 10 27 4 7 2] \
        [lindex [sendel::trim::fine_tail 10.2 27 4 7 2] 0]
} -result {{5 17.5 36} {4 14.0 34} 5}

test sendel_trim-4.5 {a fine range that no tail reaches, and garbled ones, fail} -body {
    list [catch {sendel::trim::fine_tail 60 27 4 7 2} message] $message \
        {*}[lmap value {0 -5 100 abc {}} { catch {sendel::trim::fine_tail $value 27 4 7 2} }]
} -result {1 {sendel: no fine segment below 54 units reaches a fine range of 60%} 1 1 1 1 1}

cleanupTests
