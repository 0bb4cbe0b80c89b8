package require cmdline

namespace eval sendel::cli {
    variable usage {sendel: sizes current-starved delay lines on the SKY130 1.8 V devices

  sendel tables [options]      per-corner device tables and the kit's mismatch
      -kit NAME                  kit under PDK_ROOT (sky130A)
      -out FOLDER                where the tables go (build/tables)
      -jobs N                    ngspice runs side by side (the machine's cores)
      -samples N                 Monte Carlo samples a device size (300)
  sendel corners [options] DEVICE QUANTITY L VGS
                               one quantity at one bias at every corner and
                               temperature, with the slowest and fastest
      -tables FOLDER             where the tables are (build/tables)
      -sense low|high            which end is slow, for a quantity without one
  sendel size [options] PLAN   sizes the delay cell for a plan
      -tables FOLDER             where the tables are (build/tables)
      -out FOLDER                where PLAN.sizes and PLAN.md go (build/sizes)
  sendel apply [options] SIZES writes the sizes into the schematics through
                               xschem, then their netlists
      -root FOLDER               the project the sizes name schematics in (.)
      -netlists FOLDER           where the netlists go (ROOT/build/netlists)
  sendel check [options] SIZES runs the ring at the plan's corners and
                               compares it with the prediction
      -tables FOLDER             where the tables are (build/tables)
      -netlist FILE              the ring's netlist (build/netlists/ring.spice)
      -report FILE               where the comparison goes (reports/prediction.md)
      -runs FOLDER               run folders (build/check)
      -kit NAME                  kit under PDK_ROOT (sky130A)
      -jobs N                    ngspice runs side by side (the machine's cores)
  sendel help                  this text

Devices: nfet_01v8, pfet_01v8. Quantities: id_w (uA/um), gm_id, gds_id (1/V),
cgg_w, cdd_w (fF/um), vth_v (V). VGS, VDS and currents of the pfet are
magnitudes.}
}

# Runs one command line and returns the exit code; errors go to stderr
proc sendel::cli::main {arguments} {
    if {[catch {dispatch $arguments} message]} {
        puts stderr $message
        return 1
    }
    return 0
}

proc sendel::cli::dispatch {arguments} {
    variable usage
    set rest [lassign $arguments command]
    switch -- $command {
        tables { tables $rest }
        corners { corners $rest }
        size { size $rest }
        apply { apply $rest }
        check { check $rest }
        help - -h - --help { puts $usage }
        {} { error "sendel: no command\n$usage" }
        default { error "sendel: unknown command $command\n$usage" }
    }
}

proc sendel::cli::options {arguments specification} {
    variable usage
    if {[catch {cmdline::getoptions arguments $specification} values]} {
        error "sendel: [lindex [split $values \n] 0]\n$usage"
    }
    list $values $arguments
}

proc sendel::cli::tables {arguments} {
    lassign [options $arguments [list {kit.arg sky130A} {out.arg build/tables} \
        [list jobs.arg [sendel::pool::cores]] {samples.arg 300}]] values rest
    if {[llength $rest]} {
        error "sendel: tables takes no argument '[lindex $rest 0]'"
    }
    dict with values {}
    if {![string is integer -strict $samples] || $samples < 2} {
        error "sendel: -samples must be a whole number of 2 or more, not '$samples'"
    }
    set start [clock milliseconds]
    set count [sendel::tables::build $kit $out $jobs $samples]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "sendel: $count tables, mismatch.tsv and pelgrom.tsv in $out ([format %.1f $seconds] s, $jobs runs side by side)"
}

proc sendel::cli::corners {arguments} {
    lassign [options $arguments {{tables.arg build/tables} {sense.arg {}}}] values rest
    if {[llength $rest] != 4} {
        error "sendel: corners takes its options, then DEVICE QUANTITY L VGS"
    }
    lassign $rest device quantity length vgs
    set sense [dict get $values sense]
    if {$sense eq {}} {
        set sense [sendel::corners::sense $quantity]
    }
    set found [sendel::corners::values [dict get $values tables] $device $quantity $length $vgs]
    set ends [sendel::corners::reduce $found $sense]
    puts "$device $quantity at L $length um, VGS $vgs V"
    dict for {key value} $found {
        set mark {}
        dict for {end corner} $ends {
            if {$corner eq $key} {
                set mark $end
            }
        }
        puts [format "%-4s %5s C  %-12.6g %s" {*}$key $value $mark]
    }
}

proc sendel::cli::size {arguments} {
    lassign [options $arguments {{tables.arg build/tables} {out.arg build/sizes}}] values rest
    if {[llength $rest] != 1} {
        error "sendel: size takes its options, then one PLAN"
    }
    dict with values {}
    set plan [sendel::plan::read [lindex $rest 0]]
    set result [sendel::size::size $plan $tables]

    # what the stretch target would cost
    set stretch_plan [dict replace $plan sigma_pct [dict get $plan stretch_sigma_pct]]
    if {[catch {sendel::size::size $stretch_plan $tables} stretch]} {
        set stretch "At the stretch target of [dict get $plan stretch_sigma_pct]% a step: [string map {{sendel: } {}} $stretch]."
    } else {
        set stretch [format "At the stretch target of %g%% a step the same procedure gives %.2f fF a node and %.2f uA at tt." \
            [dict get $plan stretch_sigma_pct] [dict get $stretch capacitance] [expr {[dict get $stretch corners tt current] * 1e6}]]
    }

    set name [file rootname [file tail [dict get $plan path]]]
    set sizes [file join $out $name.sizes]
    set report [file join $out $name.md]
    sendel::size::write_sizes $sizes $result
    sendel::size::write_report $report $result $stretch
    set tt [dict get $result corners tt]
    puts [format "sendel: %s and %s; at tt %.3f MHz, %.2f uA, %.3f%% a step" $sizes $report \
        [expr {[dict get $tt frequency] / 1e6}] [expr {[dict get $tt current] * 1e6}] [expr {[dict get $tt sigma] * 100}]]
    if {[dict get $tt current] * 1e6 > [dict get $plan current_ua]} {
        error [format "sendel: the ring draws %.2f uA at tt, above the plan's %g uA" \
            [expr {[dict get $tt current] * 1e6}] [dict get $plan current_ua]]
    }
}

proc sendel::cli::apply {arguments} {
    lassign [options $arguments {{root.arg .} {netlists.arg {}}}] values rest
    if {[llength $rest] != 1} {
        error "sendel: apply takes its options, then one SIZES file"
    }
    set changed [sendel::apply::apply [lindex $rest 0] [dict get $values root] [dict get $values netlists]]
    puts "sendel: wrote [join $changed {, }] and their netlists"
}

proc sendel::cli::check {arguments} {
    lassign [options $arguments [list {tables.arg build/tables} {netlist.arg build/netlists/ring.spice} \
        {report.arg reports/prediction.md} {runs.arg build/check} {kit.arg sky130A} \
        [list jobs.arg [sendel::pool::cores]]]] values rest
    if {[llength $rest] != 1} {
        error "sendel: check takes its options, then one SIZES file"
    }
    dict with values {}
    set result [sendel::check::check [lindex $rest 0] $tables $netlist $kit $runs $jobs]
    if {[catch {exec git describe --always --dirty 2>/dev/null} commit]} {
        set commit "unknown (no git)"
    }
    sendel::check::write_report $report $result "make check-prediction" $commit
    foreach row [dict get $result rows] {
        lassign [dict get $row frequency] fp fs fe
        lassign [dict get $row current] ip is ie
        puts [format "%-3s frequency %8.3f MHz predicted, %8.3f simulated, %+5.1f%%   current %7.2f uA predicted, %7.2f simulated, %+5.1f%%" \
            [dict get $row corner] [expr {$fp / 1e6}] [expr {$fs / 1e6}] $fe [expr {$ip * 1e6}] [expr {$is * 1e6}] $ie]
    }
    if {[llength [dict get $result misses]]} {
        error "sendel: prediction check failed: [join [dict get $result misses] {; }]"
    }
    puts "sendel: prediction check passed within $sendel::check::limit% at [join [dict get $result plan corners] {, }]"
}
