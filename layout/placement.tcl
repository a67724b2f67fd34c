# Placement order of the matched sets. Pure Tcl: no Magic, no kit.
#
# A placement is a list of rows, the bottom row first, and each row a list of
# slots from left to right. A slot holds a group's name, "dummy", "trim" or
# "empty". Positions are counted in pitches, so a centroid is in pitches too.

namespace eval placement {
    variable tolerance 0.5   ;# pitches between the centroids of two groups
    variable weight    2.0   ;# a pitch of centroid error against the log of the aspect ratio
}

# COUNTS
# counts is a dict of group name to unit count, in the order given. Every
# count must be a whole number above zero.
proc placement::check_counts {counts} {
    if {[catch {dict size $counts} size] || $size == 0} {
        error "no groups to place: '$counts'"
    }
    dict for {name count} $counts {
        if {$name in {dummy trim empty}} {
            error "a group may not be named $name"
        }
        if {![string is integer -strict $count]} {
            error "group $name has a count that is no whole number: '$count'"
        }
        if {$count <= 0} {
            error "group $name has a count of $count; a placed group needs at least one unit"
        }
    }
}

# The named groups of a matched set from the tile counts, each with its units.
proc placement::counts_of {groups names} {
    set counts {}
    foreach name $names {
        if {![dict exists $groups $name]} {
            error "the tile counts have no group $name"
        }
        set entry [dict get $groups $name]
        if {![dict exists $entry units]} {
            error "group $name of the tile counts has no units"
        }
        dict set counts $name [dict get $entry units]
    }
    check_counts $counts
    return $counts
}

# LINE
# The slots of one mirror-symmetric line. Slot i and slot N-1-i form a pair,
# and each pair goes whole to one group, so that a group of whole pairs has
# its centroid on the line's centre. The pairs are dealt from the ends inward
# to the group furthest behind its share, which interleaves the groups. A group
# with an odd count takes the middle slot of an odd line; two odd groups of an
# even line share its middle pair, which moves their centroids by half a pitch
# over their counts.
proc placement::line {counts} {
    check_counts $counts
    set total 0
    set odd {}
    dict for {name count} $counts {
        incr total $count
        if {$count % 2} {
            lappend odd $name
        }
    }
    set pairs [expr {$total / 2}]
    # The middle: one slot if the line is odd, and a shared pair for each two
    # groups that are left with a single unit.
    set middle {}
    if {$total % 2} {
        set middle [list [lindex $odd 0]]
        set odd [lrange $odd 1 end]
    }
    set shared [expr {[llength $odd] / 2}]
    set whole [expr {$pairs - $shared}]

    set left {}
    set dealt {}
    dict for {name count} $counts {
        dict set dealt $name 0
    }
    for {set i 0} {$i < $whole} {incr i} {
        set best ""
        set behind -1.0
        dict for {name count} $counts {
            set share [expr {($count / 2) * ($i + 1.0) / $whole}]
            set lag [expr {$share - [dict get $dealt $name]}]
            if {[dict get $dealt $name] < $count / 2 && $lag > $behind + 1e-9} {
                set best $name
                set behind $lag
            }
        }
        dict incr dealt $best
        lappend left $best
    }
    # The shared pairs sit next to the middle, one group on each side.
    set inner_left {}
    set inner_right {}
    foreach {first second} $odd {
        lappend inner_left $first
        set inner_right [linsert $inner_right 0 $second]
    }
    set slots [concat $left $inner_left $middle $inner_right [lreverse $left]]
    if {[llength $slots] != $total} {
        error "placement of [dict keys $counts] gave [llength $slots] slots for $total units"
    }
    check_centroids [list $slots] [dict keys $counts]
    return $slots
}

# RESISTOR BARS
# One row of bars: the matched groups in a mirror-symmetric line, the trim
# segment of group trim at the right end, and ends dummy bars at each end. The
# segment is not a unit and stays out of the centroid.
proc placement::bars {counts trim ends} {
    check_counts $counts
    if {$trim ne "" && ![dict exists $counts $trim]} {
        error "the trim segment belongs to $trim, which is not one of [dict keys $counts]"
    }
    if {![string is integer -strict $ends] || $ends < 0} {
        error "dummy bars at each end must be a whole number, not '$ends'"
    }
    set slots [line $counts]
    if {$trim ne ""} {
        lappend slots trim
    }
    set dummies [lrepeat $ends dummy]
    return [concat $dummies $slots $dummies]
}

