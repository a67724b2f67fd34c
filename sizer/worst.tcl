package require gmid
package provide worst 1.0

namespace eval worst {}

# ROWS
# The [[spec]] rows of a limits file. Each needs a name, a figure and a min or
# a max, and both must be numbers with min under max.
proc worst::rows {path} {
    set rows [gmid::tables $path spec {name figure}]
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "row $name in $path has neither min nor max"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![gmid::finite [dict get $row $key]]} {
                error "row $name in $path: $key '[dict get $row $key]' is not a number"
            }
        }
        if {[dict exists $row min] && [dict exists $row max] && [dict get $row min] >= [dict get $row max]} {
            error "row $name in $path: min [dict get $row min] is not under max [dict get $row max]"
        }
    }
    return $rows
}

proc worst::row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name among the limits"
}

# What is worst for a row: least for a lower limit, greatest for an upper
# one, and farthest from the middle of a band on either side.
proc worst::kind {row} {
    set low [dict exists $row min]
    set high [dict exists $row max]
    if {$low && $high} {
        return [list farthest [expr {([dict get $row min] + [dict get $row max]) / 2.0}]]
    }
    return [expr {$low ? "least" : "greatest"}]
}

# PICK
# values is a dict of corner to number and corners the corners to judge, in
# order. Every one of them needs a number; values of other corners are left
# out. Returns the worst value (that of the first corner where values tie)
# and every corner that has it, in the order of corners.
proc worst::pick {values corners kind} {
    if {[llength $values] % 2} {
        error "values are not corner and number pairs: $values"
    }
    if {![llength $corners]} {
        error "no corners to judge"
    }
    lassign $kind how target
    if {$how ni {least greatest farthest} || ($how eq "farthest") != ([llength $kind] == 2)
            || ($how eq "farthest" && ![gmid::finite $target])} {
        error "a kind is least, greatest or farthest and a target, not: $kind"
    }

    set keys {}
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            error "no value at $corner"
        }
        set value [dict get $values $corner]
        if {![gmid::finite $value]} {
            error "value of $corner is not a number: '$value'"
        }
        switch -- $how {
            least {dict set keys $corner $value}
            greatest {dict set keys $corner [expr {-$value}]}
            farthest {dict set keys $corner [expr {-abs($value - $target)}]}
        }
    }
    # Values on both sides of a target are rarely equal in binary, so a tie is
    # taken within 1e-12 of the key.
    lassign [gmid::least $keys] -> key
    set tie [expr {1e-12 * max(abs($key), abs($how eq "farthest" ? $target : 0.0))}]
    set worst {}
    dict for {corner each} $keys {
        if {$each - $key <= $tie} {
            lappend worst $corner
        }
    }
    return [dict create value [dict get $values [lindex $worst 0]] corners $worst]
}

# A row judged on values: the worst value and its corners, and the corners
# whose value is outside the row's limits (an inclusive band).
proc worst::judge {row values corners} {
    set result [pick $values $corners [kind $row]]
    set outside {}
    foreach corner $corners {
        set value [dict get $values $corner]
        if {([dict exists $row min] && $value < [dict get $row min])
                || ([dict exists $row max] && $value > [dict get $row max])} {
            lappend outside $corner
        }
    }
    dict set result outside $outside
    return $result
}
