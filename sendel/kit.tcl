package require Tcl 8.6

namespace eval sendel::kit {
    # DEVICES
    variable devices {
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 sign 1}
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 sign -1}
    }

    # MISMATCH
    # The kit scales the threshold mismatch A / sqrt(W L) of the nfet by
    # (a/L + b)(c/W + d)(e/(W L) + f), W and L in um; the pfet has no such
    # factor. A itself is measured by the Monte Carlo of sendel tables.
    variable size_factors {
        nfet_01v8 {0.064 0.992 0.245 0.965 0.056 0.999}
        pfet_01v8 {0 1 0 1 0 1}
    }

    # CORNERS
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 125}
}

# the combined model library of a kit under PDK_ROOT
proc sendel::kit::library {kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        error "sendel: PDK_ROOT is not set"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) $kit]]} {
        error "sendel: no kit $kit under PDK_ROOT ($env(PDK_ROOT))"
    }
    set path [file join $env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "sendel: kit $kit has no combined model library ($path)"
    }
    return $path
}

proc sendel::kit::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "sendel: unknown device $name (known: [join [dict keys $devices] {, }])"
    }
    dict get $devices $name
}

proc sendel::kit::check_corner {corner} {
    variable corners
    if {$corner ni $corners} {
        error "sendel: unknown corner $corner (known: [join $corners {, }])"
    }
}

proc sendel::kit::check_temperature {temperature} {
    variable temperatures
    if {![string is integer -strict $temperature] || $temperature ni $temperatures} {
        error "sendel: no tables at $temperature C (known: [join $temperatures {, }])"
    }
}

# file name of one table, with n40 for -40 C
proc sendel::kit::table_name {device corner temperature} {
    device $device
    check_corner $corner
    check_temperature $temperature
    set label [string map {- n} $temperature]
    return ${device}_${corner}_$label.tsv
}

# drain and source of one unshared finger, 0.29 um long as in the kit's
# xschem symbols, with the perimeters filled in; the kit scales these
# instance parameters by 1e-6, so they are written in um and um2
proc sendel::kit::junctions {width} {
    set area [expr {$width * 0.29}]
    set perimeter [expr {2.0 * ($width + 0.29)}]
    format "ad=%.6g as=%.6g pd=%.6g ps=%.6g" $area $area $perimeter $perimeter
}

# the kit's factor on the threshold mismatch of one device size
proc sendel::kit::size_factor {name width length} {
    variable size_factors
    device $name
    lassign [dict get $size_factors $name] a b c d e f
    expr {($a / $length + $b) * ($c / $width + $d) * ($e / ($width * $length) + $f)}
}

# the whole text of a file, or the message when it cannot be read
proc sendel::kit::text {path message} {
    if {![file isfile $path] || ![file readable $path]} {
        error $message
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
