# The tiler's plan of a cell: which leaf cells go where, and the metal that
# joins them, from the tile counts and the sizer's subcircuit. Pure Tcl: the
# plan is a list of cells, each a list of steps that build_tiled.tcl hands to
# Magic. Coordinates are in um on the 5 nm grid.
#
# Steps, in order:
#   leaf CELL PROC ARGS...          paint a leaf cell with PROC
#   load CELL                       go on in CELL, a new cell
#   place CELL X Y ?TURN?           put CELL's origin at X Y, or turned by 90
#                                   degrees with its lower left corner there
#   rect LAYER X0 Y0 X1 Y1
#   pin NAME LAYER X0 Y0 X1 Y1 INDEX
#   label NAME LAYER X0 Y0 X1 Y1     a net's name, no port

set tiler_here [file dirname [file normalize [info script]]]
source [file join $tiler_here placement.tcl]
source [file join $tiler_here spice.tcl]
source [file join $tiler_here paint_unit.tcl]
source [file join $tiler_here paint_passive.tcl]

namespace eval tiler {
    variable resistor  sky130_fd_pr__res_xhigh_po
    variable capacitor sky130_fd_pr__cap_mim_m3_1
    variable room        4.0    ;# around each array, for its guard ring
    variable track       0.5    ;# metal3 track and metal2 stub width
    variable track_pitch 1.0
    variable port_gap    3      ;# track levels between two end tracks
    variable clearance   {psub 1.0 nwell 2.0}   ;# array to the ring's tap, n-well spacing 1.27 between wells
    variable unit_gap    0.44   ;# between the diffusions of two units side by side
    variable trunk       1.0    ;# metal4 trunk of a net beside the stacked arrays
    variable trunk_pitch 2.0
    variable stack_gap   6.0    ;# keeps the devices of two arrays over 8 um apart for the guard-ring check
    variable via         0.4    ;# via1 and via2, drawn with their metal
    variable via3        0.5
    variable via4        1.6
    variable capm_space  0.84   ;# capm.2a, between the units of one row
    variable capm_metal3 1.54   ;# capm.3 0.14 and capm.11 1.34 to the next row's metal3, and 0.06 to spare
    variable left_bus    2.0    ;# metal5, met5.1 1.6
    variable left_pitch  5.0
    variable right_bus   1.0    ;# metal4
    variable right_pitch 2.0
    variable pads {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
}

# SUBCIRCUIT
# The ports and the instances of subcircuit name in a SPICE file, each
# instance as {name nets model params}.
proc tiler::read_subcircuit {path name} {
    set subcircuit [spice::read_subcircuit $path $name "subcircuit file"]
    if {![llength [dict get $subcircuit ports]]} {
        error "subcircuit $name in $path has no ports"
    }
    set instances {}
    foreach line [dict get $subcircuit lines] {
        set words [regexp -all -inline {\S+} $line]
        set params {}
        set rest {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend rest $word
            }
        }
        if {[llength $rest] < 2} {
            error "instance [lindex $words 0] of $name in $path has no nets: $line"
        }
        lappend instances [list [lindex $words 0] [lrange $rest 0 end-1] [lindex $rest end] $params]
    }
    return [dict create ports [dict get $subcircuit ports] instances $instances]
}

# The instances of one group: XGROUP_1, XGROUP_2, ... and XGROUP_trim.
proc tiler::members {subcircuit group} {
    set found {}
    foreach instance [dict get $subcircuit instances] {
        if {[regexp "^\[Xx\]${group}_(\\d+|trim)\$" [lindex $instance 0]]} {
            lappend found $instance
        }
    }
    return $found
}

# A resistor group as the chain that the subcircuit writes: the nets at its
# two ends, its body net and the l of each bar in chain order.
proc tiler::chain {subcircuit group} {
    variable resistor
    set bars [members $subcircuit $group]
    if {![llength $bars]} {
        error "the subcircuit has no instance of group $group"
    }
    set lengths {}
    set bodies {}
    set previous ""
    foreach bar $bars {
        lassign $bar name nets model params
        if {$model ne $resistor || [llength $nets] != 3 || ![dict exists $params l]} {
            error "$name is no $resistor with three nets and an l"
        }
        lassign $nets t1 t2 body
        if {$previous ne "" && $t1 ne $previous} {
            error "$name does not follow the chain of $group: it starts on $t1, not $previous"
        }
        set previous $t2
        lappend lengths [dict get $params l]
        lappend bodies $body
    }
    if {[llength [lsort -unique $bodies]] != 1} {
        error "the bars of $group sit on more than one body net: [lsort -unique $bodies]"
    }
    return [dict create start [lindex $bars 0 1 0] end $previous body [lindex $bodies 0] lengths $lengths]
}

# A capacitor group: its top and bottom nets and its count.
proc tiler::plates {subcircuit group} {
    variable capacitor
    set units [members $subcircuit $group]
    if {![llength $units]} {
        error "the subcircuit has no instance of group $group"
    }
    set nets [lsort -unique [lmap unit $units {lindex $unit 1}]]
    if {[llength $nets] != 1 || [llength [lindex $nets 0]] != 2} {
        error "the units of $group do not share one top and one bottom net: $nets"
    }
    foreach unit $units {
        if {[lindex $unit 2] ne $capacitor} {
            error "[lindex $unit 0] is no $capacitor"
        }
    }
    lassign [lindex $nets 0] top bottom
    return [dict create top $top bottom $bottom count [llength $units]]
}

# TILE COUNTS
# The groups of the tile counts that belong to cell and are of device.
proc tiler::groups_of {groups cell device} {
    set names {}
    dict for {name entry} $groups {
        if {[dict exists $entry cell] && [dict get $entry cell] eq $cell &&
            [dict exists $entry device] && [dict get $entry device] eq $device} {
            lappend names $name
        }
    }
    return $names
}

