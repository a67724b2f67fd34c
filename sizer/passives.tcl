package require gmid
package require biquad
package provide passives 1.0

namespace eval passives {
    variable pi [expr {acos(-1)}]

    # KIT CARD
    # sky130A continuous model set: the res_xhigh_po and cap_mim_m3_1
    # subcircuits and the res and cap parameter files of each corner.
    variable sheet {nom 2000.0 low 1700.0 high 2300.0}          ;# sw_sky130_fd_pr__res_xhigh_po_rs
    variable headScale {nom 1.0 low 0.875 high 1.125}            ;# sw_poly_head_res
    variable capArea {nom 2.0e-15 low 1.78e-15 high 2.23e-15}    ;# sw_cap_mim_ca, F/um2
    variable capGrow {nom 0.15 low 0.055 high 0.245}             ;# sw_cap_mim_dw, um
    variable card {
        lengthShrink 0.0592 widthShrink 0.056 head 188.2 headWidth 1.41
        bodyTc1 -1.47e-3 bodyTc1PerSheet -5e-7 bodyTc2 2.7e-6
        headTc1 -4.3e-4 headTc2 -1.3e-5 tnom 25.0
        mismatch 4.64e-2
    }

    # Resistor and capacitor corner of each library section of the kit.
    variable sections {
        tt {nom nom} ss {nom nom} ff {nom nom} sf {nom nom} fs {nom nom}
        ll {low low} hl {high low} lh {low high} hh {high high}
    }

    # UNITS
    # The body of the R unit reads 5 kOhm at tt and 27 C on the 5 nm grid.
    variable units {
        R {device sky130_fd_pr__res_xhigh_po w 5.73 l 14.095}
        C {device sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66}
    }
    variable trim {grid 0.005 shortest 1.0}                       ;# um of body
    variable counts {R {1 24} C {1 100}}
    variable level 50e3                                          ;# ohm, the DVCC's design level
    variable within 0.01

    # R2 and C2 of each type. R2 is the same number of units as R1 (same), twice
    # it (double), set by the allpass condition (allpass, allpass_j) or set by
    # fo (fo), the last three with the trim segment. A type without conditions
    # is tried both ways.
    variable rules {
        a {{same free} {fo same}}
        b {{same free} {fo same}}
        c {{same free}}
        d {{fo same}}
        e {{same free}}
        f {{allpass free}}
        g {{same free}}
        h {{fo same}}
        i {{fo same}}
        j {{allpass_j free}}
        k {{same free} {fo same}}
        l {{double same}}
        m {{same half}}
    }
}

# KIT VALUES
proc passives::corner_of {section} {
    variable sections
    if {![dict exists $sections $section]} {
        error "unknown kit section $section, the sections are [join [dict keys $sections] {, }]"
    }
    return [dict get $sections $section]
}

proc passives::check_temperature {temperature} {
    if {![gmid::finite $temperature] || $temperature < -273.15} {
        error "a temperature is a number of degrees C, not: $temperature"
    }
    return $temperature
}

