# The guard-ring check on a flat layout that Magic saved as .mag. Pure Tcl:
# Magic runs it after flattening the cell, and gives it a probe that names
# the net under a point.

namespace eval guard_rings {
    variable unit    0.005   ;# um per unit of a .mag written at magscale 1 2
    variable gap     8.0     ;# devices closer than this belong to one array
    variable reach  10.0     ;# um around an array in which its ring is looked for
    variable band    0.5     ;# a ring contact lies this close outside the ring's inner edge
    variable devices {xpolyres mimcap nmos pmos nmoslvt pmoslvt}
    variable taps {psub {psubdiff psubdiffcont} nwell {nsubdiff nsubdiffcont}}
    variable supply {psub vss nwell vdd}
}

# LAYOUT
# The rectangles of each layer in um, and the labels as {name layer x y}.
proc guard_rings::read_mag {path} {
    variable unit
    if {![file readable $path]} {
        error "no flat layout at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "$path is no Magic layout"
    }
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        error "$path is not at magscale 1 2"
    }
    set layers {}
    set labels {}
    set layer ""
    foreach line [lrange $lines 1 end] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[string match rect* $line]} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
                error "unparsed line in $path: $line"
            }
            dict lappend layers $layer [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $unit}}]
        } elseif {[string match rlabel* $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 8} {
                error "unparsed line in $path: $line"
            }
            lassign [lrange $words 3 6] x0 y0 x1 y1
            lappend labels [list [lindex $words end] [lindex $words 1] \
                [expr {($x0 + $x1) * $unit / 2.0}] [expr {($y0 + $y1) * $unit / 2.0}]]
        }
    }
    if {$layer ne "end"} {
        error "$path ends before its << end >> line"
    }
    return [dict create layers $layers labels $labels]
}

proc guard_rings::rects {layout names} {
    set found {}
    foreach name $names {
        if {[dict exists $layout layers $name]} {
            lappend found {*}[dict get $layout layers $name]
        }
    }
    return $found
}

# ARRAYS
# Devices within the gap of one another form one array. Returns a list of
# {kind x0 y0 x1 y1}, where kind is the device layer that most of it holds.
proc guard_rings::arrays {layout} {
    variable devices
    variable gap
    set boxes {}
    set kinds {}
    foreach layer $devices {
        foreach rect [rects $layout $layer] {
            lappend boxes $rect
            lappend kinds $layer
        }
    }
    set n [llength $boxes]
    for {set i 0} {$i < $n} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $boxes $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $boxes $j] bx0 by0 bx1 by1
            if {$bx0 - $ax1 < $gap && $ax0 - $bx1 < $gap && $by0 - $ay1 < $gap && $ay0 - $by1 < $gap} {
                set a [root parent $i]
                set b [root parent $j]
                if {$a != $b} {
                    set parent($a) $b
                }
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} {
        dict lappend groups [root parent $i] $i
    }
    set result {}
    dict for {root members} $groups {
        set box [lindex $boxes [lindex $members 0]]
        set count {}
        foreach i $members {
            set box [union $box [lindex $boxes $i]]
            dict incr count [lindex $kinds $i]
        }
        set kind [lindex [lsort -stride 2 -index 1 -integer -decreasing $count] 0]
        lappend result [list $kind {*}$box]
    }
    return [lsort -real -index 2 [lsort -real -index 1 $result]]
}

proc guard_rings::root {name i} {
    upvar 1 $name parent
    while {$parent($i) != $i} {
        set i $parent($i)
    }
    return $i
}

proc guard_rings::union {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]]
}

proc guard_rings::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

