package require gmid
package require passives
package provide reference 1.0

namespace eval reference {
    variable pi [expr {acos(-1)}]
    variable vdd 1.8
    variable unitWidth 4.0          ;# um, the unit transistor cells
    variable length 2               ;# um, every transistor of the reference

    # CHOICES
    # Each core leg aims at 0.5 uA at tt and 27 C. M1 has as many units as
    # each PMOS leg, so its units carry the mirror's unit current.
    variable leg 0.5e-6
    variable ratios {4 8}           ;# M2 over M1
    variable mostCopies 8           ;# units of the tail line
    variable within 0.005           ;# of the sink line's current
    variable resistorUnits {1 64}
    variable mostDecoupling 12      ;# C units on one line

    # RULES
    variable rules {
        sigma 0.02                  startup 50e-9
        pull_down 4.0               current 40e-6
    }
}

# MIRROR
# Unit current of the PMOS mirror and the units of each line, the fewest
# units of the tail line that make the sink line whole within the tolerance.
proc reference::lines {tail sink} {
    variable mostCopies
    variable within
    foreach value [list $tail $sink] {
        if {![gmid::finite $value] || $value <= 0} {
            error "a line current is a positive number of A, not: $value"
        }
    }
    for {set copies 1} {$copies <= $mostCopies} {incr copies} {
        set sinkCopies [expr {round($sink / $tail * $copies)}]
        if {$sinkCopies >= 1 && abs($sinkCopies * $tail / $copies - $sink) <= $within * $sink} {
            return [dict create unit [expr {$tail / $copies}] tail $copies sink $sinkCopies]
        }
    }
    return -code error -errorcode {SIZER REFUSED} \
        "no mirror of at most $mostCopies tail units gives [format %.4g $tail] A and [format %.4g $sink] A"
}

# Units of each core leg for a unit current
proc reference::leg_units {unit} {
    variable leg
    return [expr {max(1, round($leg / $unit))}]
}

# Current of the two core legs at tt and 27 C for two line currents. The
# start-up leg draws leakage only once the core runs.
proc reference::legs {tail sink} {
    set unit [dict get [lines $tail $sink] unit]
    return [expr {2 * [leg_units $unit] * $unit}]
}

# CORE
# Vgs of the reference's nfet at a current per um. The tables hold Vsb 0 and
# 0.2 V at |Vds| 0.9 V, and Vds 0.2 V at Vsb 0, so Vsb is interpolated at
# 0.9 V and the shift from Vds added. Vds outside 0.2 to 0.9 V is read at
# the nearer table.
proc reference::vgs {table perUm vsb vds} {
    variable length
    if {$vsb < -1e-9 || $vsb > 0.2 + 1e-9} {
        error "Vsb $vsb V is outside the tables (0 to 0.2 V)"
    }
    set vds [expr {min(0.9, max(0.2, $vds))}]
    set low [dict get [gmid::point nfet $length $table id_per_um $perUm 0] vgs]
    set high [dict get [gmid::point nfet $length $table id_per_um $perUm 0.2] vgs]
    set short [dict get [gmid::point nfet $length $table id_per_um $perUm 0 0.2] vgs]
    set drain [expr {$short + ($low - $short) * ($vds - 0.2) / 0.7}]
    return [expr {$low + ($high - $low) * $vsb / 0.2 + $drain - $low}]
}

# Vgs of M1, whose drain sits at its gate
proc reference::diode_vgs {table perUm} {
    set vgs [vgs $table $perUm 0 0.9]
    for {set step 0} {$step < 2} {incr step} {
        set vgs [vgs $table $perUm 0 $vgs]
    }
    return $vgs
}

# M1 minus M2 Vgs less the drop on Rref, at a leg current. Rises to n UT
# ln K at no current and falls through zero at the operating point.
proc reference::balance {design table current ohms} {
    variable unitWidth
    set width [expr {$unitWidth * [dict get $design core_units]}]
    set drop [expr {$current * $ohms}]
    set first [diode_vgs $table [expr {$current / $width}]]
    set second [vgs $table [expr {$current / ($width * [dict get $design ratio])}] $drop 0.9]
    return [expr {$first - $second - $drop}]
}

