package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sendel
set cases [file join $root tests cases]
set scratch [file join $root build tests sizing]
file mkdir $scratch
testConstraint tables [file exists [file join $root build tables pelgrom.tsv]]

proc case_plan {name} {
    sendel::plan::read [file join $::cases plans $name]
}

# a copy of a plan with one line replaced, by path
proc replaced {source key value} {
    set channel [open $source]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[lindex $line 0] eq $key} {
            set line [list $key $value]
        }
        lappend result $line
    }
    set path [file join $::scratch [file rootname [file tail $source]]_$key.tcl]
    set channel [open $path w]
    puts $channel [join $result \n]
    close $channel
    return $path
}

# the plan at its limits with one line replaced
proc plan_with {key value} {
    sendel::plan::read [replaced [file join $::cases plans at_limits.tcl] $key $value]
}

# PLAN

test sendel_size-1.1 {the ring's plan is read with every key} -body {
    set plan [sendel::plan::read [file join $root plans ring.tcl]]
    list [dict get $plan reference_mhz] [dict get $plan phases] [dict get $plan corners]
} -result {39.375 16 {tt ss ff}}

test sendel_size-1.2 {a plan with every bounded key at its limit is accepted} -body {
    set plan [case_plan at_limits.tcl]
    list [dict get $plan phases] [dict get $plan wiring_ff] [dict get $plan bias_spread] [dict get $plan branch_ratio] \
        [dict get $plan fine_pct] [dict get $plan corners]
} -result {4 0.0 1.0 1.0 0.001 tt}

test sendel_size-1.3 {a reference frequency of zero is refused} -body {
    plan_with reference_mhz 0
} -returnCodes error -match glob -result {*reference_mhz must be above 0, not 0}

test sendel_size-1.4 {two phases, even but below four, are refused} -body {
    plan_with phases 2
} -returnCodes error -match glob -result {*phases must be 4 or more, not 2}

test sendel_size-1.5 {five phases, odd, are refused} -body {
    plan_with phases 5
} -returnCodes error -match glob -result {*phases must be even*not 5}

test sendel_size-1.6 {three phases, odd and below four, are refused} -body {
    plan_with phases 3
} -returnCodes error -match glob -result {*phases must be 4 or more, not 3}

test sendel_size-1.7 {a phase count that is not whole is refused} -body {
    plan_with phases 16.0
} -returnCodes error -match glob -result {*phases must be a whole number, not '16.0'}

test sendel_size-1.8 {a current budget of zero is refused} -body {
    plan_with current_ua 0
} -returnCodes error -match glob -result {*current_ua must be above 0, not 0}

test sendel_size-1.9 {a wiring estimate just below zero is refused} -body {
    plan_with wiring_ff -0.001
} -returnCodes error -match glob -result {*wiring_ff must be 0 or more, not -0.001}

test sendel_size-1.10 {a sigma target of zero is refused} -body {
    plan_with sigma_pct 0
} -returnCodes error -match glob -result {*sigma_pct must be above 0, not 0}

test sendel_size-1.11 {a stretch sigma target of zero is refused} -body {
    plan_with stretch_sigma_pct 0
} -returnCodes error -match glob -result {*stretch_sigma_pct must be above 0, not 0}

test sendel_size-1.12 {a bias spread just under one is refused} -body {
    plan_with bias_spread 0.999
} -returnCodes error -match glob -result {*bias_spread must be 1 or more, not 0.999}

test sendel_size-1.21 {a reference current of zero is refused} -body {
    plan_with reference_ua 0
} -returnCodes error -match glob -result {*reference_ua must be above 0, not 0}

test sendel_size-1.22 {a resistor of zero length is refused} -body {
    plan_with resistor_um 0
} -returnCodes error -match glob -result {*resistor_um must be above 0, not 0}

test sendel_size-1.23 {a branch ratio just under one is refused} -body {
    plan_with branch_ratio 0.999
} -returnCodes error -match glob -result {*branch_ratio must be 1 or more, not 0.999}

test sendel_size-1.24 {a fine range of zero is refused} -body {
    plan_with fine_pct 0
} -returnCodes error -match glob -result {*fine_pct must be above 0, not 0}