proc passives::law {tc1 tc2 temperature} {
    variable card
    set delta [expr {$temperature - [dict get $card tnom]}]
    return [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

# One res_xhigh_po of width and length (um). The body follows the card's
# temperature law relative to 27 C, where ngspice reads it, because ngspice
# drops the body's tc1 and tc2 and bench rt rewrites it the same way. With flat
# true the body stays at that value at every temperature, as in the sign-off's
# corner runs. The heads keep their own law, which ngspice applies. Values
# are kept, because the sizer asks for the same few many times.
proc passives::resistance {width length section temperature {flat 0}} {
    variable known
    set key [list $width $length $section $temperature $flat]
    if {![info exists known($key)]} {
        set known($key) [kit_resistance {*}$key]
    }
    return $known($key)
}

# R(T) over R(27 C) of the res_xhigh_po body at the sheet of a resistor corner
proc passives::body_scale {resistorCorner temperature} {
    variable sheet
    variable card
    set rs [dict get $sheet $resistorCorner]
    set tc1 [expr {[dict get $card bodyTc1] + [dict get $card bodyTc1PerSheet] * $rs}]
    set tc2 [dict get $card bodyTc2]
    return [expr {[law $tc1 $tc2 $temperature] / [law $tc1 $tc2 27.0]}]
}

proc passives::kit_resistance {width length section temperature flat} {
    variable sheet
    variable headScale
    variable card
    lassign [corner_of $section] resistorCorner
    check_temperature $temperature
    dict with card {}
    if {![gmid::finite $width] || ![gmid::finite $length] || $width < 0.35 || $length <= $lengthShrink} {
        error "no res_xhigh_po of w = $width um and l = $length um"
    }
    set effective [expr {$width - $widthShrink}]
    set body [expr {[dict get $sheet $resistorCorner] * ($length - $lengthShrink) / $effective}]
    if {!$flat} {
        set body [expr {$body * [body_scale $resistorCorner $temperature]}]
    }
    set headOhm [expr {$head / ($effective + $headWidth) * [dict get $headScale $resistorCorner]}]
    return [expr {$body + 2 * $headOhm * [law $headTc1 $headTc2 $temperature]}]
}

proc passives::capacitance {width length section} {
    variable capArea
    variable capGrow
    lassign [corner_of $section] -> capacitorCorner
    if {![gmid::finite $width] || ![gmid::finite $length] || $width < 1.0 || $length < 1.0} {
        error "no cap_mim_m3_1 of w = $width um and l = $length um"
    }
    set grow [dict get $capGrow $capacitorCorner]
    return [expr {[dict get $capArea $capacitorCorner] * ($width + $grow) * ($length + $grow)}]
}

proc passives::unit_resistance {{section tt} {temperature 27.0} {flat 0}} {
    variable units
    dict with units R {}
    return [resistance $w $l $section $temperature $flat]
}

proc passives::unit_capacitance {{section tt}} {
    variable units
    dict with units C {}
    return [capacitance $w $l $section]
}

# Relative sigma of a resistor of the given body area (um2) against another.
proc passives::ratio_sigma {first second} {
    variable card
    set sigma [dict get $card mismatch]
    return [expr {sqrt($sigma * $sigma / $first + $sigma * $sigma / $second)}]
}

# R1 to R2 mismatch of a design, as a fraction, from the bodies' areas
# (units and segment, drawn width times length).
proc passives::matching {passives} {
    variable units
    set bodies {}
    foreach part {R1 R2} {
        set length [expr {[dict get $passives $part units] * [dict get $units R l] + [dict get $passives $part trim]}]
        lappend bodies [expr {$length * [dict get $units R w]}]
    }
    return [ratio_sigma {*}$bodies]
}

# TRIM SEGMENT
# The segment's body runs from the shortest length up to one unit and 0.2 um
# longer, on the grid. The 0.2 um stand for the pair of heads that a whole
# unit adds, so that every R2 from one unit and a shortest segment upwards can
# be reached.
proc passives::trim_range {} {
    variable trim
    variable units
    set shortest [dict get $trim shortest]
    return [list $shortest [expr {$shortest + [dict get $units R l] + 0.2}]]
}

proc passives::segment_resistance {length {section tt} {temperature 27.0} {flat 0}} {
    variable units
    if {$length == 0} {
        return 0.0
    }
    lassign [trim_range] shortest longest
    if {$length < $shortest - 1e-9 || $length > $longest + 1e-9} {
        error "a trim segment is $shortest to $longest um long, not $length um"
    }
    return [resistance [dict get $units R w] $length $section $temperature $flat]
}

# R2 as whole units and a segment, nearest to ohms at tt and 27 C. Returns
# {units length}, or an empty list where the counts do not reach it. Another
# resistor may give its own range of unit counts.
proc passives::split_r2 {ohms {range {}}} {
    variable counts
    variable trim
    set unit [unit_resistance]
    if {![llength $range]} {
        set range [dict get $counts R]
    }
    lassign $range fewest most
    lassign [trim_range] shortest longest
    set grid [dict get $trim grid]
    set step [expr {[segment_resistance [expr {$shortest + $grid}]] - [segment_resistance $shortest]}]

    set whole [expr {round($ohms / $unit)}]
    if {$whole >= $fewest && $whole <= $most && abs($ohms - $whole * $unit) <= $step / 2} {
        return [list $whole 0]
    }
    set count [expr {int(floor(($ohms - [segment_resistance $shortest]) / $unit))}]
    if {$count < $fewest || $count > $most} {
        return {}
    }
    set rest [expr {$ohms - $count * $unit}]
    set perLength [expr {([segment_resistance $longest] - [segment_resistance $shortest]) / ($longest - $shortest)}]
    set length [expr {$shortest + ($rest - [segment_resistance $shortest]) / $perLength}]
    set length [format %.3f [expr {round($length / $grid) * $grid}]]
    return [list $count $length]
}

# GM/ID TABLE OF A CORNER
# gm/ID tables exist for the eleven locked corners. The passive sections take
# the tt tables at their temperature.
proc passives::table_corner {corner} {
    set process [dict get $corner process]
    set temperature [dict get $corner temp]
    corner_of $process
    if {$process ni {tt ss ff sf fs}} {
        set process tt
    }
    switch -- $temperature {
        27 {
            if {$process ne "tt"} {
                error "no gm/ID tables for $process at 27 C"
            }
            return tt
        }
        -40 {return ${process}_cold}
        125 {return ${process}_hot}
        default {error "no gm/ID tables at $temperature C"}
    }
}

# A chain of count R units from one node to another; none for no units.
proc passives::chain_lines {name from to count resistor} {
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${name}_$index"}]
        lappend lines "X${name}_$index $from $next vss $resistor"
        set from $next
    }
    return $lines
}

# NETLIST
# R1 and R2 as chains of R units (R2 with its segment), C1 and C2 as parallel
# C units with the bottom plates on vin2 and vin3, one instance per unit.
proc passives::element_lines {passives prefix ground} {
    variable units
    set unit [dict get $units R]
    set resistor "sky130_fd_pr__res_xhigh_po w=[dict get $unit w]"
    set capacitor [dict get $units C]
    set lines {}
    foreach {part from to} {R1 vin1 n2 R2 n3 vin4} {
        set count [dict get $passives $part units]
        set trim [dict get $passives $part trim]
        set node $prefix$from
        for {set index 1} {$index <= $count} {incr index} {
            set next [expr {$index == $count && $trim == 0 ? "$prefix$to" : "$prefix${part}_$index"}]
            lappend lines "X$prefix${part}_$index $node $next $ground $resistor l=[dict get $unit l]"
            set node $next
        }
        if {$trim != 0} {
            lappend lines "X$prefix${part}_trim $node $prefix$to $ground $resistor l=$trim"
        }
    }
    foreach {part top bottom} {C1 n2 vin2 C2 n1 vin3} {
        for {set index 1} {$index <= [dict get $passives $part units]} {incr index} {
            lappend lines "X$prefix${part}_$index $prefix$top $prefix$bottom sky130_fd_pr__cap_mim_m3_1 w=[dict get $capacitor w] l=[dict get $capacitor l]"
        }
    }
    return $lines
}

proc passives::netlist {passives {name biquad_passives}} {
    return [join [list ".subckt $name vin1 vin2 vin3 vin4 n1 n2 n3 vss" \
        {*}[element_lines $passives "" vss] ".ends $name"] \n]
}

# VALUES OF A DESIGN
proc passives::values {passives section temperature {flat 0}} {
    set unit [unit_resistance $section $temperature $flat]
    set capacitor [unit_capacitance $section]
    return [dict create \
        R1 [expr {[dict get $passives R1 units] * $unit}] \
        R2 [expr {[dict get $passives R2 units] * $unit
            + [segment_resistance [dict get $passives R2 trim] $section $temperature $flat]}] \
        C1 [expr {[dict get $passives C1 units] * $capacitor}] \
        C2 [expr {[dict get $passives C2 units] * $capacitor}]]
}

# fo and Q of a design at one section and temperature, the DVCC ideal.
proc passives::predict {passives section temperature {flat 0}} {
    set values [values $passives $section $temperature $flat]
    set pair [biquad::pair [biquad::design $values]]
    return [dict merge $values [dict create fo [dict get $pair fo] q [dict get $pair q]]]
}

# SIZING
proc passives::check_request {type fo q} {
    variable counts
    variable pi
    variable within
    if {[catch {biquad::type $type} message]} {
        return -code error -errorcode {SIZER REFUSED} $message
    }
    if {![gmid::finite $fo] || $fo <= 0} {
        return -code error -errorcode {SIZER REFUSED} "fo must be a positive number of Hz, not: $fo"
    }
    if {![gmid::finite $q] || $q <= 0} {
        return -code error -errorcode {SIZER REFUSED} "Q must be a positive number, not: $q"
    }
    lassign [dict get $counts R] rFewest rMost
    lassign [dict get $counts C] cFewest cMost
    set lowest [expr {1.0 / (2 * $pi * $rMost * [unit_resistance] * $cMost * [unit_capacitance])}]
    set highest [expr {1.0 / (2 * $pi * $rFewest * [unit_resistance] * $cFewest * [unit_capacitance])}]
    set fixed [fixed_q $type]
    if {$fixed ne "" && abs($q / $fixed - 1) > $within} {
        return -code error -errorcode {SIZER REFUSED} [format "type (%s) gives Q = %.4f alone, not %s" $type $fixed $q]
    }
    if {$fo < $lowest || $fo > $highest} {
        return -code error -errorcode {SIZER REFUSED} [format \
            "fo %s Hz is outside the %.4g to %.4g Hz that %d to %d R units and %d to %d C units reach" \
            $fo $lowest $highest $rFewest $rMost $cFewest $cMost]
    }
}

# Q of a type whose conditions leave no freedom to Q, or an empty string.
proc passives::fixed_q {type} {
    variable rules
    foreach rule [dict get $rules $type] {
        lassign $rule rRule cRule
        if {$rRule ni {same double} || $cRule ni {same half}} {
            return {}
        }
    }
    set ratio [dict get {same 1 double 2} $rRule]
    set share [dict get {same 1 half 2} $cRule]
    set passives [passives_of 2 [expr {2 * $ratio}] 0 [expr {2 * $share}] 2]
    return [dict get [predict $passives tt 27.0] q]
}

# Unit counts of R1 and R2 (with R2's segment) for counts of C1 and C2, or
# an empty list. R1 follows from fo where R2 is tied to it.
proc passives::r_counts {rule cCount1 cCount2 omega} {
    variable counts
    lassign [dict get $counts R] fewest most
    set unit [unit_resistance]
    set c1 [expr {$cCount1 * [unit_capacitance]}]
    set c2 [expr {$cCount2 * [unit_capacitance]}]
    set found {}
    switch -- $rule {
        same - double - allpass - allpass_j {
            switch -- $rule {
                same {set ratio 1.0}
                double {set ratio 2.0}
                allpass {set ratio [expr {1.0 - $c1 / (2 * $c2)}]}
                allpass_j {set ratio [expr {2 * (1.0 - $c1 / $c2)}]}
            }
            if {$ratio <= 0} {
                return {}
            }
            set r1 [expr {1.0 / ($omega * sqrt($ratio * $c1 * $c2))}]
            foreach count [lsort -unique -integer [list \
                    [expr {int(floor($r1 / $unit))}] [expr {int(ceil($r1 / $unit))}]]] {
                if {$count < $fewest || $count > $most} {
                    continue
                }
                if {$rule in {same double}} {
                    set r2 [list [expr {int($ratio) * $count}] 0]
                    if {[lindex $r2 0] <= $most} {
                        lappend found [list $count {*}$r2]
                    }
                    continue
                }
                set r2 [split_r2 [expr {$ratio * $count * $unit}]]
                if {[llength $r2]} {
                    lappend found [list $count {*}$r2]
                }
            }
        }
        fo {
            for {set count $fewest} {$count <= $most} {incr count} {
                set r2 [expr {1.0 / ($omega * $omega * $count * $unit * $c1 * $c2)}]
                foreach whole [lsort -unique -integer [list \
                        [expr {int(floor($r2 / $unit))}] [expr {int(ceil($r2 / $unit))}]]] {
                    if {$whole >= $fewest && $whole <= $most} {
                        lappend found [list $count $whole 0]
                    }
                }
                set r2 [split_r2 $r2]
                if {[llength $r2] && [lindex $r2 1] != 0} {
                    lappend found [list $count {*}$r2]
                }
            }
        }
        default {
            error "unknown R2 rule $rule"
        }
    }
    return $found
}

proc passives::c_counts {rule count1} {
    variable counts
    lassign [dict get $counts C] fewest most
    switch -- $rule {
        same {return [list $count1]}
        half {
            if {$count1 % 2 || $count1 / 2 < $fewest} {
                return {}
            }
            return [list [expr {$count1 / 2}]]
        }
        free {
            set list {}
            for {set count $fewest} {$count <= $most} {incr count} {
                lappend list $count
            }
            return $list
        }
    }
    error "unknown C2 rule $rule"
}

proc passives::passives_of {r1 r2 trim c1 c2} {
    return [dict create \
        R1 [dict create units $r1 trim 0] \
        R2 [dict create units $r2 trim $trim] \
        C1 [dict create units $c1] \
        C2 [dict create units $c2]]
}

# Every count of R1, R2 (with its segment), C1 and C2 that puts fo and Q
# within 1 % of the request at tt and 27 C and meets the type's conditions, as
# a list of {passives fo q}, best first: the impedance level nearest 50 kOhm,
# then no trim segment, then the smaller error, then fewer units. Where none
# is found the nearest miss is given in the error.
proc passives::candidates {type fo q} {
    variable rules
    variable counts
    variable within
    variable level
    variable pi
    check_request $type $fo $q
    set omega [expr {2 * $pi * $fo}]
    lassign [dict get $counts C] fewest most

    set found {}
    set nearest {}
    foreach rule [dict get $rules $type] {
        lassign $rule rRule cRule
        for {set c1 $fewest} {$c1 <= $most} {incr c1} {
            foreach c2 [c_counts $cRule $c1] {
                foreach r [r_counts $rRule $c1 $c2 $omega] {
                    lassign $r r1 r2 length
                    set passives [passives_of $r1 $r2 $length $c1 $c2]
                    set values [values $passives tt 27.0]
                    set guess [expr {1.0 / (2 * $pi * sqrt([dict get $values R1] * [dict get $values R2]
                        * [dict get $values C1] * [dict get $values C2]))}]
                    if {abs($guess / $fo - 1) > 2 * $within} {
                        continue
                    }
                    set design [biquad::design $values]
                    if {[catch {biquad::pair $design} pair]} {
                        continue
                    }
                    set foError [expr {abs([dict get $pair fo] / $fo - 1)}]
                    set qError [expr {abs([dict get $pair q] / $q - 1)}]
                    set miss [expr {max($foError, $qError)}]
                    if {![llength $nearest] || $miss < [lindex $nearest 0]} {
                        set nearest [list $miss [dict get $pair fo] [dict get $pair q]]
                    }
                    if {$miss > $within || [catch {biquad::check_type $type $design 1e-3}]} {
                        continue
                    }
                    set spread [expr {abs(log(sqrt([dict get $values R1] * [dict get $values R2]) / $level))}]
                    lappend found [list $passives [dict get $pair fo] [dict get $pair q] \
                        [format %.4f $spread] [expr {$length != 0}] [expr {$foError + $qError}] \
                        [expr {$r1 + $r2 + $c1 + $c2}]]
                }
            }
        }
    }
    if {![llength $found]} {
        set text [format "no whole counts of the units give fo within 1 %% of %s Hz and Q within 1 %% of %s in type (%s)" \
            $fo $q $type]
        if {[llength $nearest]} {
            append text [format ", the nearest give %.5g Hz at Q %.4g" [lindex $nearest 1] [lindex $nearest 2]]
        }
        return -code error -errorcode {SIZER REFUSED} $text
    }
    # The two rules of a type without conditions can find the same design.
    set seen {}
    set unique {}
    foreach item $found {
        if {![dict exists $seen [lindex $item 0]]} {
            dict set seen [lindex $item 0] 1
            lappend unique $item
        }
    }
    set found $unique

    # lsort is stable, so the last key sorted is the first one.
    foreach index {6 5 4 3} {
        set found [lsort -real -index $index $found]
    }
    return [lmap item $found {lrange $item 0 2}]
}

# CORNERS
# Beside the corners of the limits: low resistors at 125 C, where the supply
# current is highest, and the kit's four passive corners at 27 C. The kit has
# no section with low resistors alone, so ll lowers the capacitors too.
proc passives::extra_corners {} {
    return {
        {name ll_hot process ll temp 125}
        {name ll process ll temp 27}
        {name hl process hl temp 27}
        {name lh process lh temp 27}
        {name hh process hh temp 27}
    }
}

# fo and Q of a design at each corner, with R(T) from the card and with the
# flat body of the sign-off's runs, as a dict of corner name to figures.
proc passives::over_corners {passives corners} {
    set result {}
    foreach corner $corners {
        set name [dict get $corner name]
        set section [dict get $corner process]
        set temperature [dict get $corner temp]
        set card [predict $passives $section $temperature]
        set flat [predict $passives $section $temperature 1]
        dict set result $name [dict create \
            kit $section temp $temperature \
            R1 [dict get $card R1] R2 [dict get $card R2] C1 [dict get $card C1] C2 [dict get $card C2] \
            fo [dict get $card fo] q [dict get $card q] \
            fo_flat [dict get $flat fo] q_flat [dict get $flat q]]
    }
    return $result
}