proc reference::resistance {design section temperature flat} {
    set resistor [dict get $design resistor]
    return [expr {[dict get $resistor units] * [passives::unit_resistance $section $temperature $flat]
        + [passives::segment_resistance [dict get $resistor trim] $section $temperature $flat]}]
}

# Leg current at a corner, by bisection in log current within a factor of
# two of the aimed leg current scaled by T / R, or else from twice the
# table's lowest current density in M2 up to Vsb = 0.2 V.
proc reference::current {design corner {flat 0}} {
    variable unitWidth
    variable length
    set table [passives::table_corner $corner]
    set ohms [resistance $design [dict get $corner process] [dict get $corner temp] $flat]
    set width [expr {$unitWidth * [dict get $design core_units] * [dict get $design ratio]}]
    set lowest [expr {2 * [lindex [dict get [gmid::range nfet $length $table 0.2] id_per_um] 0] * $width}]
    set highest [expr {0.2 / $ohms}]
    set law [expr {[dict get $design leg] * ([dict get $corner temp] + 273.15) / 300.15
        * [resistance $design tt 27.0 0] / $ohms}]
    set low [expr {max($lowest, $law / 2)}]
    set high [expr {min($highest, $law * 2)}]
    if {[balance $design $table $low $ohms] <= 0 || [balance $design $table $high $ohms] >= 0} {
        set low $lowest
        set high $highest
    }
    if {[balance $design $table $low $ohms] <= 0 || [balance $design $table $high $ohms] >= 0} {
        error "no operating point of the reference between [format %.3g $low] and [format %.3g $high] A at [dict get $corner name]"
    }
    for {set step 0} {$step < 24} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[balance $design $table $middle $ohms] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Rref for the aimed leg current at tt and 27 C, Vsb of M2 found by iteration
proc reference::needed {design current} {
    variable unitWidth
    set width [expr {$unitWidth * [dict get $design core_units]}]
    set first [diode_vgs tt [expr {$current / $width}]]
    set drop 0.0
    for {set step 0} {$step < 8} {incr step} {
        set second [vgs tt [expr {$current / ($width * [dict get $design ratio])}] $drop 0.9]
        set drop [expr {$first - $second}]
    }
    return [expr {$drop / $current}]
}

# Relative sigma of the leg current. The M1 to M2 offset adds to the drop on
# Rref, and a PMOS leg offset scales one leg against the other, which moves
# the drop by n UT times that ratio, a share 1 / ln K of the current.
proc reference::sigma {design} {
    variable unitWidth
    variable length
    set units [dict get $design core_units]
    set area [expr {$unitWidth * $length}]
    set nfet [expr {[dict get [gmid::mismatch nfet $length] avt_mv_um] / 1e3 / sqrt(2)}]
    set pfet [expr {[dict get [gmid::mismatch pfet $length] avt_mv_um] / 1e3 / sqrt(2)}]
    set offset [expr {$nfet * sqrt(1.0 / ($units * $area) + 1.0 / ($units * [dict get $design ratio] * $area))}]
    set legOffset [expr {$pfet * sqrt(2.0 / ([dict get $design leg_units] * $area))}]
    set current [dict get $design leg]
    set unit [expr {$current / ($unitWidth * [dict get $design leg_units])}]
    set gmId [dict get [gmid::point pfet $length tt id_per_um $unit] gm_id]
    set drop [expr {$current * [dict get $design resistor ohm]}]
    return [expr {hypot($offset / $drop, $legOffset * $gmId / log([dict get $design ratio]))}]
}

# START-UP LEG
# The pull-up's gate sits at ng and its source at pg, so it conducts while
# the core is dead (pg high, ng low) and turns off once the core runs. Its
# current then is bounded from the pfet table at Vsb = 0, which is above
# the device's, because its body is held at vdd. current is the leg current
# at the corner.
proc reference::startup_bound {design corner current} {
    variable unitWidth
    variable length
    variable vdd
    set table [passives::table_corner $corner]
    set unit [expr {$current / ($unitWidth * [dict get $design leg_units])}]
    set pmos [dict get [gmid::point pfet $length $table id_per_um $unit] vgs]
    set nmos [diode_vgs $table [expr {$current / ($unitWidth * [dict get $design core_units])}]]
    set gate [expr {$vdd - $pmos - $nmos}]
    set lowest [lindex [dict get [gmid::range pfet $length $table] id_per_um] 0]
    set peak [dict get [gmid::point pfet $length $table id_per_um $lowest] vgs]
    if {$gate <= $peak} {
        set perUm $lowest
    } else {
        set perUm [dict get [gmid::at_vgs [gmid::table pfet $length $table] $gate] id_per_um]
    }
    return [dict create vsg $gate bound [expr {$perUm * $unitWidth}] \
        pull_down [expr {$current / [dict get $design core_units]}]]
}

# DECOUPLING
# C units on a line so that its pole, with the line's own resistance, sits
# at fo or below.
proc reference::decoupling {ohms fo} {
    variable pi
    variable mostDecoupling
    set needed [expr {1.0 / (2 * $pi * $fo * $ohms * [passives::unit_capacitance])}]
    return [expr {min($mostDecoupling, max(1, int(ceil($needed - 1e-9))))}]
}

# SIZING
# From the two line currents at tt and 27 C, the line resistances and fo.
# Each ratio K gets the Rref that gives the aimed leg current; the smallest
# area whose current sigma meets the rule is taken. Where none meets it, the
# least sigma is taken and misses names the rule, as for every rule of the
# sizer.
proc reference::size {tail sink impedances fo} {
    variable rules
    variable resistorUnits
    variable unitWidth
    variable length
    variable ratios
    set mirror [lines $tail $sink]
    set unit [dict get $mirror unit]
    set legUnits [leg_units $unit]
    set base [dict create leg [expr {$legUnits * $unit}] leg_units $legUnits core_units $legUnits \
        unit_current $unit tail_units [dict get $mirror tail] sink_units [dict get $mirror sink] \
        decoupling [dict create tail [decoupling [dict get $impedances tail] $fo] \
            sink [decoupling [dict get $impedances sink] $fo]]]
    set best {}
    foreach ratio $ratios {
        set design [dict replace $base ratio $ratio]
        set ohms [needed $design [dict get $design leg]]
        set split [passives::split_r2 $ohms $resistorUnits]
        if {![llength $split]} {
            continue
        }
        lassign $split units trim
        dict set design resistor [dict create units $units trim $trim ohm $ohms]
        dict set design sigma [sigma $design]
        set unitR [dict get $passives::units R]
        set area [expr {([dict get $unitR l] * $units + $trim) * [dict get $unitR w]
            + $unitWidth * $length * $legUnits * (1 + $ratio)}]
        dict set design area $area
        set key [list [expr {[dict get $design sigma] > [dict get $rules sigma]}] \
            [expr {[dict get $design sigma] > [dict get $rules sigma] ? [dict get $design sigma] : $area}]]
        if {![llength $best] || [lindex $key 0] < [lindex $best 0]
                || ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
            set best [list {*}$key $design]
        }
    }
    if {![llength $best]} {
        return -code error -errorcode {SIZER REFUSED} \
            "no ratio of $ratios gives Rref within $resistorUnits R units for [format %.4g [dict get $base leg]] A"
    }
    return [lindex $best 2]
}

# CORNERS
# Leg current at every corner with R(T) and flat, the draw from vdd of the
# core and lines, and the start-up bound with R(T).
proc reference::judge {design corners} {
    set figures {}
    set legs [dict get $design leg_units]
    set copies [expr {[dict get $design tail_units] + [dict get $design sink_units]}]
    dict for {name corner} $corners {
        foreach {mode flat} {rt 0 flat 1} {
            set current [current $design $corner $flat]
            dict set figures $name $mode [dict create leg $current \
                ratio [expr {$current / [dict get $design leg]}] \
                draw [expr {$current * (2 + double($copies) / $legs)}]]
        }
        dict set figures $name startup [startup_bound $design $corner [dict get $figures $name rt leg]]
    }
    return $figures
}

# Rules that miss, with the figure. block holds the whole block's current
# at each corner, from the reference's own ratio, which is held at three
# sigma of the leg current.
proc reference::misses {design figures block} {
    variable rules
    set misses {}
    if {[dict get $design sigma] > [dict get $rules sigma]} {
        dict set misses sigma [dict get $design sigma]
    }
    set worstBound 0.0
    set leastShare 1e9
    dict for {name figure} $figures {
        set startup [dict get $figure startup]
        set worstBound [expr {max($worstBound, [dict get $startup bound])}]
        set leastShare [expr {min($leastShare, [dict get $startup pull_down] / [dict get $startup bound])}]
    }
    if {$worstBound > [dict get $rules startup]} {
        dict set misses startup $worstBound
    }
    if {$leastShare < [dict get $rules pull_down]} {
        dict set misses pull_down $leastShare
    }
    set worst 0.0
    dict for {name value} $block {
        set worst [expr {max($worst, $value)}]
    }
    set worst [expr {$worst * (1 + 3 * [dict get $design sigma])}]
    if {$worst > [dict get $rules current]} {
        dict set misses current $worst
    }
    return $misses
}

# NETLIST
# The reference as a subcircuit of kit devices, one instance per unit. The
# PMOS lines feed the DVCC's bias legs, each line decoupled to vss.
proc reference::netlist {design {name bias_reference}} {
    variable unitWidth
    variable length
    set nfet "sky130_fd_pr__nfet_01v8 w=$unitWidth l=$length"
    set pfet "sky130_fd_pr__pfet_01v8 w=$unitWidth l=$length"
    set lines [list ".subckt $name vdd vss bias_tail bias_sink"]
    set core [dict get $design core_units]
    set legUnits [dict get $design leg_units]
    foreach {role terminals device count} [list \
            core_m1 {ng ng vss vss} $nfet $core \
            core_m2 {pg ng src vss} $nfet [expr {$core * [dict get $design ratio]}] \
            core_m3 {pg pg vdd vdd} $pfet $legUnits \
            core_m4 {ng pg vdd vdd} $pfet $legUnits \
            startup_pullup {start ng pg vdd} $pfet 1 \
            startup_pulldown {start ng vss vss} $nfet 1 \
            startup_inject {pg start vss vss} $nfet 1 \
            line_tail {bias_tail pg vdd vdd} $pfet [dict get $design tail_units] \
            line_sink {bias_sink pg vdd vdd} $pfet [dict get $design sink_units]] {
        lappend lines "* [string toupper [string map {_ { }} $role]]"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "X${role}_$index $terminals $device"
        }
    }

    lappend lines "* RREF"
    set unitR [dict get $passives::units R]
    set resistor "sky130_fd_pr__res_xhigh_po w=[dict get $unitR w]"
    set units [dict get $design resistor units]
    set trim [dict get $design resistor trim]
    set end [expr {$trim == 0 ? "vss" : "rref_trim"}]
    lappend lines {*}[passives::chain_lines rref src $end $units "$resistor l=[dict get $unitR l]"]
    if {$trim != 0} {
        lappend lines "Xrref_trim rref_trim vss vss $resistor l=$trim"
    }

    lappend lines "* DECOUPLING"
    set unitC [dict get $passives::units C]
    dict for {line count} [dict get $design decoupling] {
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "Xdecouple_${line}_$index bias_$line vss sky130_fd_pr__cap_mim_m3_1 w=[dict get $unitC w] l=[dict get $unitC l]"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}