test sendel_size-1.13 {a value that is not a number is refused} -body {
    plan_with current_ua 42uA
} -returnCodes error -match glob -result {*current_ua must be a number, not '42uA'}

test sendel_size-1.14 {a corner the kit does not have is refused} -body {
    plan_with corners {tt xx}
} -returnCodes error -match glob -result {*unknown corner xx*}

test sendel_size-1.15 {a corner set without tt is refused} -body {
    plan_with corners {ss ff}
} -returnCodes error -match glob -result {*must hold tt*}

test sendel_size-1.16 {an unknown key is refused with its line} -body {
    case_plan unknown_key.tcl
} -returnCodes error -match glob -result {*line 2: unknown key phase_count*}

test sendel_size-1.17 {a missing key is refused} -body {
    case_plan missing_key.tcl
} -returnCodes error -match glob -result {*does not give wiring_ff}

test sendel_size-1.18 {a key given twice is refused} -body {
    case_plan twice.tcl
} -returnCodes error -match glob -result {*line 3: phases is given twice}

test sendel_size-1.19 {a line with two values or an open brace is refused} -body {
    list [catch {case_plan two_values.tcl} one] [string match {*line 1: expected a key and one value*} $one] \
        [catch {case_plan unbalanced.tcl} two] [string match {*line 1: expected a key and one value*} $two]
} -result {1 1 1 1}

test sendel_size-1.20 {a missing plan is refused} -body {
    sendel::plan::read [file join $cases plans none.tcl]
} -returnCodes error -match glob -result {sendel: no plan at *none.tcl}

# EQUATIONS

# Hand calculation: 20 fF with 10 + 5 - 4.5 = 10.5 uA of net drive each
# way. A falling output waits for its input to rise 0.8 V, a rising one for
# its input to fall 1.1 V, so a stage takes 20 fF x 0.95 V / 10.5 uA
# = 1.8095 ns and 16 stages give 34.539 MHz. Each node takes 36 fC of
# swing, 15.43 fC of fight (4.5 uA for the 1.7143 ns to each crossing) and
# 5.71 fC of crowbar (half of 15 uA for two passes of 0.2 V at
# 0.525 V/ns) a period: 16 x 57.14 fC x 34.539 MHz = 31.58 uA.
test sendel_size-2.1 {the stage equations against a hand calculation} -body {
    set currents {main {n 10 p 10} aux {n 5 p 5} latch {n 4.5 p 4.5}}
    set figures [sendel::size::stage 20 $currents 1.8 16 {n 0.8 p 1.1 window 0.2}]
    format "%.4f ns %.3f MHz %.2f uA" [expr {[dict get $figures delay] * 1e9}] \
        [expr {[dict get $figures frequency] / 1e6}] [expr {[dict get $figures current] * 1e6}]
} -result {1.8095 ns 34.539 MHz 31.58 uA}

# The falling output ramps at 8 + 4 - 3 = 9 uA, the rising one at
# 12 + 6 - 2 = 16 uA: 18 fC to the crossing takes 2 and 1.125 ns. A falling
# output waits 18 fC / 16 uA for the rising input, a rising one 18 fC / 9 uA.
test sendel_size-2.2 {unequal NMOS and PMOS currents set each half apart} -body {
    set currents {main {n 8 p 12} aux {n 4 p 6} latch {n 2 p 3}}
    set figures [sendel::size::stage 20 $currents 1.8 16 {n 0.9 p 0.9 window 0}]
    format "%.4f %.4f %.4f" [expr {[dict get $figures fall] * 1e9}] [expr {[dict get $figures rise] * 1e9}] \
        [expr {[dict get $figures delay] * 1e9}]
} -result {2.0000 1.1250 1.5625}

test sendel_size-2.3 {a cross-coupled stage as strong as the drive is refused} -body {
    sendel::size::stage 20 {main {n 5 p 10} aux {n 2.5 p 5} latch {n 1 p 7.5}} 1.8 16 {n 0.9 p 0.9 window 0}
} -returnCodes error -result {sendel: the cross-coupled stage is as strong as the drive}

