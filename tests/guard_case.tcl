# Runs in Magic after paint_unit.tcl and paint_passive.tcl, and draws the
# small layouts of tests/cases/guard: C units of 5 um, each inside a ring of
# 4 by 4 substrate-tie segments or bare.

namespace eval guard_case {
    variable side    5.0
    variable inset   1.91   ;# from the ring's outer tap edge to the C unit
}

proc guard_case::leaves {} {
    variable side
    load guard_cap -force
    paint_passive::capacitor $side $side
    load guard_psub -force
    paint_passive::guard psub
    load guard_psub_corner -force
    paint_passive::corner psub
    load case -force
}

# A C unit at x y inside a ring labelled supply, without the ring pieces
# whose numbers are in skip (paint_passive::ring_pieces order: the corners,
# then the bottom and top segments by pairs, then the left and right ones).
proc guard_case::array {x y {supply vss} {skip {}}} {
    variable inset
    getcell guard_cap child 0 0 parent ${x}um ${y}um
    set ox [expr {$x - $inset}]
    set oy [expr {$y - $inset}]
    set index 0
    foreach piece [paint_passive::ring_pieces psub 4 4] {
        lassign $piece cell px py turn
        if {$index ni $skip} {
            paint_passive::place $cell [expr {$ox + $px}] [expr {$oy + $py}] $turn
        }
        incr index
    }
    box values ${ox}um ${oy}um [expr {$ox + 0.41}]um [expr {$oy + 0.41}]um
    paint metal1
    label $supply c metal1
}

# A C unit with one lone segment below it, which is no ring.
proc guard_case::bare {x y} {
    variable inset
    getcell guard_cap child 0 0 parent ${x}um ${y}um
    paint_passive::place guard_psub $x [expr {$y - $inset}] 0
    box values ${x}um [expr {$y - $inset}]um [expr {$x + 0.41}]um [expr {$y - $inset + 0.41}]um
    label vss c metal1
}
