package ifneeded sendel 0.1 [list apply {{dir} {
    foreach name {kit pool table corners tables mismatch plan size trim sizes check apply cli} {
        source [file join $dir $name.tcl]
    }
    package provide sendel 0.1
}} $dir]
