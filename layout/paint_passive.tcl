# Coordinates are in um on the 5 nm grid, with the cell's lower left corner at
# the origin. Runs inside Magic after paint_unit.tcl.

namespace eval paint_passive {
    variable bar_gap       0.48   ;# precision resistor to resistor and to tap
    variable head          2.16   ;# xpc beyond the body, licon.1c and li.5
    variable body_delta    0.16   ;# Magic extracts l as the drawn body and this
    variable via_inset     0.30
    variable metal_inset   0.20
    variable tap           0.41
    variable tap_contact   0.12
    variable well_width    0.84   ;# nwell.1
    variable plate_margin  0.14   ;# capm.3
    variable cap_contact   0.20   ;# capm around mimcc
    variable cap_strip     0.60   ;# one row of via3
    variable top_margin    0.065  ;# metal4 around mimcc
    variable segment       2.0
}

# TAP STRIP
# A tie of kind psub or nwell along x, from x0 to x1, with its lower edge at
# y0. The contacts stop short of both ends, so that abutted strips keep the
# licon and mcon spacing at the seam. li and metal1 cover the whole tap, so
# that a corner piece meets a turned segment without a notch. The n-well
# reaches past the tap on every side, ends included, because a segment must be
# clean on its own.
proc paint_passive::strip {kind x0 y0 x1 {label ""} {index 0}} {
    variable tap
    variable tap_contact
    if {$kind eq "psub"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set y1 [expr {$y0 + $tap}]
    set cy0 [expr {$y0 + $tap_contact}]
    set cy1 [expr {$y1 - $tap_contact}]
    set cx0 [expr {$x0 + $tap_contact}]
    set cx1 [expr {$x1 - $tap_contact}]
    paint_unit::rect $diffusion $x0 $y0 $x1 $y1
    paint_unit::rect $contact $cx0 $cy0 $cx1 $cy1
    paint_unit::rect locali $x0 $y0 $x1 $y1
    paint_unit::rect viali $cx0 $cy0 $cx1 $cy1
    paint_unit::rect metal1 $x0 $y0 $x1 $y1
    if {$kind eq "nwell"} {
        set grow [well_margin]
        paint_unit::rect nwell [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    if {$label ne ""} {
        paint_unit::pin $label metal1 $x0 $y0 $x1 $y1 $index
    }
}

proc paint_passive::well_margin {} {
    variable tap
    variable well_width
    return [expr {($well_width - $tap) / 2.0}]
}

proc paint_passive::check_kind {kind} {
    if {$kind ni {psub nwell}} {
        error "a guard segment is psub or nwell, not: $kind"
    }
}

proc paint_passive::supply {kind} {
    return [expr {$kind eq "psub" ? "vss" : "vdd"}]
}

# The tap of a guard piece starts this far in from the lower left corner of
# the piece, in x and in y, whichever way the piece is turned.
proc paint_passive::offset {kind} {
    check_kind $kind
    return [expr {$kind eq "nwell" ? [well_margin] : 0.0}]
}

# GUARD SEGMENT
# The tap runs along x for the segment's length. The piece is symmetric about
# the tap's centre line, so a segment turned by 90 degrees meets a corner piece
# edge to edge.
proc paint_passive::guard {kind {length ""}} {
    variable segment
    set offset [offset $kind]
    if {$length eq ""} {
        set length $segment
    }
    strip $kind $offset $offset [expr {$offset + $length}] [supply $kind] 1
}

# The corner piece is a square of the tap's width with one contact.
proc paint_passive::corner {kind} {
    variable tap
    set offset [offset $kind]
    strip $kind $offset $offset [expr {$offset + $tap}] [supply $kind] 1
}

# RING AND PAIR
# Pieces go where their taps land: corners at the four corners, segments
# between them, the upright ones turned by 90 degrees. The pieces are cells
# already in memory.
proc paint_passive::place {cell x y {turn 0}} {
    set arguments [list getcell $cell]
    if {$turn} {
        lappend arguments 90
    }
    lappend arguments parent ${x}um ${y}um
    {*}$arguments
}

proc paint_passive::ring {kind columns rows} {
    variable tap
    foreach piece [ring_pieces $kind $columns $rows] {
        place {*}$piece
    }
    label_supply $kind $tap
}

# The pieces of a closed ring whose tap starts at the origin, as {cell x y
# turn}. Pure Tcl, so that the tiler can place the same ring.
proc paint_passive::ring_pieces {kind columns rows} {
    variable segment
    variable tap
    set offset [offset $kind]
    set piece guard_$kind
    set corner guard_${kind}_corner
    set right [expr {$tap + $columns * $segment}]
    set top [expr {$tap + $rows * $segment}]
    set pieces {}
    foreach x [list 0 $right] {
        foreach y [list 0 $top] {
            lappend pieces [list $corner [expr {$x - $offset}] [expr {$y - $offset}] 0]
        }
    }
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$tap + $i * $segment - $offset}]
        lappend pieces [list $piece $x [expr {-$offset}] 0]
        lappend pieces [list $piece $x [expr {$top - $offset}] 0]
    }
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {$tap + $j * $segment - $offset}]
        lappend pieces [list $piece [expr {-$offset}] $y 1]
        lappend pieces [list $piece [expr {$right - $offset}] $y 1]
    }
    return $pieces
}

proc paint_passive::pair {kind} {
    variable segment
    set offset [offset $kind]
    place guard_$kind [expr {-$offset}] [expr {-$offset}]
    place guard_$kind [expr {$segment - $offset}] [expr {-$offset}]
    label_supply $kind 0
}

