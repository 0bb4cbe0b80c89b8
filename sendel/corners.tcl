namespace eval sendel::corners {
    # which end of a quantity is the slow corner, at a fixed VGS
    variable senses {id_w low gm_id high cgg_w high cdd_w high vth_v high}
}

# A quantity at one bias from the table of every corner and temperature,
# as a dict keyed by {corner temperature}
proc sendel::corners::values {folder device quantity length vgs
                              {corners {}} {temperatures {}}} {
    if {$corners eq {}} {
        set corners $sendel::kit::corners
    }
    if {$temperatures eq {}} {
        set temperatures $sendel::kit::temperatures
    }
    set values {}
    foreach corner $corners {
        foreach temperature $temperatures {
            set path [file join $folder [sendel::kit::table_name $device $corner $temperature]]
            set table [sendel::table::read $path]
            dict set values [list $corner $temperature] \
                [sendel::table::value $table $quantity $length $vgs]
        }
    }
    return $values
}

proc sendel::corners::sense {quantity} {
    variable senses
    if {![dict exists $senses $quantity]} {
        error "sendel: $quantity has no slow end of its own; give the sense (low or high)"
    }
    dict get $senses $quantity
}

# The slowest and fastest corner of a dict of values. With sense low the
# lowest value is the slowest corner (a current), with sense high the
# highest (a threshold or a capacitance). Ties go to the first corner.
proc sendel::corners::reduce {values sense} {
    if {$sense ni {low high}} {
        error "sendel: sense must be low or high, not '$sense'"
    }
    if {[dict size $values] == 0} {
        error "sendel: no corner values to reduce"
    }
    set least {}
    set greatest {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "sendel: the value at corner $key, '$value', is not a number"
        }
        if {$least eq {} || $value < [dict get $values $least]} {
            set least $key
        }
        if {$greatest eq {} || $value > [dict get $values $greatest]} {
            set greatest $key
        }
    }
    if {$sense eq "low"} {
        return [dict create slowest $least fastest $greatest]
    }
    dict create slowest $greatest fastest $least
}
