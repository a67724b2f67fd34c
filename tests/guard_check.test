package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout guard_rings.tcl]
source [file join $root layout magic_paint.tcl]
set cases [file join $root tests cases guard]

close [file tempfile scratch guard_check]
file delete $scratch
file mkdir $scratch

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs the check and returns {exit-code output}.
proc check {gds cell} {
    global root scratch
    set code [catch {
        exec tclsh [file join $root layout guard_check.tcl] $gds $cell [file join $scratch run_$cell] 2>@1
    } output]
    return [list $code $output]
}

# Draws the test layout tests/cases/guard/NAME.tcl as cell case in NAME.gds.
proc case_layout {name} {
    global root cases scratch
    set folder [file join $scratch $name]
    if {[file exists [file join $folder $name.gds]]} {
        return [file join $folder $name.gds]
    }
    set lines [list \
        [list source [file join $root layout paint_unit.tcl]] \
        [list source [file join $root layout paint_passive.tcl]] \
        [list source [file join $root tests guard_case.tcl]] \
        guard_case::leaves \
        [list source [file join $cases $name.tcl]] \
        [list load case]]
    magic_paint::run case $folder [magic_paint::magicrc] $lines
    file rename [file join $folder case.gds] [file join $folder $name.gds]
    return [file join $folder $name.gds]
}

# The place that the check gives for an open ring, and whether it lies in the box.
proc place_in {output x0 y0 x1 y1} {
    if {![regexp {open around array (\d+) .* at (-?[\d.]+) (-?[\d.]+) um} $output -> array x y]} {
        return "no place in: $output"
    }
    return [list $array [expr {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}]]
}

# READER (pure Tcl)
test read-missing {a missing flat layout is refused} -body {
    catch {guard_rings::read_mag [file join $scratch none.mag]} message
    string match "no flat layout at *" $message
} -result 1

test read-not-magic {a file that is no Magic layout is refused} -body {
    catch {guard_rings::read_mag [write junk.mag "GDS\x00\x01"]} message
    string match "* is no Magic layout" $message
} -result 1

test read-garbled {a rectangle line that does not parse is refused} -body {
    catch {guard_rings::read_mag [write garbled.mag "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10\n<< end >>\n"]} message
    string match "unparsed line in *: rect 0 0 10" $message
} -result 1

test read-cut-short {a layout without its end line is refused} -body {
    catch {guard_rings::read_mag [write short.mag "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n"]} message
    string match "* ends before its << end >> line" $message
} -result 1

test read-units {rectangles come back in um at 5 nm a unit} -body {
    set layout [guard_rings::read_mag [write units.mag "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect -200 0 400 82\n<< end >>\n"]]
    lmap value [lindex [dict get $layout layers metal1] 0] {format %.3f $value}
} -result {-1.000 0.000 2.000 0.410}

# GEOMETRY (pure Tcl)
# A square ring of tap 0.41 wide, 10 um outside, split as Magic splits it.
proc square_ring {{leave {}}} {
    set rects {
        bottom {0 0 10 0.41}
        top {0 9.59 10 10}
        left {0 0.41 0.41 9.59}
        right {9.59 0.41 10 9.59}
    }
    return [lmap {side rect} $rects {expr {$side in $leave ? [continue] : $rect}}]
}

test bands-merge {contacts along a side add no bands} -body {
    set rects [concat [square_ring] {{0.12 2 0.29 2.17} {0.12 3 0.29 3.17} {9.71 2 9.88 2.17}}]
    llength [guard_rings::bands $rects {-5 -5 15 15}]
} -result 5

test flood-closed {a closed ring holds the flood} -body {
    guard_rings::flood [guard_rings::bands [square_ring] {-5 -5 15 15}] {-5 -5 15 15} {5 5}
} -result {closed 0.41 0.41 9.59 9.59}

test flood-gap {a gap in the bottom side lets the flood out there} -body {
    set rects [concat [square_ring bottom] {{0 0 4 0.41} {6 0 10 0.41}}]
    lassign [guard_rings::flood [guard_rings::bands $rects {-5 -5 15 15}] {-5 -5 15 15} {5 5}] state x y
    list $state [expr {$x > 4 && $x < 6 && $y > 0 && $y < 0.41}]
} -result {open 1}

test flood-corner {a ring whose sides meet only at a point, a corner left out, is open there} -body {
    set rects {{0 0 9.59 0.41} {0.41 9.59 9.59 10} {0 0.41 0.41 10} {9.59 0.41 10 9.59}}
    lassign [guard_rings::flood [guard_rings::bands $rects {-5 -5 15 15}] {-5 -5 15 15} {5 5}] state x y
    list $state [expr {$x > 9.59 && $x < 10 && $y > 9.59 && $y < 10}]
} -result {open 1}