# The port of a ring or pair is labelled on metal of its own, over the metal1
# of the bottom row's first segment.
proc paint_passive::label_supply {kind x} {
    variable tap
    variable segment
    set x1 [expr {$x + $segment}]
    paint_unit::rect metal1 $x 0 $x1 $tap
    paint_unit::pin [supply $kind] metal1 $x 0 $x1 $tap 1
}

# RESISTOR BAR
# The drawn body of a res_xhigh_po that extracts at the model's l. Pure Tcl,
# so that a build can refuse a length before Magic starts.
proc paint_passive::body {length} {
    variable body_delta
    if {![string is double -strict $length] || $length <= $body_delta} {
        error "a res_xhigh_po body of l = $length um is too short to draw"
    }
    return [expr {$length - $body_delta}]
}

# The metal1 of the two heads of a bar of width by length, as a dict of port
# name to {x0 y0 x1 y1}: t1 at the bottom, t2 at the top. Pure Tcl, so that
# the tiler can reach the heads.
proc paint_passive::heads {width length} {
    variable bar_gap
    variable head
    variable metal_inset
    variable tap
    set body [body $length]
    set x0 [expr {$bar_gap / 2.0}]
    set x1 [expr {$x0 + $width}]
    set bottom0 [expr {$tap + $bar_gap}]
    set bottom1 [expr {$bottom0 + $head}]
    set top0 [expr {$bottom1 + $body}]
    set top1 [expr {$top0 + $head}]
    set heads {}
    foreach {name y0 y1} [list t1 $bottom0 $bottom1 t2 $top0 $top1] {
        dict set heads $name [list [expr {$x0 + $metal_inset}] [expr {$y0 + $metal_inset}] \
            [expr {$x1 - $metal_inset}] [expr {$y1 - $metal_inset}]]
    }
    return $heads
}

# The width of a bar's cell, which is its pitch when bars abut side by side.
proc paint_passive::bar_pitch {width} {
    variable bar_gap
    return [expr {$width + $bar_gap}]
}

# One res_xhigh_po of width by length (the model's l), upright, with a head of
# xpc at each end and a psub tie along the bottom that spans the cell, so
# that bars abutted side by side keep the 0.48 um gap and share one tie.
proc paint_passive::resistor {width length} {
    variable via_inset
    variable metal_inset

    strip psub 0 0 [bar_pitch $width] b 3
    set heads [heads $width $length]
    set x0 [expr {[lindex [dict get $heads t1] 0] - $metal_inset}]
    set x1 [expr {$x0 + $width}]
    set bottom1 [expr {[lindex [dict get $heads t1] 3] + $metal_inset}]
    set top0 [expr {[lindex [dict get $heads t2] 1] - $metal_inset}]
    paint_unit::rect xres $x0 $bottom1 $x1 $top0

    set index 1
    dict for {name metal} $heads {
        lassign $metal mx0 my0 mx1 my1
        set y0 [expr {$my0 - $metal_inset}]
        set y1 [expr {$my1 + $metal_inset}]
        paint_unit::rect xpc $x0 $y0 $x1 $y1
        paint_unit::rect locali $x0 $y0 $x1 $y1
        paint_unit::rect viali [expr {$x0 + $via_inset}] [expr {$y0 + $via_inset}] \
            [expr {$x1 - $via_inset}] [expr {$y1 - $via_inset}]
        paint_unit::rect metal1 {*}$metal
        paint_unit::pin $name metal1 {*}$metal $index
        incr index
    }
}

# MIM CAPACITOR
# One cap_mim_m3_1 of width by length. The top plate is reached through one
# strip of mimcc across the middle, with metal4 only over that strip. Magic
# orders the capm plane above metal4, so it counts metal4 over the capm as
# coupling to the bottom plate, which the capm screens in silicon (21 fF more
# on a C unit under a full plate). The bottom plate is labelled on its left
# margin, because under the capm it is the capacitor's own layer.
proc paint_passive::capacitor {width length} {
    variable plate_margin
    variable cap_contact
    set m $plate_margin
    set x1 [expr {$m + $width}]
    set y1 [expr {$m + $length}]
    lassign [top_strip $width $length] strip0 strip1
    paint_unit::rect metal3 0 0 [expr {$x1 + $m}] [expr {$y1 + $m}]
    paint_unit::rect mimcap $m $m $x1 $y1
    paint_unit::rect mimcc [expr {$m + $cap_contact}] $strip0 [expr {$x1 - $cap_contact}] $strip1
    set plate [top_plate $width $length]
    paint_unit::rect metal4 {*}$plate
    paint_unit::pin top metal4 {*}$plate 1
    paint_unit::pin bottom metal3 0 $m $m $y1 2
}

# The lower and upper edge of the mimcc strip across the middle.
proc paint_passive::top_strip {width length} {
    variable plate_margin
    variable cap_strip
    set middle [expr {$plate_margin + $length / 2.0}]
    return [list [expr {$middle - $cap_strip / 2.0}] [expr {$middle + $cap_strip / 2.0}]]
}

# The metal4 of the top plate, {x0 y0 x1 y1}, and the metal3 of the bottom
# plate, which is the whole cell. Pure Tcl, so that the tiler can reach them.
proc paint_passive::top_plate {width length} {
    variable plate_margin
    variable cap_contact
    variable top_margin
    set m $plate_margin
    lassign [top_strip $width $length] strip0 strip1
    return [list [expr {$m + $cap_contact - $top_margin}] [expr {$strip0 - $top_margin}] \
        [expr {$m + $width - $cap_contact + $top_margin}] [expr {$strip1 + $top_margin}]]
}

proc paint_passive::bottom_plate {width length} {
    variable plate_margin
    return [list 0 0 [expr {$width + 2 * $plate_margin}] [expr {$length + 2 * $plate_margin}]]
}