# The same, refused where the cell has none.
proc tiler::matched {groups cell device} {
    set names [groups_of $groups $cell $device]
    if {![llength $names]} {
        error "the tile counts give $cell no group of $device"
    }
    return $names
}

proc tiler::number {value what} {
    if {![string is double -strict $value] || $value < 0} {
        error "$what is no length: '$value'"
    }
    return $value
}

proc tiler::coordinate {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc tiler::rect {layer x0 y0 x1 y1} {
    return [list rect $layer [coordinate $x0] [coordinate $y0] [coordinate $x1] [coordinate $y1]]
}

# A square contact of the given size centred on x y, with a pad of each of
# its two metals around it, so that a contact at the end of a wire keeps its
# enclosure in every direction. Returns a list of steps.
proc tiler::contact {layer size x y} {
    variable pads
    lassign [dict get $pads $layer] lower upper
    set steps {}
    foreach {metal grow} [list $lower 0.1 $upper [expr {$layer eq "via4" ? 0.15 : 0.1}]] {
        set h [expr {$size / 2.0 + $grow}]
        lappend steps [rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    }
    set h [expr {$size / 2.0}]
    lappend steps [rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    return $steps
}

# Intervals {low high key} on levels, lowest level first, so that no two on
# one level overlap. Returns a dict of key to level.
proc tiler::levels {intervals} {
    set ends {}
    set result {}
    foreach interval [lsort -real -index 0 [lsort -real -index 1 $intervals]] {
        lassign $interval low high key
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] >= $low} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $level $high
        }
        dict set result $key $level
    }
    return $result
}

# GUARD RING
# A closed ring of guard pieces of kind around the box x0 y0 x1 y1, at least
# clearance away from it. The pieces are 2 um segments, so the ring takes
# the next whole number of them along each side. Returns {steps outline},
# the outline being the ring's outer tap edge.
proc tiler::ring {kind x0 y0 x1 y1} {
    set clearance [dict get $tiler::clearance $kind]
    set segment $paint_passive::segment
    set tap $paint_passive::tap
    set columns [expr {int(ceil(($x1 - $x0 + 2 * $clearance) / $segment - 1e-9))}]
    set rows [expr {int(ceil(($y1 - $y0 + 2 * $clearance) / $segment - 1e-9))}]
    set left [expr {floor(($columns * $segment - ($x1 - $x0)) / 2.0 * 200) / 200.0}]
    set below [expr {floor(($rows * $segment - ($y1 - $y0)) / 2.0 * 200) / 200.0}]
    set ox [expr {$x0 - $left - $tap}]
    set oy [expr {$y0 - $below - $tap}]
    set steps {}
    foreach piece [paint_passive::ring_pieces $kind $columns $rows] {
        lassign $piece cell x y turn
        lappend steps [list place $cell [coordinate [expr {$ox + $x}]] [coordinate [expr {$oy + $y}]] $turn]
    }
    set outline [list $ox $oy [expr {$ox + 2 * $tap + $columns * $segment}] [expr {$oy + 2 * $tap + $rows * $segment}]]
    return [list $steps [lmap value $outline {coordinate $value}]]
}

proc tiler::guard_leaves {kind} {
    return [list [list leaf guard_$kind paint_passive::guard $kind] [list leaf guard_${kind}_corner paint_passive::corner $kind]]
}

# Steps from metal1 at x y up to metal4 or metal5, one via a step, each a
# little higher.
proc tiler::stair {x y {top metal5}} {
    variable via
    variable via3
    variable via4
    set steps [contact via1 $via $x $y]
    lappend steps [rect metal2 [expr {$x - $via / 2.0}] $y [expr {$x + $via / 2.0}] [expr {$y + 1.0}]]
    lappend steps {*}[contact via2 $via $x [expr {$y + 1.0}]]
    lappend steps [rect metal3 [expr {$x - $via3 / 2.0}] [expr {$y + 1.0}] [expr {$x + $via3 / 2.0}] [expr {$y + 2.0}]]
    lappend steps {*}[contact via3 $via3 $x [expr {$y + 2.0}]]
    if {$top eq "metal5"} {
        lappend steps [rect metal4 [expr {$x - $via3 / 2.0}] [expr {$y + 2.0}] [expr {$x + $via3 / 2.0}] [expr {$y + 3.2}]]
        lappend steps {*}[contact via4 $via4 $x [expr {$y + 3.2}]]
    }
    return $steps
}

