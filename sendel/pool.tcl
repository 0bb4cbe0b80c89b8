namespace eval sendel::pool {
    variable queue {}
    variable running 0
    variable failures {}
}

# Runs ngspice once in each folder on its deck.sp, at most $workers at a
# time, and returns the folders that failed with ngspice's message.
proc sendel::pool::run {folders workers} {
    variable queue $folders
    variable running 0
    variable failures {}
    if {[auto_execok ngspice] eq {}} {
        error "sendel: ngspice is not on the PATH"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "sendel: workers must be a positive whole number, not '$workers'"
    }
    while {[llength $queue] || $running} {
        while {$running < $workers && [llength $queue]} {
            set queue [lassign $queue folder]
            start $folder
        }
        vwait ::sendel::pool::running
    }
    return $failures
}

# The child inherits the working folder when it is started, so each
# ngspice writes into its own folder.
proc sendel::pool::start {folder} {
    variable running
    set here [pwd]
    cd $folder
    set code [catch {open |[list ngspice -b -o ngspice.txt deck.sp 2>@1] r} channel]
    cd $here
    if {$code} {
        error "sendel: could not start ngspice in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list sendel::pool::drain $channel $folder]
    incr running
}

proc sendel::pool::drain {channel folder} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures $folder $message
    }
    incr running -1
}

# cores of this machine, two where nproc is missing
proc sendel::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 2
    }
    return $count
}