test flood-gap-right {a gap in the right side, the other way round, is found there too} -body {
    set rects [concat [square_ring right] {{9.59 0.41 10 3} {9.59 5 10 9.59}}]
    lassign [guard_rings::flood [guard_rings::bands $rects {-5 -5 15 15}] {-5 -5 15 15} {5 5}] state x y
    list $state [expr {$x > 9.59 && $x < 10 && $y > 3 && $y < 5}]
} -result {open 1}

test arrays-two {devices far apart form two arrays, listed left to right whichever comes first} -body {
    set one [dict create layers {mimcap {{20 0 25 5} {0 0 5 5} {5.5 0 10 5}}}]
    set two [dict create layers {mimcap {{0 0 5 5} {5.5 0 10 5} {20 0 25 5}}}]
    list [guard_rings::arrays $one] [guard_rings::arrays $two]
} -result {{{mimcap 0 0 10 5} {mimcap 20 0 25 5}} {{mimcap 0 0 10 5} {mimcap 20 0 25 5}}}

test check-no-array {a layout without devices fails} -body {
    guard_rings::check [dict create layers {metal1 {{0 0 1 1}}}] {apply {{x y layer} {return vss}}}
} -result {1 {{no array of devices in the layout}}}

# A pfet inside a closed square ring whose one contact has an mcon, as a
# flat layout: tap of kind psub or nwell.
proc ring_layout {tap {mcon 1}} {
    lassign [dict get $guard_rings::taps $tap] diffusion contact
    set layers [dict create pmos {{4 4 6 6}} $diffusion [square_ring] $contact {{0.12 2 0.29 2.17}}]
    if {$mcon} {
        dict set layers viali {{0.12 2 0.29 2.17}}
    }
    return [dict create layers $layers]
}

test check-wrong-tie {a pfet array inside a substrate tie ring fails, inside an n-well tie ring on vdd it passes} -body {
    list [guard_rings::check [ring_layout psub] {apply {{x y layer} {return vss}}}] \
        [lindex [guard_rings::check [ring_layout nwell] {apply {{x y layer} {return vdd}}}] 0]
} -result {{1 {{guard ring around array 1 (pmos, 4.000 4.000 to 6.000 6.000 um) is psub tie, where its devices need nwell tie}}} 0}

test check-no-contact {a closed ring without an mcon on its contacts fails} -body {
    guard_rings::check [ring_layout nwell 0] {apply {{x y layer} {return vdd}}}
} -result {1 {{guard ring around array 1 (pmos, 4.000 4.000 to 6.000 6.000 um) has no contact up to metal1}}}

# TEST LAYOUTS (Magic)
test case-closed {a closed ring on vss passes} -body {
    lassign [check [case_layout closed] case] code output
    list $code [string match "*closed psub ring on vss around array 1*guard rings PASS*" $output]
} -result {0 1}

test case-gap {a ring without one segment fails at the gap} -body {
    lassign [check [case_layout gap] case] code output
    list $code [place_in $output 10.5 8.09 12.5 8.5]
} -result {1 {1 1}}

test case-corner {a ring without a corner piece fails at that corner} -body {
    lassign [check [case_layout corner] case] code output
    list $code [place_in $output 16.5 16.5 16.91 16.91]
} -result {1 {1 1}}

test case-wrong-supply {a substrate ring tied to vdd fails} -body {
    lassign [check [case_layout wrong_supply] case] code output
    list $code [string match "*is on net 'vdd' at *, not vss*" $output]
} -result {1 1}

test case-no-ring {an array with a lone segment and no ring fails} -body {
    lassign [check [case_layout no_ring] case] code output
    list $code [string match "*no guard ring around array 1*" $output]
} -result {1 1}

test case-open-right {of two arrays, the right one open: that one fails, the other passes} -body {
    lassign [check [case_layout open_right] case] code output
    list $code [place_in $output 30.5 8.09 32.5 8.5] [string match "*closed psub ring on vss around array 1*" $output]
} -result {1 {2 1} 1}

test case-open-left {of two arrays, the left one open: that one fails, the other passes} -body {
    lassign [check [case_layout open_left] case] code output
    list $code [place_in $output 10.5 8.09 12.5 8.5] [string match "*closed psub ring on vss around array 2*" $output]
} -result {1 {1 1} 1}

test layout-missing {a missing layout fails} -body {
    lassign [check [file join $scratch none.gds] case] code output
    list $code [string match "*no layout at*" $output]
} -result {1 1}

test layout-garbled {a file that is no GDS fails} -body {
    lassign [check [write garbled.gds "this is no GDS\n"] case] code output
    list $code [string match "*guard_check: *" $output]
} -result {1 1}

test layout-wrong-cell {a layout without the named cell fails} -body {
    lassign [check [case_layout closed] nosuchcell] code output
    list $code [string match "*holds no cell nosuchcell*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