# TAP COVER
# The tap rectangles inside a window as horizontal bands, each {y0 y1
# intervals} with the x intervals that the tap covers across the whole band.
# Bands with the same intervals are merged, so that the contacts along a
# ring's side add no edges.
proc guard_rings::bands {rects window} {
    lassign $window wx0 wy0 wx1 wy1
    set clipped {}
    set ys [list $wy0 $wy1]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set x0 [expr {max($x0, $wx0)}]
        set y0 [expr {max($y0, $wy0)}]
        set x1 [expr {min($x1, $wx1)}]
        set y1 [expr {min($y1, $wy1)}]
        if {$x0 < $x1 && $y0 < $y1} {
            lappend clipped [list $x0 $y0 $x1 $y1]
            lappend ys $y0 $y1
        }
    }
    set ys [lsort -real -unique $ys]
    set pending [lsort -real -index 1 $clipped]
    set next 0
    set active {}
    set result {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        while {$next < [llength $pending] && [lindex $pending $next 1] <= $low} {
            lappend active [lindex $pending $next]
            incr next
        }
        set active [lmap rect $active {expr {[lindex $rect 3] >= $high ? $rect : [continue]}}]
        set spans [lmap rect $active {list [lindex $rect 0] [lindex $rect 2]}]
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x0 x1
            if {[llength $merged] && $x0 <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max($x1, [lindex $merged end 1])}]
            } else {
                lappend merged $span
            }
        }
        if {[llength $result] && [lindex $result end 2] eq $merged} {
            lset result end 1 $high
        } else {
            lappend result [list $low $high $merged]
        }
    }
    return $result
}

# RING
# Floods the space around the array's centre on a grid cut at every edge of
# the tap cover. A closed ring stops the flood inside the window. An open
# one lets it out, and the gap is the last cell of the way out that lies
# inside the outline of the ring. The flood also steps diagonally, because
# two taps that meet only at a point, as where a corner piece is missing,
# leave the ring open. Returns {closed X0 Y0 X1 Y1} with the outline of the
# flooded space, which is the inside of the ring, or {open X Y}.
proc guard_rings::flood {bands window start} {
    lassign $window wx0 wy0 wx1 wy1
    set xs [list $wx0 $wx1]
    set ys {}
    foreach band $bands {
        lappend ys [lindex $band 0] [lindex $band 1]
        foreach span [lindex $band 2] {
            lappend xs {*}$span
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # covered cells
    set j 0
    foreach band $bands {
        foreach span [lindex $band 2] {
            lassign $span x0 x1
            for {set i [lsearch -exact -real $xs $x0]} {[lindex $xs $i] < $x1} {incr i} {
                set covered($i,$j) 1
            }
        }
        incr j
    }

    lassign $start sx sy
    set si [cell_of $xs $sx]
    set sj [cell_of $ys $sy]
    if {[info exists covered($si,$sj)]} {
        error "the centre of the array lies under tap"
    }
    set from($si,$sj) ""
    set queue [list [list $si $sj]]
    set head 0
    lassign [list $si $sj $si $sj] imin jmin imax jmax
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        set imin [expr {min($imin, $i)}]
        set imax [expr {max($imax, $i)}]
        set jmin [expr {min($jmin, $j)}]
        set jmax [expr {max($jmax, $j)}]
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            return [list open {*}[gap_place $xs $ys [array get from] $i $j $bands]]
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {![info exists covered($a,$b)] && ![info exists from($a,$b)]} {
                set from($a,$b) [list $i $j]
                lappend queue [list $a $b]
            }
        }
    }
    return [list closed [lindex $xs $imin] [lindex $ys $jmin] [lindex $xs $imax+1] [lindex $ys $jmax+1]]
}

proc guard_rings::cell_of {edges value} {
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        if {$value >= [lindex $edges $k] && $value < [lindex $edges $k+1]} {
            return $k
        }
    }
    error "$value lies outside the window"
}

# The last cell of the way out inside the outline of the tap cover.
proc guard_rings::gap_place {xs ys from_list i j bands} {
    array set from $from_list
    set outline [outline $bands]
    lassign $outline ox0 oy0 ox1 oy1
    set place ""
    set cell [list $i $j]
    while {$cell ne ""} {
        lassign $cell a b
        set x [expr {([lindex $xs $a] + [lindex $xs $a+1]) / 2.0}]
        set y [expr {([lindex $ys $b] + [lindex $ys $b+1]) / 2.0}]
        if {$x > $ox0 && $x < $ox1 && $y > $oy0 && $y < $oy1} {
            set place [list $x $y]
            break
        }
        set cell $from($a,$b)
    }
    if {$place eq ""} {
        error "no gap found on the way out"
    }
    return $place
}