test sendel_size-2.4 {the nominal current gives the stage delay it was found for} -constraints tables -body {
    set folder [file join $root build tables]
    set design {main {n {w {0.63 0.3}} p {w {0.63 0.3}}}}
    set delay [expr {1.0 / (16 * 39.375e6)}]
    set nominal [sendel::size::nominal_current $folder $design 20 $delay]
    set currents [dict create main [dict create n $nominal p $nominal] \
        aux [dict create n [expr {0.5 * $nominal}] p [expr {0.5 * $nominal}]] \
        latch [dict create n [expr {0.45 * $nominal}] p [expr {0.45 * $nominal}]]]
    set trips [sendel::size::trips $folder $design tt 27 $currents]
    set figures [sendel::size::stage 20 $currents 1.8 16 $trips]
    format %.5f [expr {[dict get $figures delay] / $delay}]
} -result 1.00000

# A balanced cell at the table's tt, 27 C: the NMOS switch carries
# 10 uA/um at the VGS where the table holds it, and the window lies
# between the two thresholds.
test sendel_size-2.5 {the trip points follow the switches' current density and thresholds} -constraints tables -body {
    set folder [file join $root build tables]
    set design {main {n {w {1 0.3}} p {w {1 0.3}}}}
    set trips [sendel::size::trips $folder $design tt 27 {main {n 10 p 10}}]
    set table [sendel::size::table $folder nfet_01v8 tt 27]
    list [format %.3f [sendel::table::value $table id_w 0.3 [dict get $trips n]]] \
        [expr {[dict get $trips p] <= 1.8 - [sendel::table::value $table vth_v 0.3 0.9] + 1e-3}] \
        [expr {[dict get $trips window] > 0 && [dict get $trips window] < 0.5}]
} -result {10.000 1 1}

# 3.356 mV um x (0.064/0.3 + 0.992)(0.245/0.84 + 0.965)(0.056/0.252 + 0.999)
# / sqrt(0.252) = 3.356 x 1.2053 x 1.2567 x 1.2212 / 0.50200 = 12.37 mV
test sendel_size-2.6 {the kit's size factor of the nfet against a hand calculation} -body {
    format "%.4f %.4f" [sendel::kit::size_factor nfet_01v8 0.84 0.3] [sendel::kit::size_factor pfet_01v8 0.84 0.3]
} -result {1.8498 1.0000}

# A sigma from 300 samples is itself uncertain by about 4%, so the model
# is held to twice that
test sendel_size-2.7 {the fitted coefficients give back the Monte Carlo sigma within 8%} -constraints tables -body {
    set folder [file join $root build tables]
    set worst 0
    set channel [open [file join $folder mismatch.tsv]]
    foreach line [split [read $channel] \n] {
        if {![regexp {^(\wfet_01v8)\t(\S+)\t(\S+)\t\S+\t(\S+)} $line -> device w l sigma]} {
            continue
        }
        set model [sendel::size::sigma_vth $folder $device $w $l]
        set worst [expr {max($worst, abs($model / $sigma - 1))}]
    }
    close $channel
    expr {$worst < 0.08 ? "within" : "off by $worst"}
} -result within

# SIZING OF THE RING

# Every W and L that sendel size gives today must stand in the committed
# schematic, so a schematic left behind by a change of Sendel or its
# tables fails here.
test sendel_size-3.1 {the committed schematics hold the sizes that sendel size gives} -constraints tables -body {
    set out [file join $scratch stale]
    exec [info nameofexecutable] [file join $root bin sendel] size -tables [file join $root build tables] \
        -out $out [file join $root plans ring.tcl]
    set records {}
    foreach record [dict get [sendel::sizes::read [file join $out ring.sizes]] properties] {
        lassign $record schematic instance property value
        dict set records $schematic $instance $property $value
    }
    set result {}
    dict for {schematic instances} $records {
        set channel [open [file join $root $schematic]]
        set text [read $channel]
        close $channel
        set differences {}
        set count 0
        dict for {name values} $instances {
            if {![regexp "\\{name=$name\\s(\[^\}\]*)\\}" $text -> block]} {
                lappend differences "$name missing"
                continue
            }
            dict for {property value} $values {
                incr count
                if {![regexp -line "^$property=(\\S+)" $block -> found] || $found != $value} {
                    lappend differences "$name $property"
                }
            }
        }
        lappend result $schematic $count $differences
    }
    return $result
} -result {xschem/delay_cell.sch 48 {} xschem/bias.sch 30 {}}

