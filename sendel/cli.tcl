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