proc guard_rings::outline {bands} {
    set box ""
    foreach band $bands {
        foreach span [lindex $band 2] {
            set rect [list [lindex $span 0] [lindex $band 0] [lindex $span 1] [lindex $band 1]]
            set box [expr {$box eq "" ? $rect : [union $box $rect]}]
        }
    }
    return $box
}

# CHECK
# Every array needs one closed ring of tap around it, substrate tie around
# NMOS, resistors and capacitors and n-well tie around PMOS, with a contact
# up to metal1 on its supply. probe is a command that takes x, y and a layer
# and returns the name of the net there. Returns {failures lines}.
proc guard_rings::check {layout probe} {
    variable reach
    variable taps
    variable supply
    variable band
    set arrays [arrays $layout]
    if {![llength $arrays]} {
        return [list 1 [list "no array of devices in the layout"]]
    }
    set failures 0
    set lines {}
    set index 0
    foreach array $arrays {
        incr index
        lassign $array kind x0 y0 x1 y1
        set name [format "array %d (%s, %.3f %.3f to %.3f %.3f um)" $index $kind $x0 $y0 $x1 $y1]
        set need [expr {$kind eq "pmos" ? "nwell" : "psub"}]
        set box [list $x0 $y0 $x1 $y1]
        set window [list [expr {$x0 - $reach}] [expr {$y0 - $reach}] [expr {$x1 + $reach}] [expr {$y1 + $reach}]]

        # the tap around the array, of either kind, and its contacts
        set around {}
        set contacts {}
        foreach type {psub nwell} {
            lassign [dict get $taps $type] diffusion contact_layer
            foreach layer [list $diffusion $contact_layer] {
                foreach rect [rects $layout $layer] {
                    if {![overlaps $rect $box] && [overlaps $rect $window]} {
                        lappend around $rect
                        if {$layer eq $contact_layer} {
                            lappend contacts [list $type $rect]
                        }
                    }
                }
            }
        }
        set bands [bands $around $window]
        set outline [outline $bands]
        if {$outline eq "" || [lindex $outline 0] >= $x0 || [lindex $outline 1] >= $y0 ||
                [lindex $outline 2] <= $x1 || [lindex $outline 3] <= $y1} {
            incr failures
            lappend lines "no guard ring around $name"
            continue
        }
        set result [flood $bands $window [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]]
        if {[lindex $result 0] eq "open"} {
            incr failures
            lappend lines [format "guard ring open around %s at %.3f %.3f um" $name {*}[lrange $result 1 2]]
            continue
        }

        # the ring's contacts up to metal1, just outside the flooded space
        lassign [lrange $result 1 4] fx0 fy0 fx1 fy1
        set contact ""
        set type ""
        foreach tap $contacts {
            lassign $tap kind_of rect
            lassign $rect cx0 cy0 cx1 cy1
            set inside [expr {$cx0 >= $fx0 && $cy0 >= $fy0 && $cx1 <= $fx1 && $cy1 <= $fy1}]
            set near [expr {$cx1 > $fx0 - $band && $cy1 > $fy0 - $band && $cx0 < $fx1 + $band && $cy0 < $fy1 + $band}]
            if {$inside || !$near} {
                continue
            }
            foreach via [rects $layout viali] {
                if {[overlaps $via $rect]} {
                    set contact $via
                    set type $kind_of
                    break
                }
            }
            if {$contact ne ""} {
                break
            }
        }
        if {$contact eq ""} {
            incr failures
            lappend lines "guard ring around $name has no contact up to metal1"
            continue
        }
        if {$type ne $need} {
            incr failures
            lappend lines "guard ring around $name is $type tie, where its devices need $need tie"
            continue
        }
        lassign $contact vx0 vy0 vx1 vy1
        set px [expr {($vx0 + $vx1) / 2.0}]
        set py [expr {($vy0 + $vy1) / 2.0}]
        set net [{*}$probe $px $py viali]
        if {$net ne [dict get $supply $need]} {
            incr failures
            lappend lines [format "guard ring around %s is on net '%s' at %.3f %.3f um, not %s" \
                $name $net $px $py [dict get $supply $need]]
            continue
        }
        lappend lines "closed $need ring on $net around $name"
    }
    return [list $failures $lines]
}
