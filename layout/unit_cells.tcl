namespace eval unit_cells {
    variable width   4.0
    variable lengths {0.5 1 2}
    variable devices {nfet pfet}
    variable kit     sky130A
}

proc unit_cells::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "kit '$name' is not supported: the unit cells are drawn for $kit only"
    }
}

proc unit_cells::check_device {device} {
    variable devices
    if {$device ni $devices} {
        error "device '$device' is unknown: use one of [join $devices {, }]"
    }
}

proc unit_cells::check_length {length} {
    variable lengths
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $length]} {
        error "length '$length' is not a number: use one of [join $lengths {, }] (um)"
    }
    foreach allowed $lengths {
        if {abs($length - $allowed) < 1e-9} {
            return $allowed
        }
    }
    error "length $length um has no unit cell: use one of [join $lengths {, }] (um)"
}

# Cell names carry the length with p for the point (unit_nfet_l0p5).
proc unit_cells::cell_name {device length} {
    check_device $device
    set length [check_length $length]
    return unit_${device}_l[string map {. p} [format %.1f $length]]
}

proc unit_cells::all_cells {} {
    variable devices
    variable lengths
    set cells {}
    foreach device $devices {
        foreach length $lengths {
            lappend cells [cell_name $device $length]
        }
    }
    return $cells
}
