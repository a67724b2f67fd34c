namespace eval passive_cells {
    variable kit      sky130A
    variable resistor sky130_fd_pr__res_xhigh_po
    variable capacitor sky130_fd_pr__cap_mim_m3_1
    variable ring     {3 2}   ;# segments along x and along y
    variable guards {
        guard_psub         {segment psub}
        guard_nwell        {segment nwell}
        guard_psub_corner  {corner psub}
        guard_nwell_corner {corner nwell}
        guard_psub_pair    {pair psub}
        guard_nwell_pair   {pair nwell}
        guard_psub_ring    {ring psub}
        guard_nwell_ring   {ring nwell}
    }
}

proc passive_cells::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "kit '$name' is not supported: the passive cells are drawn for $kit only"
    }
}

# TILE COUNTS
proc passive_cells::read_groups {path} {
    if {![file readable $path]} {
        error "no tile counts at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}] || ![dict exists $text groups] || [catch {dict size [dict get $text groups]}]} {
        error "the tile counts in $path hold no groups"
    }
    return [dict get $text groups]
}

proc passive_cells::size_of {entry name} {
    foreach key {device w l} {
        if {![dict exists $entry $key]} {
            error "group $name of the tile counts has no $key"
        }
    }
    foreach key {w l} {
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "group $name of the tile counts has a $key that is no length: $value"
        }
    }
    return [list [dict get $entry w] [dict get $entry l]]
}

proc passive_cells::group {groups name} {
    foreach candidate [dict keys $groups] {
        if {[string tolower $candidate] eq $name} {
            return [list $candidate [dict get $groups $candidate]]
        }
    }
    error "the tile counts have no group $name"
}

# The one size that every group of a device shares, as units.
proc passive_cells::unit_size {groups device names} {
    set sizes {}
    foreach name $names {
        lassign [group $groups [string tolower $name]] found entry
        if {[dict get $entry device] ne $device} {
            error "group $found of the tile counts is no $device"
        }
        lappend sizes [size_of $entry $found]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "the groups [join $names {, }] differ in size: [join $sizes {, }]"
    }
    return [lindex $sizes 0]
}

# CELLS
# A cell is drawn from its name: res_unit and cap_unit are the R and C units,
# res_trim_GROUP is the trim segment of a resistor group and cap_GROUP a
# capacitor group drawn at its own size. Returns {kind width length}, or for a
# guard piece {kind type}.
proc passive_cells::describe {cell groups} {
    variable guards
    variable resistor
    variable capacitor
    if {[dict exists $guards $cell]} {
        return [dict get $guards $cell]
    }
    if {$cell eq "res_unit"} {
        set names [dict keys [dict filter $groups script {name entry} {
            expr {[dict exists $entry device] && [dict get $entry device] eq $resistor}
        }]]
        if {![llength $names]} {
            error "the tile counts hold no $resistor"
        }
        return [list resistor {*}[unit_size $groups $resistor $names]]
    }
    if {$cell eq "cap_unit"} {
        return [list capacitor {*}[unit_size $groups $capacitor {C1 C2}]]
    }
    if {[regexp {^res_trim_(\w+)$} $cell -> name]} {
        lassign [group $groups $name] found entry
        lassign [size_of $entry $found] width
        if {[dict get $entry device] ne $resistor || ![dict exists $entry trim]} {
            error "group $found of the tile counts has no trim segment"
        }
        set trim [dict get $entry trim]
        if {![string is double -strict $trim] || $trim <= 0} {
            error "group $found of the tile counts has no trim segment: trim $trim"
        }
        return [list resistor $width $trim]
    }
    if {[regexp {^cap_(\w+)$} $cell -> name]} {
        lassign [group $groups $name] found entry
        if {[dict get $entry device] ne $capacitor} {
            error "group $found of the tile counts is no $capacitor"
        }
        return [list capacitor {*}[size_of $entry $found]]
    }
    error "no passive cell is named $cell"
}

# SCHEMATIC
# Written from the tile counts, never from the drawing.
proc passive_cells::schematic {cell description} {
    variable resistor
    variable capacitor
    set kind [lindex $description 0]
    switch -- $kind {
        resistor {
            lassign $description -> width length
            return [join [list ".subckt $cell t1 t2 b" \
                "X1 t1 t2 b $resistor w=$width l=$length" ".ends $cell"] \n]
        }
        capacitor {
            lassign $description -> width length
            return [join [list ".subckt $cell top bottom" \
                "X1 top bottom $capacitor w=$width l=$length" ".ends $cell"] \n]
        }
        default {
            set type [lindex $description 1]
            set supply [expr {$type eq "psub" ? "vss" : "vdd"}]
            return [join [list ".subckt $cell $supply" ".ends $cell"] \n]
        }
    }
}

# MAGIC SCRIPT
# The lines that paint the cell. A ring or pair paints its pieces first.
proc passive_cells::paint_lines {cell description} {
    variable ring
    set kind [lindex $description 0]
    switch -- $kind {
        resistor - capacitor {
            lassign $description -> width length
            return [list [list load $cell -force] [list paint_passive::$kind $width $length]]
        }
        segment {
            return [list [list load $cell -force] [list paint_passive::guard [lindex $description 1]]]
        }
        corner {
            return [list [list load $cell -force] [list paint_passive::corner [lindex $description 1]]]
        }
        pair - ring {
            set type [lindex $description 1]
            set lines [list \
                [list load guard_$type -force] [list paint_passive::guard $type] \
                [list load guard_${type}_corner -force] [list paint_passive::corner $type] \
                [list load $cell -force]]
            if {$kind eq "ring"} {
                lappend lines [list paint_passive::ring $type {*}$ring]
            } else {
                lappend lines [list paint_passive::pair $type]
            }
            return $lines
        }
    }
    error "no painter for a $kind"
}
