# Coordinates are in um. Contact columns sit 0.06 um off each gate (licon.11 asks
# 0.055 um) so that every edge falls on the 5 nm grid.

namespace eval paint_unit {
    variable contact      0.17
    variable contact_gap  0.06
    variable pitch_extra  0.29
    variable gate_pad     0.30
    variable tap_gap      0.75
    variable tap_height   0.41
}

proc paint_unit::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc paint_unit::pin {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# Three gates on one diffusion strip: dummy, device, dummy. The dummies take
# their gate and outer terminal from the body tie, so they stay off.
proc paint_unit::device {type width length} {
    variable contact
    variable contact_gap
    variable pitch_extra
    variable gate_pad
    variable tap_gap
    variable tap_height

    if {$type eq "nfet"} {
        set diff ndiff
        set diff_contact ndc
        set tap psd
        set tap_contact psc
    } else {
        set diff pdiff
        set diff_contact pdc
        set tap nsd
        set tap_contact nsc
    }

    set w $width
    set l $length
    set pitch [expr {$l + $pitch_extra}]
    set right [expr {$pitch_extra + 3 * $pitch}]

    # GATES
    foreach i {0 1 2} {
        set gate_x0($i) [expr {$pitch_extra + $i * $pitch}]
        set gate_x1($i) [expr {$gate_x0($i) + $l}]
    }

    # CONTACT COLUMNS
    foreach i {0 1 2 3} {
        set column_x0($i) [expr {$contact_gap + $i * $pitch}]
        set column_x1($i) [expr {$column_x0($i) + $contact}]
    }

    # DIFFUSION AND CONTACTS
    rect $diff 0 0 $right $w
    foreach i {0 1 2 3} {
        rect $diff_contact $column_x0($i) 0.06 $column_x1($i) [expr {$w - 0.06}]
        rect locali $column_x0($i) -0.02 $column_x1($i) [expr {$w + 0.02}]
    }

    # DEVICE GATE AND ITS CONTACT
    set pad_y0 [expr {$w + $gate_pad}]
    set pad_y1 [expr {$pad_y0 + $contact}]
    set center [expr {($gate_x0(1) + $gate_x1(1)) / 2.0}]
    rect poly $gate_x0(1) -0.13 $gate_x1(1) [expr {$pad_y1 + 0.08}]
    rect pc [expr {$center - 0.085}] $pad_y0 [expr {$center + 0.085}] $pad_y1
    rect locali $gate_x0(1) [expr {$pad_y0 - 0.08}] $gate_x1(1) [expr {$pad_y1 + 0.08}]
    rect viali [expr {$center - 0.085}] $pad_y0 [expr {$center + 0.085}] $pad_y1
    rect metal1 $gate_x0(1) [expr {$pad_y0 - 0.06}] $gate_x1(1) [expr {$pad_y1 + 0.06}]

    # TAP STRIP
    set tap_y1 [expr {-$tap_gap}]
    set tap_y0 [expr {$tap_y1 - $tap_height}]
    set tap_contact_y0 [expr {$tap_y0 + 0.12}]
    set tap_contact_y1 [expr {$tap_y1 - 0.12}]
    rect $tap 0 $tap_y0 $right $tap_y1
    rect $tap_contact 0.12 $tap_contact_y0 [expr {$right - 0.12}] $tap_contact_y1
    rect locali 0 [expr {$tap_contact_y0 - 0.08}] $right [expr {$tap_contact_y1 + 0.08}]
    rect viali 0.12 $tap_contact_y0 [expr {$right - 0.12}] $tap_contact_y1
    rect metal1 0.06 [expr {$tap_contact_y0 - 0.06}] [expr {$right - 0.06}] [expr {$tap_contact_y1 + 0.06}]

    # DUMMY GATES TO THE TAP
    set dummy_pad_y1 [expr {-$gate_pad}]
    set dummy_pad_y0 [expr {$dummy_pad_y1 - $contact}]
    foreach i {0 2} {
        set center [expr {($gate_x0($i) + $gate_x1($i)) / 2.0}]
        rect poly $gate_x0($i) [expr {$dummy_pad_y0 - 0.08}] $gate_x1($i) [expr {$w + 0.13}]
        rect pc [expr {$center - 0.085}] $dummy_pad_y0 [expr {$center + 0.085}] $dummy_pad_y1
        rect locali [expr {$center - 0.085}] $tap_contact_y1 [expr {$center + 0.085}] [expr {$dummy_pad_y1 + 0.08}]
    }

    # OUTER COLUMNS TO THE TAP
    foreach i {0 3} {
        rect locali $column_x0($i) $tap_contact_y1 $column_x1($i) 0
    }

    # DRAIN AND SOURCE ON METAL1
    foreach i {1 2} {
        rect viali $column_x0($i) 0.06 $column_x1($i) [expr {$w - 0.06}]
        rect metal1 [expr {$column_x0($i) - 0.03}] 0 [expr {$column_x1($i) + 0.03}] $w
    }

    # WELL
    if {$type eq "pfet"} {
        rect nwell -0.18 [expr {$tap_y0 - 0.18}] [expr {$right + 0.18}] [expr {$w + 0.18}]
    }

    # PORTS
    set index 1
    dict for {name box} [terminals $width $length] {
        pin $name metal1 {*}$box $index
        incr index
    }
}

# The metal1 of the unit's ports d, g, s and b as {x0 y0 x1 y1}, in the
# order of their port numbers. Pure Tcl, so that the tiler can reach them.
proc paint_unit::terminals {width length} {
    variable contact
    variable contact_gap
    variable pitch_extra
    variable gate_pad
    variable tap_gap
    variable tap_height
    set pitch [expr {$length + $pitch_extra}]
    set right [expr {$pitch_extra + 3 * $pitch}]
    set gate_x0 [expr {$pitch_extra + $pitch}]
    set pad_y0 [expr {$width + $gate_pad}]
    set tap_y0 [expr {-$tap_gap - $tap_height}]
    set terminals {}
    foreach {name i} {d 1 s 2} {
        set x0 [expr {$contact_gap + $i * $pitch}]
        dict set terminals $name [list [expr {$x0 - 0.03}] 0 [expr {$x0 + $contact + 0.03}] $width]
    }
    set g [list $gate_x0 [expr {$pad_y0 - 0.06}] [expr {$gate_x0 + $length}] [expr {$pad_y0 + $contact + 0.06}]]
    set b [list 0.06 [expr {$tap_y0 + 0.06}] [expr {$right - 0.06}] [expr {-$tap_gap - 0.06}]]
    return [dict create d [dict get $terminals d] g $g s [dict get $terminals s] b $b]
}

# The width of a unit's diffusion and tap, which the well and implants
# overhang.
proc paint_unit::span {length} {
    variable pitch_extra
    return [expr {$pitch_extra + 3 * ($length + $pitch_extra)}]
}