# RESISTOR ARRAY
# The bars of the resistor groups of a cell in one row, from placement::bars,
# joined in chain order by metal3 tracks above and below the row, with a
# metal2 stub from each head to its track. A group's chain runs through its
# bars from left to right, the trim segment last, so its joins alternate
# between the tops and the bottoms. The free head at each end of a chain has
# a track of its own to the array's left edge. Returns a dict: steps, ports
# as a list of {net side y} at the left edge x = -room, the body net, the
# tie's and the lowest track's y and the extent with the ring and tracks.
proc tiler::bar_array {cell groups subcircuit} {
    variable room
    variable track
    variable track_pitch
    variable via

    set names [matched $groups $cell $tiler::resistor]
    set counts [placement::counts_of $groups $names]
    set trim ""
    set ends 0
    set sizes {}
    set chains {}
    foreach name $names {
        set entry [dict get $groups $name]
        set units [dict get $counts $name]
        set length [number [dict get $entry l] "l of $name"]
        set width [number [dict get $entry w] "w of $name"]
        lappend sizes [list $width $length]
        set segment [expr {[dict exists $entry trim] ? [number [dict get $entry trim] "trim of $name"] : 0}]
        set chain [chain $subcircuit $name]
        set expected [expr {$units + ($segment > 0)}]
        if {[llength [dict get $chain lengths]] != $expected} {
            error "group $name has $expected bars in the tile counts and [llength [dict get $chain lengths]] in the subcircuit"
        }
        foreach l [lrange [dict get $chain lengths] 0 $units-1] {
            if {abs($l - $length) > 1e-6} {
                error "a unit of $name is l = $l in the subcircuit and $length in the tile counts"
            }
        }
        if {$segment > 0} {
            if {$trim ne ""} {
                error "both $trim and $name have a trim segment; a bar array holds one"
            }
            set trim $name
            if {abs([lindex [dict get $chain lengths] end] - $segment) > 1e-6} {
                error "the trim segment of $name is l = [lindex [dict get $chain lengths] end] in the subcircuit and $segment in the tile counts"
            }
        }
        if {[dict exists $entry dummies] && [string is integer -strict [dict get $entry dummies]]} {
            set ends [expr {max($ends, [dict get $entry dummies])}]
        }
        dict set chains $name $chain
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "the resistor groups of $cell differ in unit size: [lsort -unique $sizes]"
    }
    lassign [lindex $sizes 0] width length
    set slots [placement::bars $counts $trim $ends]

    # Where each group's chain runs.
    set at {}
    set index 0
    foreach slot $slots {
        if {$slot eq "trim"} {
            dict lappend at $trim $index
        } elseif {$slot ne "dummy"} {
            dict lappend at $slot $index
        }
        incr index
    }
    if {$trim ne ""} {
        # the segment goes after the units of its group
        set list [dict get $at $trim]
        dict set at $trim [concat [lsort -integer [lrange $list 0 end-1]] [lindex $list end]]
    }

    # Joins and ends, side by side.
    set wires {}
    set ports {}
    foreach name $names {
        set bars [dict get $at $name]
        set n [llength $bars]
        for {set i 1} {$i < $n} {incr i} {
            set side [expr {$i % 2 ? "top" : "bottom"}]
            set a [lindex $bars $i-1]
            set b [lindex $bars $i]
            lappend wires [list $side $a $b ""]
        }
        set chain [dict get $chains $name]
        set last_side [expr {$n == 1 ? "top" : (($n - 1) % 2 ? "bottom" : "top")}]
        lappend wires [list bottom -1 [lindex $bars 0] [dict get $chain start]]
        lappend wires [list $last_side -1 [lindex $bars end] [dict get $chain end]]
    }
    # The joins take the levels nearest the bars; each end track runs on a
    # level of its own beyond them, port_gap levels apart, because the ends
    # run side by side to the left edge and couple along their length.
    set level {}
    foreach side {top bottom} {
        set intervals {}
        set ends {}
        set key 0
        foreach wire $wires {
            if {[lindex $wire 0] eq $side} {
                if {[lindex $wire 3] eq ""} {
                    lappend intervals [list [lindex $wire 1] [lindex $wire 2] $key]
                } else {
                    lappend ends $key
                }
            }
            incr key
        }
        set levels [levels $intervals]
        set next [expr {[dict size $levels] ? [tcl::mathfunc::max {*}[dict values $levels]] + $tiler::port_gap : 0}]
        foreach key $ends {
            dict set levels $key $next
            incr next $tiler::port_gap
        }
        dict set level $side $levels
    }

    # Geometry.
    set pitch [paint_passive::bar_pitch $width]
    set unit_heads [paint_passive::heads $width $length]
    set trim_heads [expr {$trim eq "" ? "" : [paint_passive::heads $width [dict get $groups $trim trim]]}]
    set top [expr {[lindex [dict get $unit_heads t2] 3] + 0.2}]
    set unit_cell res_unit
    set trim_cell [expr {$trim eq "" ? "" : "res_trim_[string tolower $trim]"}]
    set steps [list [list leaf $unit_cell paint_passive::resistor $width $length]]
    if {$trim ne ""} {
        lappend steps [list leaf $trim_cell paint_passive::resistor $width [dict get $groups $trim trim]]
    }
    lappend steps {*}[guard_leaves psub] [list load ${cell}_bars]
    lassign [ring psub 0 0 [expr {[llength $slots] * $pitch}] $top] ring_steps ring_outline
    lappend steps {*}$ring_steps
    set index 0
    foreach slot $slots {
        set x [expr {$index * $pitch}]
        lappend steps [list place [expr {$slot eq "trim" ? $trim_cell : $unit_cell}] [coordinate $x] 0]
        if {$slot eq "dummy"} {
            # both heads on the bar's own tie
            lassign [dict get $unit_heads t1] hx0
            lappend steps [rect metal1 [expr {$x + $hx0}] 0 [expr {$x + $hx0 + 0.6}] [lindex [dict get $unit_heads t2] 3]]
        }
        incr index
    }
    set key 0
    set bottom_levels [expr {[llength [dict values [dict get $level bottom]]] ? [tcl::mathfunc::max {*}[dict values [dict get $level bottom]]] + 1 : 0}]
    foreach wire $wires {
        lassign $wire side a b net
        set lv [dict get $level $side $key]
        set y [expr {$side eq "top" ? $top + $room + $lv * $track_pitch : -($room + $lv * $track_pitch)}]
        set half [expr {$track / 2.0}]
        set x1 [expr {($b + 0.5) * $pitch + $half}]
        set x0 [expr {$a < 0 ? -$room : ($a + 0.5) * $pitch - $half}]
        lappend steps [rect metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
        foreach bar [list $a $b] {
            if {$bar < 0} {
                continue
            }
            set heads [expr {[lindex $slots $bar] eq "trim" ? $trim_heads : $unit_heads}]
            set head [dict get $heads [expr {$side eq "top" ? "t2" : "t1"}]]
            set xc [expr {($bar + 0.5) * $pitch}]
            set yh [expr {([lindex $head 1] + [lindex $head 3]) / 2.0}]
            lappend steps {*}[contact via1 $via $xc $yh]
            lappend steps {*}[contact via2 $via $xc $y]
            lappend steps [rect metal2 [expr {$xc - $half}] [expr {min($y, $yh) - $half}] \
                [expr {$xc + $half}] [expr {max($y, $yh) + $half}]]
        }
        if {$net ne ""} {
            lappend ports [list $net $side [coordinate $y]]
        }
        incr key
    }
    set lowest [expr {-($room + ($bottom_levels - 1) * $track_pitch) - $track / 2.0}]
    set bars_right [expr {[llength $slots] * $pitch}]
    set top_levels [expr {[dict size [dict get $level top]] ? [tcl::mathfunc::max {*}[dict values [dict get $level top]]] + 1 : 0}]
    set highest [expr {$top + $room + ($top_levels - 1) * $track_pitch + $track / 2.0}]
    lassign $ring_outline -> -> ring_right
    return [dict create steps $steps ports $ports slots $slots \
        body [dict get [dict get $chains [lindex $names 0]] body] \
        low [coordinate $lowest] tie [coordinate 0.205] right [coordinate $bars_right] \
        extent [list [expr {-$room}] [coordinate $lowest] $ring_right [coordinate [expr {max($highest, [lindex $ring_outline 3])}]]]]
}

# TRANSISTOR ARRAY
# The units of the transistor groups in names, drawn with the unit cells of
# paint_unit: a pair as placement::grid lays it out (style grid) or
# interleaved in one row (style line), and groups that match nothing side by
# side in one row (style row), with dummy units at the ends. A unit's d, g
# and s reach metal3 tracks above its row, one for each net of the row, by
# metal2 stubs; a terminal on the body's net is strapped to the body strip in
# metal1, as is every terminal of a dummy unit. The tracks end at the array's
# left edge, x = -room, and the body strips run on across the guard ring,
# which ties them. Returns {steps ports extent body kind}: ports is a list of
# {net y}, extent the outline of the ring.
proc tiler::unit_array {cell name names style groups subcircuit} {
    variable room
    variable track
    variable track_pitch
    variable via
    variable unit_gap

    # sizes and units
    set sizes {}
    set ends 0
    foreach group $names {
        if {![dict exists $groups $group]} {
            error "the tile counts have no group $group"
        }
        set entry [dict get $groups $group]
        lappend sizes [list [dict get $entry device] [number [dict get $entry w] "w of $group"] [number [dict get $entry l] "l of $group"]]
        if {[dict exists $entry dummies] && [string is integer -strict [dict get $entry dummies]]} {
            set ends [expr {max($ends, [dict get $entry dummies])}]
        }
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "the groups [join $names {, }] differ in device or size: [lsort -unique $sizes]"
    }
    lassign [lindex $sizes 0] device width length
    set type [expr {[string match *pfet* $device] ? "pfet" : "nfet"}]
    set unit_cell unit_${type}_l[string map {. p} [format %.1f $length]]
    set counts [placement::counts_of $groups $names]
    set units {}
    foreach group $names {
        set found [lsort -dictionary -index 0 [members $subcircuit $group]]
        if {[llength $found] != [dict get $counts $group]} {
            error "group $group has [dict get $counts $group] units in the tile counts and [llength $found] in the subcircuit"
        }
        foreach instance $found {
            lassign $instance instance_name nets model params
            if {$model ne $device || [llength $nets] != 4} {
                error "$instance_name is no $device with four nets"
            }
        }
        dict set units $group $found
    }
    switch -- $style {
        grid { set rows [placement::grid $counts] }
        line { set rows [list [placement::bars $counts "" $ends]] }
        row { set rows [list [placement::row $counts $ends]] }
        default { error "no array style $style" }
    }
    set bodies [lsort -unique [lmap instance [concat {*}[dict values $units]] {lindex $instance 1 3}]]
    if {[llength $bodies] != 1} {
        error "the units of [join $names {, }] sit on more than one body net: $bodies"
    }
    set body [lindex $bodies 0]

    # geometry of the unit
    set terminals [paint_unit::terminals $width $length]
    set span [paint_unit::span $length]
    set pitch [expr {$span + $unit_gap}]
    lassign [dict get $terminals b] bx0 by0 bx1 by1
    set unit_top [lindex [dict get $terminals g] 3]
    set unit_bottom [expr {$by0 - 0.1}]

    set steps [list [list leaf $unit_cell paint_unit::device $type $width $length] \
        {*}[guard_leaves [expr {$type eq "pfet" ? "nwell" : "psub"}]] [list load ${cell}_$name]]
    set ports {}
    set taken {}
    set y [expr {-$unit_bottom}]
    foreach row $rows {
        # the row's units and their nets
        set placed {}
        set column 0
        foreach slot $row {
            if {$slot ne "empty"} {
                set x [expr {$column * $pitch}]
                if {$slot eq "dummy"} {
                    set nets [list $body $body $body $body]
                } else {
                    dict incr taken $slot
                    set index [dict get $taken $slot]
                    set nets [lindex [dict get $units $slot] $index-1 1]
                }
                lappend placed [list $x $nets]
                lappend steps [list place $unit_cell [coordinate $x] [coordinate $y]]
            }
            incr column
        }
        set row_nets {}
        foreach unit $placed {
            foreach net [lrange [lindex $unit 1] 0 2] {
                if {$net ne $body && $net ni $row_nets} {
                    lappend row_nets $net
                }
            }
        }
        set row_nets [lsort $row_nets]
        set track_y {}
        set k 0
        foreach net $row_nets {
            dict set track_y $net [expr {$y + $unit_top + 1.0 + $k * $track_pitch}]
            incr k
        }

        # terminals to the tracks or to the body strip
        set reach {}
        foreach unit $placed {
            lassign $unit x nets
            foreach terminal {d g s} net [lrange $nets 0 2] {
                lassign [dict get $terminals $terminal] tx0 ty0 tx1 ty1
                set xc [expr {$x + ($tx0 + $tx1) / 2.0}]
                if {$net eq $body} {
                    set strap [expr {$terminal eq "g" ? 0.1 : ($tx1 - $tx0) / 2.0}]
                    lappend steps [rect metal1 [expr {$xc - $strap}] [expr {$y + $by0}] [expr {$xc + $strap}] [expr {$y + $ty1}]]
                    continue
                }
                set yt [dict get $track_y $net]
                set yh [expr {$y + ($terminal eq "g" ? ($ty0 + $ty1) / 2.0 : ($ty0 + $ty1) / 2.0)}]
                lappend steps {*}[contact via1 $via $xc $yh]
                lappend steps {*}[contact via2 $via $xc $yt]
                lappend steps [rect metal2 [expr {$xc - $track / 2.0}] $yh [expr {$xc + $track / 2.0}] $yt]
                dict set reach $net [expr {max([expr {[dict exists $reach $net] ? [dict get $reach $net] : -1e9}], $xc)}]
            }
        }
        dict for {net yt} $track_y {
            lappend steps [rect metal3 [expr {-$room}] [expr {$yt - $track / 2.0}] \
                [expr {[dict get $reach $net] + $track / 2.0}] [expr {$yt + $track / 2.0}]]
            lappend ports [list $net [coordinate $yt]]
        }

        # the body strip across the row and out across the ring, and one
        # n-well under a row of PMOS units, whose own wells lie too close
        set last [lindex $placed end 0]
        lappend steps [rect metal1 [expr {-$room + 0.2}] [expr {$y + $by0}] [expr {$last + $bx1}] [expr {$y + $by1}]]
        if {$type eq "pfet"} {
            lappend steps [rect nwell -0.18 [expr {$y + $by0 - 0.24}] [expr {$last + $span + 0.18}] [expr {$y + $width + 0.18}]]
        }
        set y [expr {$y + $unit_top + 1.0 + [llength $row_nets] * $track_pitch + 0.5 - $unit_bottom}]
    }
    set kind [expr {$type eq "pfet" ? "nwell" : "psub"}]
    set right [expr {([llength [lindex $rows 0]] - 1) * $pitch + $span}]
    set top [expr {$y + $unit_bottom - 0.5}]
    lassign [ring $kind -0.2 0 [expr {$right + 0.2}] $top] ring_steps outline
    lappend steps {*}$ring_steps
    return [dict create steps $steps ports $ports extent $outline body $body kind $kind]
}

# CAPACITOR ARRAY
# The capacitor groups of a cell as placement::grid lays them out: each row
# of one group, its units joined in metal3 (bottom plate) and metal4 (top
# plate); a row of dummy units above and below with both plates on the
# dummy supply. Top plates and the dummies reach metal5 buses at the left,
# bottom plates metal4 buses at the right. Returns {steps left right top}:
# left and right are dicts of net to the bus's centre x, top the buses' upper
# end.
proc tiler::cap_array {cell groups subcircuit supply} {
    variable room
    variable capm_space
    variable capm_metal3
    variable left_bus
    variable left_pitch
    variable right_bus
    variable right_pitch
    variable via3
    variable via4

    set names [matched $groups $cell $tiler::capacitor]
    set counts [placement::counts_of $groups $names]
    set nets {}
    set sizes {}
    foreach name $names {
        set plates [plates $subcircuit $name]
        if {[dict get $plates count] != [dict get $counts $name]} {
            error "group $name has [dict get $counts $name] units in the tile counts and [dict get $plates count] in the subcircuit"
        }
        dict set nets $name $plates
        set entry [dict get $groups $name]
        lappend sizes [list [number [dict get $entry w] "w of $name"] [number [dict get $entry l] "l of $name"]]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "the capacitor groups of $cell differ in unit size: [lsort -unique $sizes]"
    }
    lassign [lindex $sizes 0] width length
    set rows [placement::grid $counts]

    set px [expr {$width + $capm_space}]
    set py [expr {$length + $capm_metal3}]
    lassign [paint_passive::bottom_plate $width $length] -> -> side
    lassign [paint_passive::top_plate $width $length] tx0 ty0 tx1 ty1
    set strip_y [expr {($ty0 + $ty1) / 2.0}]
    set columns [llength [lindex $rows 0]]
    set right_edge [expr {($columns - 1) * $px + $side}]
    set upper [expr {([llength $rows] - 1) * $py + $side}]

    # The supply's bus goes second, between the first group's top plates and
    # the others', as a shield between the two high-impedance nets.
    set order [linsert [lmap name $names {dict get $nets $name top}] 1 $supply]
    set left {}
    set bus 0
    foreach net $order {
        dict set left $net [expr {-($room + $left_bus / 2.0 + $bus * $left_pitch)}]
        incr bus
    }
    set right {}
    set bus 0
    foreach name $names {
        dict set right [dict get $nets $name bottom] [expr {$right_edge + $room + $right_bus / 2.0 + $bus * $right_pitch}]
        incr bus
    }

    set steps [list [list leaf cap_unit paint_passive::capacitor $width $length] {*}[guard_leaves psub] [list load ${cell}_caps]]

    # the ring, tied to the supply's bus from its lower left corner
    lassign [ring psub 0 0 $right_edge $upper] ring_steps outline
    lappend steps {*}$ring_steps
    lassign $outline rx0 ry0
    set tap $paint_passive::tap
    set xs [dict get $left $supply]
    set ys [expr {$ry0 + $tap / 2.0}]
    lappend steps [rect metal1 [expr {$xs - $via3 / 2.0}] $ry0 [expr {$rx0 + $tap}] [expr {$ry0 + $tap}]]
    lappend steps {*}[stair $xs $ys]
    set bus_low [expr {$ys - $via4 / 2.0}]
    set r 0
    foreach row $rows {
        set y [expr {$r * $py}]
        set used {}
        set c 0
        foreach slot $row {
            if {$slot ne "empty"} {
                lappend used $c
                lappend steps [list place cap_unit [coordinate [expr {$c * $px}]] [coordinate $y]]
            }
            incr c
        }
        set groups_here [lsort -unique [lmap c $used {lindex $row $c}]]
        if {[llength $groups_here] != 1 || [lindex $used end] - [lindex $used 0] + 1 != [llength $used]} {
            error "row $r of the capacitor grid is not one run of one group: $row"
        }
        set first [lindex $used 0]
        set last [lindex $used end]
        for {set c $first} {$c < $last} {incr c} {
            lappend steps [rect metal3 [expr {$c * $px + $side}] $y [expr {($c + 1) * $px}] [expr {$y + $side}]]
            lappend steps [rect metal4 [expr {$c * $px + $tx1}] [expr {$y + $ty0}] [expr {($c + 1) * $px + $tx0}] [expr {$y + $ty1}]]
        }
        set group [lindex $groups_here 0]
        if {$group eq "dummy"} {
            set top_net $supply
        } else {
            set top_net [dict get $nets $group top]
            set bottom_net [dict get $nets $group bottom]
        }
        # the top plate to its bus at the left
        set xb [dict get $left $top_net]
        set yc [expr {$y + $strip_y}]
        lappend steps [rect metal4 [expr {$xb - $via4 / 2.0}] [expr {$y + $ty0}] [expr {$first * $px + $tx0}] [expr {$y + $ty1}]]
        lappend steps {*}[contact via4 $via4 $xb $yc]
        if {$group eq "dummy"} {
            # the bottom plate onto the top plate's wire, beside the array
            set xv [expr {-$room / 2.0}]
            lappend steps [rect metal3 [expr {$xv - $via3}] [expr {$yc - $via3}] [expr {$first * $px}] [expr {$yc + $via3}]]
            lappend steps {*}[contact via3 $via3 $xv $yc]
        } else {
            # the bottom plate to its bus at the right
            set xb [dict get $right $bottom_net]
            set yb [expr {$y + $side / 2.0}]
            lappend steps [rect metal3 [expr {$last * $px + $side}] [expr {$yb - 1.0}] [expr {$xb + $right_bus / 2.0}] [expr {$yb + 1.0}]]
            lappend steps {*}[contact via3 $via3 $xb $yb]
        }
        incr r
    }
    dict for {net x} $left {
        set low [expr {$net eq $supply ? $bus_low : 0}]
        lappend steps [rect metal5 [expr {$x - $left_bus / 2.0}] $low [expr {$x + $left_bus / 2.0}] $upper]
    }
    dict for {net x} $right {
        set low 0
        if {$net eq $supply} {
            # a bottom plate on the supply is tied to the ring's lower right corner
            set rx1 [lindex $outline 2]
            lappend steps [rect metal1 [expr {$rx1 - $tap}] $ry0 [expr {$x + $via3 / 2.0}] [expr {$ry0 + $tap}]]
            lappend steps {*}[stair $x $ys metal4]
            set low [expr {$ys - $via3 / 2.0}]
        }
        lappend steps [rect metal4 [expr {$x - $right_bus / 2.0}] $low [expr {$x + $right_bus / 2.0}] $upper]
    }
    set far [expr {[tcl::mathfunc::max {*}[dict values $right]] + $right_bus / 2.0}]
    set near [expr {[tcl::mathfunc::min {*}[dict values $left]] - $left_bus / 2.0}]
    return [dict create steps $steps left $left right $right top [coordinate $upper] rows $rows \
        right_edge [coordinate $right_edge] nets $nets \
        extent [list [coordinate $near] [coordinate [expr {$ry0 - 0.5}]] [coordinate $far] [coordinate [lindex $outline 3]]]]
}

# BIQUAD PASSIVES
# The capacitor array at the origin and the bar array above it, room for a
# guard ring around each. The bar array's ends reach the buses of the
# capacitor array where they share a net, and its tie reaches the supply bus;
# every other port is labelled where its metal ends. Each port of the
# subcircuit is labelled once, on metal of the top cell.
proc tiler::biquad_passives {groups subcircuit_path} {
    variable room
    variable track_pitch
    variable via
    variable via3
    variable via4
    variable left_bus
    variable right_bus
    set cell biquad_passives
    set subcircuit [read_subcircuit $subcircuit_path $cell]
    set ports [dict get $subcircuit ports]

    set bars [bar_array $cell $groups $subcircuit]
    set supply [dict get $bars body]
    if {$supply ni $ports} {
        error "the bars' body net $supply is no port of $cell"
    }
    set caps [cap_array $cell $groups $subcircuit $supply]
    set placed [concat [groups_of $groups $cell $tiler::resistor] [groups_of $groups $cell $tiler::capacitor]]
    foreach instance [dict get $subcircuit instances] {
        if {![regexp {^[Xx](\w+)_(\d+|trim)$} [lindex $instance 0] -> group] || $group ni $placed} {
            error "instance [lindex $instance 0] of $cell belongs to no group that the tile counts place"
        }
    }
    set left [dict get $caps left]
    set right [dict get $caps right]

    set y_bars [expr {[dict get $caps top] + 2 * $room - [dict get $bars low] + 0.5}]
    set y_bars [coordinate $y_bars]
    set steps [list [list load $cell] [list place ${cell}_caps 0 0] [list place ${cell}_bars 0 $y_bars]]
    set labels {}
    set reach {}

    # The bar array's ports.
    foreach port [dict get $bars ports] {
        lassign $port net side y
        set y [expr {$y_bars + $y}]
        if {[dict exists $left $net]} {
            set xb [dict get $left $net]
            lappend steps [rect metal3 $xb [expr {$y - 0.25}] [expr {-$room}] [expr {$y + 0.25}]]
            lappend steps {*}[contact via3 $via3 $xb $y]
            lappend steps [rect metal4 [expr {$xb - $via3 / 2.0}] $y [expr {$xb + $via3 / 2.0}] [expr {$y + 2.0}]]
            lappend steps {*}[contact via4 $via4 $xb [expr {$y + 2.0}]]
            dict lappend reach $net [expr {$y + 2.0 + $via4 / 2.0}]
        } elseif {$net in $ports && ![dict exists $labels $net]} {
            dict set labels $net [list metal3 [expr {-$room}] [expr {$y - 0.25}] [expr {-$room + 1.0}] [expr {$y + 0.25}]]
        } elseif {$net in $ports} {
            error "port $net ends on more than one track of the bar array"
        } else {
            error "the end net $net of a resistor chain is no port of $cell and reaches no bus"
        }
    }

    # The bars' tie to the supply bus, stepping up from metal1 to metal5.
    set xs [dict get $left $supply]
    set yt [expr {$y_bars + [dict get $bars tie]}]
    lappend steps [rect metal1 [expr {$xs - $via / 2.0}] [expr {$yt - 0.205}] 0.5 [expr {$yt + 0.205}]]
    lappend steps {*}[stair $xs $yt]
    dict lappend reach $supply [expr {$yt + 3.2 + $via4 / 2.0}]

    # Buses that run on up to the bar array, and the labels of the buses.
    set top [dict get $caps top]
    dict for {net x} $left {
        set end $top
        if {[dict exists $reach $net]} {
            set end [tcl::mathfunc::max {*}[dict get $reach $net]]
            lappend steps [rect metal5 [expr {$x - $left_bus / 2.0}] $top [expr {$x + $left_bus / 2.0}] $end]
        }
        if {$net in $ports} {
            dict set labels $net [list metal5 [expr {$x - $left_bus / 2.0}] [expr {$end - $left_bus}] [expr {$x + $left_bus / 2.0}] $end]
        }
    }
    dict for {net x} $right {
        if {$net in $ports} {
            dict set labels $net [list metal4 [expr {$x - $right_bus / 2.0}] [expr {$top - $right_bus}] [expr {$x + $right_bus / 2.0}] $top]
        }
    }
    set index 1
    foreach net $ports {
        if {![dict exists $labels $net]} {
            error "port $net of $cell reaches no metal of the layout"
        }
        lassign [dict get $labels $net] layer x0 y0 x1 y1
        lappend steps [rect $layer $x0 $y0 $x1 $y1]
        lappend steps [list pin $net $layer {*}[lrange [rect $layer $x0 $y0 $x1 $y1] 2 end] $index]
        incr index
    }
    return [concat [dict get $bars steps] [dict get $caps steps] $steps]
}

# BIAS REFERENCE
# The arrays stacked from the bottom: NMOS, then PMOS, each matched pair in
# its own array (a grid where the counts differ, one interleaved row where
# they agree) and the groups that match nothing in one row of each device,
# then the bars of the reference resistor and the decoupling capacitors.
# Every net that leaves an array runs on a metal4 trunk of its own at the
# left, where the ports and the inner nets are labelled, so that an
# extraction keeps their names.
proc tiler::bias_reference {groups subcircuit_path} {
    variable room
    variable via
    variable via3
    variable via4
    variable trunk
    variable trunk_pitch
    variable stack_gap
    set cell bias_reference
    set subcircuit [read_subcircuit $subcircuit_path $cell]
    set ports [dict get $subcircuit ports]

    # arrays of transistors
    set arrays {}
    foreach device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        set names [groups_of $groups $cell $device]
        set alone {}
        set done {}
        foreach group $names {
            set partner [expr {[dict exists $groups $group matched] ? [dict get $groups $group matched] : ""}]
            if {$partner eq "" || $partner ni $names} {
                lappend alone $group
                continue
            }
            if {$group in $done} {
                continue
            }
            lappend done $group $partner
            set style [expr {[dict get $groups $group units] == [dict get $groups $partner units] ? "line" : "grid"}]
            lappend arrays [list $group [list $group $partner] $style]
        }
        if {[llength $alone]} {
            lappend arrays [list [lindex $alone 0] $alone row]
        }
    }

    set steps {}
    set placed {}
    foreach array $arrays {
        lassign $array name members style
        set result [unit_array $cell $name $members $style $groups $subcircuit]
        lappend steps {*}[dict get $result steps]
        lappend placed [list ${cell}_$name $result]
    }
    set bars [bar_array $cell $groups $subcircuit]
    lappend steps {*}[dict get $bars steps]
    set supply [dict get $bars body]
    set caps [cap_array $cell $groups $subcircuit $supply]
    lappend steps {*}[dict get $caps steps]

    # every instance is a placed unit, a dummy finger of one, a bar or a C unit
    foreach instance [dict get $subcircuit instances] {
        set instance_name [lindex $instance 0]
        if {![regexp {^[Xx](\w+?)_(\d+|trim)(_dummy[12])?$} $instance_name -> group k finger] ||
                ![dict exists $groups $group] || [dict get $groups $group cell] ne $cell} {
            error "instance $instance_name of $cell belongs to no group that the tile counts place"
        }
    }

    # the stack, the decoupling next to the lines, whose transistors come
    # last, with room above it for its buses' turns
    set turns [expr {([dict size [dict get $caps left]] + 1) * 4.0}]
    set y 0.0
    set offsets {}
    set left 0.0
    foreach item [concat $placed [list [list ${cell}_caps $caps] [list ${cell}_bars $bars]]] {
        lassign $item array_cell result
        lassign [dict get $result extent] x0 y0 x1 y1
        if {$array_cell eq "${cell}_caps"} {
            set y1 [expr {$y1 + $turns}]
        }
        set at [coordinate [expr {$y - $y0}]]
        dict set offsets $array_cell $at
        set y [expr {$at + $y1 + $stack_gap}]
        set left [expr {min($left, $x0)}]
    }

    # trunks
    set nets {}
    foreach net [concat $ports [list $supply]] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    foreach item $placed {
        foreach port [dict get [lindex $item 1] ports] {
            if {[lindex $port 0] ni $nets} {
                lappend nets [lindex $port 0]
            }
        }
    }
    set trunks {}
    set index 0
    foreach net $nets {
        dict set trunks $net [coordinate [expr {$left - $room - $trunk / 2.0 - $index * $trunk_pitch}]]
        incr index
    }
    set top [list [list load $cell]]
    set reach {}
    foreach item [concat $placed [list [list ${cell}_bars $bars] [list ${cell}_caps $caps]]] {
        lappend top [list place [lindex $item 0] 0 [dict get $offsets [lindex $item 0]]]
    }

    # tracks of the transistor arrays and the bars onto the trunks
    foreach item [concat $placed [list [list ${cell}_bars $bars]]] {
        lassign $item array_cell result
        set dy [dict get $offsets $array_cell]
        foreach port [dict get $result ports] {
            set net [lindex $port 0]
            set yt [expr {$dy + [lindex $port end]}]
            set xt [dict get $trunks $net]
            lappend top [rect metal3 $xt [expr {$yt - 0.25}] [expr {-$room}] [expr {$yt + 0.25}]]
            lappend top {*}[contact via3 $via3 $xt $yt]
            dict lappend reach $net $yt
        }
    }

    # rings and the bars' tie onto the supply trunks
    foreach item $placed {
        lassign $item array_cell result
        set dy [dict get $offsets $array_cell]
        lassign [dict get $result extent] rx0 ry0
        set net [expr {[dict get $result kind] eq "nwell" ? [dict get $result body] : $supply}]
        if {![dict exists $trunks $net]} {
            error "the ring of $array_cell is tied to $net, which has no trunk"
        }
        set xt [dict get $trunks $net]
        set yr [expr {$dy + $ry0 + 0.205}]
        lappend top [rect metal1 [expr {$xt - 0.3}] [expr {$yr - 0.205}] [expr {$rx0 + 0.41}] [expr {$yr + 0.205}]]
        lappend top {*}[stair $xt $yr metal4]
        dict lappend reach $net $yr [expr {$yr + 2.0}]
    }
    set dy [dict get $offsets ${cell}_bars]
    set yr [expr {$dy + [dict get $bars tie]}]
    set xt [dict get $trunks $supply]
    lappend top [rect metal1 [expr {$xt - 0.3}] [expr {$yr - 0.205}] 0.5 [expr {$yr + 0.205}]]
    lappend top {*}[stair $xt $yr metal4]
    dict lappend reach $supply $yr [expr {$yr + 2.0}]

    # the capacitors' buses up and over to the trunks
    set dy [dict get $offsets ${cell}_caps]
    set count [dict size [dict get $caps left]]
    set index 0
    foreach {net x} [dict get $caps left] {
        if {![dict exists $trunks $net]} {
            error "the capacitors' bus $net has no trunk"
        }
    }
    set order [lsort -real -stride 2 -index 1 -decreasing [dict get $caps left]]
    foreach {net x} $order {
        # the bus nearest the array turns highest, so that no turn crosses a bus
        set yb [expr {$dy + [dict get $caps top] + ($count - $index) * 4.0}]
        set xt [dict get $trunks $net]
        lappend top [rect metal5 [expr {$x - 1.0}] [expr {$dy + [dict get $caps top]}] [expr {$x + 1.0}] [expr {$yb + 1.0}]]
        lappend top [rect metal5 [expr {$xt - 1.0}] [expr {$yb - 1.0}] [expr {$x + 1.0}] [expr {$yb + 1.0}]]
        lappend top {*}[contact via4 $via4 $xt $yb]
        dict lappend reach $net $yb
        incr index
    }
    foreach {net x} [dict get $caps right] {
        if {$net ne $supply} {
            error "the capacitors' bottom plates are on $net, which only the supply may be here"
        }
    }

    # trunks and their labels
    set index 1
    dict for {net xt} $trunks {
        if {![dict exists $reach $net]} {
            error "net $net of $cell reaches no trunk"
        }
        set low [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 1.0}]
        lappend top [rect metal4 [expr {$xt - $trunk / 2.0}] $low [expr {$xt + $trunk / 2.0}] $high]
    }
    foreach net $nets {
        set xt [dict get $trunks $net]
        set high [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 1.0}]
        set box [list [expr {$xt - $trunk / 2.0}] [expr {$high - 1.0}] [expr {$xt + $trunk / 2.0}] $high]
        if {$net in $ports} {
            lappend top [list pin $net metal4 {*}[lrange [rect metal4 {*}$box] 2 end] [expr {[lsearch -exact $ports $net] + 1}]]
        } else {
            lappend top [list label $net metal4 {*}[lrange [rect metal4 {*}$box] 2 end]]
        }
    }
    foreach net $ports {
        if {![dict exists $trunks $net]} {
            error "port $net of $cell reaches no metal of the layout"
        }
    }
    return [concat $steps $top]
}