# ROW
# Groups that match nothing side by side, in the order given, with ends
# dummy units at each end.
proc placement::row {counts ends} {
    check_counts $counts
    if {![string is integer -strict $ends] || $ends < 0} {
        error "dummy units at each end must be a whole number, not '$ends'"
    }
    set slots {}
    dict for {name count} $counts {
        lappend slots {*}[lrepeat $count $name]
    }
    set dummies [lrepeat $ends dummy]
    return [concat $dummies $slots $dummies]
}

# GRID
# The matched groups in whole rows of one group each, the rows in a
# mirror-symmetric line of their own, and a row of dummies above and below.
# A group that does not fill its rows leaves one short row, the one of its
# rows nearest the centre, with its units centred. The row length is the one
# of least cost: the log of the aspect ratio, twice the centroid error in
# pitches, and the share of empty slots. A row length whose centroids differ
# by more than the tolerance is left out.
proc placement::grid {counts {dummy_rows 1}} {
    check_counts $counts
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set best ""
    for {set columns 1} {$columns <= $total} {incr columns} {
        if {[catch {grid_of $counts $columns $dummy_rows} rows]} {
            continue
        }
        set error [spread $rows [dict keys $counts]]
        set shape [expr {abs(log(double($columns) / [llength $rows]))}]
        set empty [expr {double([llength [lsearch -all [concat {*}$rows] empty]]) / $total}]
        set score [expr {$shape + $placement::weight * $error + $empty}]
        if {$best eq "" || $score < $best_score - 1e-9} {
            set best $rows
            set best_score $score
        }
    }
    if {$best eq ""} {
        error "no grid of [dict keys $counts] keeps the centroids within $placement::tolerance pitch"
    }
    return $best
}

# The grid at a given row length, or an error where its centroids part.
proc placement::grid_of {counts columns {dummy_rows 1}} {
    set row_counts {}
    dict for {name count} $counts {
        dict set row_counts $name [expr {($count + $columns - 1) / $columns}]
    }
    set order [line $row_counts]
    set centre [expr {([llength $order] - 1) / 2.0}]
    # The short row of each group is its row nearest the centre.
    set short {}
    dict for {name count} $counts {
        set left [expr {$count - ([dict get $row_counts $name] - 1) * $columns}]
        if {$left == $columns} {
            continue
        }
        set nearest ""
        set index 0
        foreach row $order {
            if {$row eq $name && ($nearest eq "" ||
                    abs($index - $centre) < abs($nearest - $centre) - 1e-9)} {
                set nearest $index
            }
            incr index
        }
        dict set short $nearest $left
    }
    set rows {}
    for {set i 0} {$i < $dummy_rows} {incr i} {
        lappend rows [lrepeat $columns dummy]
    }
    set index 0
    foreach name $order {
        if {[dict exists $short $index]} {
            set units [dict get $short $index]
            set gap [expr {$columns - $units}]
            set before [expr {$gap / 2}]
            lappend rows [concat [lrepeat $before empty] [lrepeat $units $name] \
                [lrepeat [expr {$gap - $before}] empty]]
        } else {
            lappend rows [lrepeat $columns $name]
        }
        incr index
    }
    for {set i 0} {$i < $dummy_rows} {incr i} {
        lappend rows [lrepeat $columns dummy]
    }
    check_centroids $rows [dict keys $counts]
    return $rows
}

# CENTROIDS
# The centroid {x y} of each group's units, in pitches from the lower left slot.
proc placement::centroids {rows} {
    set sums {}
    set y 0
    foreach row $rows {
        set x 0
        foreach slot $row {
            if {$slot ni {dummy trim empty}} {
                dict lappend sums $slot [list $x $y]
            }
            incr x
        }
        incr y
    }
    set result {}
    dict for {name points} $sums {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set n [llength $points]
        dict set result $name [list [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    return $result
}

# The largest distance, in either axis, between the centroids of two groups.
proc placement::spread {rows names} {
    set centroids [centroids $rows]
    set worst 0.0
    foreach a $names {
        foreach b $names {
            if {![dict exists $centroids $a] || ![dict exists $centroids $b]} {
                error "group [expr {[dict exists $centroids $a] ? $b : $a}] has no unit in the placement"
            }
            foreach axis {0 1} {
                set d [expr {abs([lindex [dict get $centroids $a] $axis] - [lindex [dict get $centroids $b] $axis])}]
                if {$d > $worst} {
                    set worst $d
                }
            }
        }
    }
    return $worst
}

proc placement::check_centroids {rows names} {
    variable tolerance
    set worst [spread $rows $names]
    if {$worst > $tolerance + 1e-9} {
        error "the centroids of [join $names { and }] lie [format %.3f $worst] pitch apart, over $tolerance"
    }
}