# COMMAND LINE

# exit code and first line of standard error of bin/sendel
proc run_sendel {args} {
    set errorPath [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin sendel] {*}$args 2> $errorPath} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set channel [open $errorPath]
    set errors [string trim [read $channel]]
    close $channel
    list $code [lindex [split $errors \n] 0]
}

test sendel_size-5.1 {size without a plan, or with a garbled one, fails} -body {
    list [run_sendel size] [run_sendel size -out $scratch [file join $cases plans unknown_key.tcl]]
} -match glob -result {{1 {sendel: size takes its options, then one PLAN}} {1 {*unknown key phase_count*}}}

test sendel_size-5.2 {check and apply of a missing sizes file fail} -body {
    list [run_sendel check -runs [file join $scratch runs] [file join $scratch none.sizes]] \
        [run_sendel apply -root $scratch [file join $scratch none.sizes]]
} -match glob -result {{1 {sendel: no sizes file at *none.sizes}} {1 {sendel: no sizes file at *none.sizes}}}

# the ring's plan with one line replaced, for the command line
proc ring_plan_with {key value} {
    replaced [file join $::root plans ring.tcl] $key $value
}

# The sized ring draws 29.17 uA at tt
test sendel_size-5.3 {a current budget just under the ring's current is refused, one just over accepted} -constraints tables -body {
    set out [file join $scratch budget]
    list [run_sendel size -out $out [ring_plan_with current_ua 29.1]] \
        [run_sendel size -out $out [ring_plan_with current_ua 29.2]]
} -match glob -result {{1 {sendel: the ring draws 29.17 uA at tt, above the plan's 29.1 uA}} {0 {}}}

test sendel_size-5.4 {a sigma target that no switch within the search meets is refused} -constraints tables -body {
    run_sendel size -out [file join $scratch sigma] [ring_plan_with sigma_pct 0.5]
} -match glob -result {1 {sendel: no switch widths up to 2.1 um meet 0.5% a step*}}

# COARSE TRIM

test sendel_size-5.5 {each bit of the sized trim is within 0.5% of its ideal factor} -constraints tables -body {
    set plan [sendel::plan::read [file join $root plans ring.tcl]]
    set result [sendel::size::evaluate $plan [file join $root build tables] [sendel::check::design \
        [dict get [sendel::check::read_sizes [file join $root build sizes ring.sizes]] properties]]]
    set step [dict get $result step]
    set errors {}
    foreach factor [dict get $result mirror factors] ideal [list $step [expr {$step ** 2}] [expr {$step ** 4}]] {
        lappend errors [expr {abs($factor / $ideal - 1) <= 0.005}]
    }
    set currents [dict get $result mirror currents]
    set steps {}
    foreach low [lrange $currents 0 end-1] high [lrange $currents 1 end] {
        lappend steps [expr {abs($high / $low / $step - 1) <= 0.01}]
    }
    list $errors $steps
} -result {{1 1 1} {1 1 1 1 1 1 1}}

# The fine range must exceed half the largest step of the predicted
# frequencies; the test reads that step from the sizes the ring's plan gives
test sendel_size-5.6 {a fine range just under half the largest step is refused, one just over accepted} -constraints tables -body {
    set trim [dict get [sendel::sizes::read [file join $root build sizes ring.sizes]] trim]
    set frequencies {}
    for {set code 0} {$code < 8} {incr code} {
        lappend frequencies [dict get $trim mhz_$code]
    }
    set half [expr {50 * ([lindex [sendel::trim::largest_step $frequencies] 0] - 1)}]
    set out [file join $scratch fine]
    list [run_sendel size -out $out [ring_plan_with fine_pct [format %.2f [expr {$half - 0.01}]]]] \
        [lindex [run_sendel size -out $out [ring_plan_with fine_pct [format %.2f [expr {$half + 0.01}]]]] 0]
} -match glob -result {{1 {sendel: the plan's fine range of * is not more than half the largest step of the trim*}} 0}

# CHECK

test sendel_size-4.1 {a run's frequency and current are read from its log} -body {
    set figures [sendel::check::measure [file join $cases check good]]
    format "%.3f MHz %.2f uA" [expr {[dict get $figures frequency] / 1e6}] [expr {[dict get $figures current] * 1e6}]
} -result {40.000 MHz 25.00 uA}

test sendel_size-4.2 {a log without a measure, with a garbled one or with the stop before the start fails} -body {
    set messages {}
    foreach name {no_stop garbled backwards} {
        catch {sendel::check::measure [file join $cases check $name]} message
        lappend messages [string range $message 0 [string first " in " $message]]
    }
    set messages
} -result {{sendel: the run } {sendel: the run } {sendel: the run }}

test sendel_size-4.3 {a missing log fails} -body {
    sendel::check::measure [file join $cases check none]
} -returnCodes error -match glob -result {sendel: ngspice wrote no log in *none}

test sendel_size-4.4 {the error is signed against the simulation, past the limit either way} -body {
    list [format %.1f [sendel::check::error_pct 115.1 100]] [format %.1f [sendel::check::error_pct 84.9 100]] \
        [expr {abs([sendel::check::error_pct 115.1 100]) > $sendel::check::limit}] \
        [expr {abs([sendel::check::error_pct 84.9 100]) > $sendel::check::limit}] \
        [expr {abs([sendel::check::error_pct 114.9 100]) > $sendel::check::limit}]
} -result {15.1 -15.1 1 1 0}

test sendel_size-4.5 {a sizes file with an unknown record or without the bias fails} -body {
    list [catch {sendel::check::read_sizes [file join $cases check sizes_unknown.sizes]} one] $one \
        [catch {sendel::check::read_sizes [file join $cases check sizes_no_bias.sizes]} two] $two
} -match glob -result {1 {*line 3: unknown record 'width'} 1 {*gives no bias current_ua}}

# The ring's sizes file also sizes the bias, which the ring's netlist does
# not hold, so the check reads the delay cell's properties alone
test sendel_size-4.9 {the check reads the delay cell's sizes alone from a sizes file that also sizes the bias} -constraints tables -body {
    set properties [dict get [sendel::check::read_sizes [file join $root build sizes ring.sizes]] properties]
    list [dict size $properties] [dict exists $properties Mmainp_ps] [dict exists $properties Mdiode]
} -result {24 1 0}

test sendel_size-4.6 {a netlist that does not hold the sizes fails, naming the device} -body {
    set netlist [file join $cases check netlist_small.spice]
    list [catch {sendel::check::compare_netlist $netlist {Mmainp_ps {W 4.55 L 1.85} Mmainp_pw {W 0.63 L 0.3}}}] \
        [catch {sendel::check::compare_netlist $netlist {Mmainp_ps {W 4.55 L 1.85} Mmainp_pw {W 0.84 L 0.3}}} message] $message
} -match glob -result {0 1 {*Mmainp_pw W 0.63 against 0.84*run sendel apply}}

test sendel_size-4.7 {the report keeps what lies outside the check's marks} -body {
    set path [file join $scratch report.md]
    set channel [open $path w]
    puts $channel "# Title\n\nabove\n[lindex $sendel::check::marks 0]\nold\n[lindex $sendel::check::marks 1]\nbelow"
    close $channel
    set result [dict create plan {wiring_ff 8} vbn 0.9 vbp 0.5 misses {} \
        rows [list [dict create corner tt frequency {40e6 41e6 -2.4} current {25e-6 24e-6 4.2}]]]
    sendel::check::write_report $path $result "make check-prediction" abc1234
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [string match "# Title\n\nabove\n*" $text] [string match "*\nbelow\n" $text] \
        [string match "*| tt | 40.000 | 41.000 | -2.4% | 25.00 | 24.00 | +4.2% |*" $text] [string match *old* $text]
} -result {1 1 1 0}

test sendel_size-4.8 {a report without the marks is not overwritten} -body {
    set path [file join $scratch unmarked.md]
    set channel [open $path w]
    puts $channel "# Notes\n"
    close $channel
    sendel::check::write_report $path [dict create plan {wiring_ff 8} vbn 0.9 vbp 0.5 misses {} rows {}] make abc
} -returnCodes error -match glob -result {*has no section between the check's marks}

# SIZE REPORT

# each figure of a corner's result, with the title of its column in the
# report's per-corner table and the scale from the figure to the column
set columns {
    delay {{stage delay (ns)} 1e9}
    frequency {{frequency (MHz)} 1e-6}
    current {{supply current (uA)} 1e6}
    sigma {{sigma a step (%)} 100}
    locked {{locked, loop (%)} 100}
    unlocked {{locked, no loop (%)} 100}
}

proc table_header {} {
    set titles [lmap column [dict values $::columns] {lindex $column 0}]
    return "| corner, bias held | [join $titles { | }] |"
}

# the cells of the per-corner table of a report, by corner and figure
proc report_rows {path} {
    if {![file exists $path]} {
        error "no report at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -exact $lines [table_header]]
    if {$start < 0} {
        error "no per-corner table in $path"
    }
    set rows {}
    foreach line [lrange $lines $start+2 end] {
        if {$line eq {}} {
            break
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {![string match {| * |} $line] || [llength $cells] != [dict size $::columns] + 1} {
            error "garbled row '$line' in $path"
        }
        set corner [lindex $cells 0]
        if {[dict exists $rows $corner]} {
            error "two rows for $corner in $path"
        }
        foreach figure [dict keys $::columns] cell [lrange $cells 1 end] {
            if {![string is double -strict $cell]} {
                error "garbled row '$line' in $path"
            }
            dict set rows $corner $figure $cell
        }
    }
    if {![dict exists $rows tt]} {
        error "no row for tt in $path"
    }
    return $rows
}

# half a unit of a cell's last digit
proc half_unit {cell} {
    set point [string first . $cell]
    expr {$point < 0 ? 0.5 : 0.5 * 10.0 ** -([string length $cell] - $point - 1)}
}

# the figures of a row whose cells are not the result's figures rounded
proc unlike_result {row figures} {
    set names {}
    dict for {figure column} $::columns {
        set cell [dict get $row $figure]
        if {abs([dict get $figures $figure] * [lindex $column 1] - $cell) > [half_unit $cell]} {
            lappend names $figure
        }
    }
    return $names
}

# The figures of a row that do not follow from its stage delay and sigma:
# a frequency of 1 / (phases x delay), and sigma x sqrt(1 - 1/phases) with
# the loop, sigma x sqrt(phases/2 - 1) without it. Each may be off by its
# own rounding and by what the rounding of the delay or sigma carries over.
proc unlike_hand {row phases} {
    dict with row {}
    set expected [dict create frequency [expr {1e3 / ($phases * $delay)}] \
        locked [expr {$sigma * sqrt(1 - 1.0 / $phases)}] unlocked [expr {$sigma * sqrt($phases / 2 - 1)}]]
    set slack [dict create \
        frequency [expr {1e3 / ($phases * ($delay - [half_unit $delay])) - [dict get $expected frequency]}] \
        locked [expr {sqrt(1 - 1.0 / $phases) * [half_unit $sigma]}] \
        unlocked [expr {sqrt($phases / 2 - 1) * [half_unit $sigma]}]]
    set names {}
    dict for {figure value} $expected {
        set cell [dict get $row $figure]
        if {abs($cell - $value) > [half_unit $cell] + [dict get $slack $figure]} {
            lappend names $figure
        }
    }
    return $names
}

test sendel_size-6.1 {every row of the report's per-corner table is the result's figures at its corner, rounded} -constraints tables -body {
    set plan [sendel::plan::read [file join $root plans ring.tcl]]
    set result [sendel::size::size $plan [file join $root build tables]]
    set path [file join $scratch figures.md]
    sendel::size::write_report $path $result
    set rows [report_rows $path]
    set differences {}
    dict for {corner figures} [dict get $result corners] {
        lappend differences $corner [unlike_result [dict get $rows $corner] $figures]
    }
    list [dict keys $rows] $differences
} -result {{tt ss ff} {tt {} ss {} ff {}}}

test sendel_size-6.2 {the report's tt row holds what sendel size prints, and each row follows from its delay and sigma} -constraints tables -body {
    set plan [file join $root plans ring.tcl]
    set out [file join $scratch printed]
    set printed [exec [info nameofexecutable] [file join $root bin sendel] size -tables [file join $root build tables] \
        -out $out $plan]
    if {![regexp {at tt (\S+) MHz, (\S+) uA, (\S+)% a step} $printed -> frequency current sigma]} {
        error "sendel size printed '$printed'"
    }
    set rows [report_rows [file join $out ring.md]]
    set differences {}
    foreach figure {frequency current sigma} {
        if {[dict get $rows tt $figure] != [set $figure]} {
            lappend differences $figure
        }
    }
    set phases [dict get [sendel::plan::read $plan] phases]
    set hand {}
    dict for {corner row} $rows {
        lappend hand $corner [unlike_hand $row $phases]
    }
    list $differences $hand
} -result {{} {tt {} ss {} ff {}}}

test sendel_size-6.3 {a cell off its figure by just over half a unit of its last digit is caught} -body {
    set row {delay 1.5842 frequency 39.453 current 29.17 sigma 1.196 locked 1.158 unlocked 3.164}
    set result {}
    dict for {figure column} $columns {
        set cell [dict get $row $figure]
        set outcomes {}
        foreach units {-0.51 -0.49 0.49 0.51} {
            set figures [dict map {name value} $row {
                expr {$value / [lindex [dict get $columns $name] 1]}
            }]
            dict set figures $figure [expr {($cell + 2 * $units * [half_unit $cell]) / [lindex $column 1]}]
            lappend outcomes [llength [unlike_result $row $figures]]
        }
        lappend result $figure $outcomes
    }
    set result
} -result {delay {1 0 0 1} frequency {1 0 0 1} current {1 0 0 1} sigma {1 0 0 1} locked {1 0 0 1} unlocked {1 0 0 1}}

# At 16 phases a delay of 1.5842 ns gives 39.4521 MHz, and the delay's
# rounding carries 0.0012 MHz, so 39.451 to 39.453 MHz pass. A sigma of
# 1.196% gives 1.1580% with the loop and 3.1643% without, within 0.0010
# and 0.0018 with the rounding: 1.158 and 1.159, 3.163 to 3.166 pass.
test sendel_size-6.4 {a column just past the hand calculation's rounding is caught} -body {
    set result {}
    foreach figure {frequency locked unlocked} cells {{39.450 39.451 39.453 39.454} {1.157 1.158 1.159 1.160}
        {3.162 3.163 3.166 3.167}} {
        set outcomes {}
        foreach cell $cells {
            set row [dict create delay 1.5842 frequency 39.453 current 29.17 sigma 1.196 locked 1.158 unlocked 3.164]
            dict set row $figure $cell
            lappend outcomes [llength [unlike_hand $row 16]]
        }
        lappend result $figure $outcomes
    }
    set result
} -result {frequency {1 0 0 1} locked {1 0 0 1} unlocked {1 0 0 1}}

# a report of the given lines, by path
proc report_with {name rows} {
    set path [file join $::scratch $name.md]
    set channel [open $path w]
    puts $channel [join [list "# Sizes" "" {*}$rows "" "The plan allows 42 uA."] \n]
    close $channel
    return $path
}

test sendel_size-6.5 {a report that is missing, has no table, no tt row or a garbled row fails to read} -body {
    set tt {| tt | 1.5842 | 39.453 | 29.17 | 1.196 | 1.158 | 3.164 |}
    set ss {| ss | 1.8136 | 34.462 | 25.10 | 1.206 | 1.168 | 3.191 |}
    set header [list [table_header] |---|---|---|---|---|---|---|]
    set reports [list good [list {*}$header $tt $ss] no_tt [list {*}$header $ss] \
        short_row [list {*}$header $tt {| ss | 1.8136 | 34.462 | 25.10 | 1.206 | 1.168 |}] \
        not_number [list {*}$header [string map {29.17 29.17uA} $tt] $ss] twice [list {*}$header $tt $tt] \
        no_table [list $tt $ss]]
    set messages {}
    dict for {name rows} $reports {
        catch {report_rows [report_with $name $rows]} message
        lappend messages $message
    }
    lappend messages [catch {report_rows [file join $scratch none.md]} message] $message
} -match glob -result {{tt {delay 1.5842 * unlocked 3.164} ss {delay 1.8136 *}} {no row for tt in *no_tt.md}\
    {garbled row '| ss |*' in *short_row.md} {garbled row '| tt |*29.17uA*' in *not_number.md}\
    {two rows for tt in *twice.md} {no per-corner table in *no_table.md} 1 {no report at *none.md}}

cleanupTests
