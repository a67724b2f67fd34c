package require tcltest
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set root [file dirname $testsFolder]
lappend auto_path [file join $root sizer]
package require sizer
source [file join $root sizer ngspice.tcl]
source [file join $testsFolder compare.tcl]
source [file join $testsFolder cases ideal generate.tcl]

set casesFolder [file join $testsFolder cases sizer]
set limits [file join $root signoff dvcc_biquad.limits.toml]
set command [file join $root sizer size.tcl]
set pi [expr {acos(-1)}]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the command and returns its exit status and output.
proc size {args} {
    global command
    set status 0
    if {[catch {exec tclsh $command {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "size.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Calls the sizer in this process with a limits file of the test's own.
proc size_with {limitsPath args} {
    set channel [open /dev/null w]
    try {
        return [sizer::main $args $limitsPath $channel]
    } finally {
        close $channel
    }
}

set product {R1 {units 10 trim 0} R2 {units 10 trim 0} C1 {units 20} C2 {units 20}}

# KIT CARD
# The numbers of passives.tcl, found as they stand in the kit's continuous
# model set.
proc card_text {name} {
    global env
    set folder [file join $env(PDK_ROOT) $env(PDK) libs.tech combined continuous]
    return [read_text [file join $folder $name]]
}

foreach {index file strings} {
    1 models_resistors.spice {
        {leff = {l-0.0592}}
        {weff = {w-0.056+2*sw_polycd}}
        {rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}}
        {rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}}
        {.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25}
        {.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25}
    }
    2 models_capacitors.spice {
        {wc = {w+sw_cap_mim_dw*1e6}}
        "carea = \{sw_cap_mim_ca*wc*lc*(1+"
    }
    3 parameters_res_nom.spice {
        {sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}}
        {sw_poly_head_res = {1.0+corner_factor*0.0}}
    }
    4 parameters_res_low.spice {
        {sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0}}
        {sw_poly_head_res = {1.0+corner_factor*-0.125}}
    }
    5 parameters_res_high.spice {
        {sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0}}
        {sw_poly_head_res = {1.0+corner_factor*0.125}}
    }
    6 parameters_cap_nom.spice {
        {sw_cap_mim_ca = {2e-15+corner_factor*0.0}}
        {sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}}
    }
    7 parameters_cap_low.spice {
        {sw_cap_mim_ca = {2e-15+corner_factor*-2.2000000000000002e-16}}
        {sw_cap_mim_dw = {1.5e-07+corner_factor*-9.499999999999999e-08}}
    }
    8 parameters_cap_high.spice {
        {sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16}}
        {sw_cap_mim_dw = {1.5e-07+corner_factor*9.499999999999999e-08}}
    }
    9 models_global.spice {
        {sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02}
    }
} {
    test sizer-card-$index "the card numbers of the sizer stand in $file" -body {
        set text [card_text $file]
        set missing {}
        foreach string $strings {
            if {[string first $string $text] < 0} {
                lappend missing $string
            }
        }
        set missing
    } -result {}
}

test sizer-card-10 "the sizer's card numbers are the ones the tests found" -body {
    list $passives::sheet $passives::headScale $passives::capArea $passives::capGrow \
        [dict get $passives::card bodyTc1] [dict get $passives::card bodyTc1PerSheet] \
        [dict get $passives::card headTc1] [dict get $passives::card mismatch]
} -result {{nom 2000.0 low 1700.0 high 2300.0} {nom 1.0 low 0.875 high 1.125} {nom 2.0e-15 low 1.78e-15 high 2.23e-15} {nom 0.15 low 0.055 high 0.245} -1.47e-3 -5e-7 -4.3e-4 4.64e-2}

# UNITS
test sizer-unit-r "the R unit reads 5 kOhm at tt and 27 C" -body {
    miss "R unit" [passives::unit_resistance] 5000.0 0.0002
} -result {}

test sizer-unit-r-grid "the R unit's length is the 5 nm step nearest 5 kOhm" -body {
    set width [dict get $passives::units R w]
    set length [dict get $passives::units R l]
    set errors {}
    foreach step {-0.005 0 0.005} {
        lappend errors [expr {abs([passives::resistance $width [expr {$length + $step}] tt 27.0] - 5000.0)}]
    }
    expr {[lindex $errors 1] < [lindex $errors 0] && [lindex $errors 1] < [lindex $errors 2]}
} -result 1

test sizer-unit-c "the C unit is 0.5 pF at typical capacitors" -body {
    miss "C unit" [passives::unit_capacitance] 0.5e-12 0.0005
} -result {}

# By hand from the card: 2000 ohm per square over 5.674 um of width, heads of
# 188.2 / (5.674 + 1.41) ohm, the body law relative to 27 C.
test sizer-unit-r-hand "the R unit by hand at tt, -40 C and 125 C" -body {
    set body [expr {2000.0 * (14.095 - 0.0592) / 5.674}]
    set head [expr {188.2 / 7.084}]
    set misses {}
    foreach temperature {-40 27 125} {
        set t [expr {$temperature - 25.0}]
        set bodyLaw [expr {(1 - 2.47e-3 * $t + 2.7e-6 * $t * $t) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)}]
        set headLaw [expr {1 - 4.3e-4 * $t - 1.3e-5 * $t * $t}]
        lappend misses {*}[miss "R unit at $temperature C" [passives::unit_resistance tt $temperature] \
            [expr {$body * $bodyLaw + 2 * $head * $headLaw}] 1e-9]
    }
    set misses
} -result {}

# The body of the card falls to 0.784 and rises to 1.178 of its 27 C value.
# The heads, 1 % of the unit, follow a flatter law.
test sizer-rt "the R unit at 125 C and -40 C against 27 C" -body {
    set typical [passives::unit_resistance]
    concat \
        [miss "R(125 C) / R(27 C)" [expr {[passives::unit_resistance tt 125] / $typical}] 0.784 0.002] \
        [miss "R(-40 C) / R(27 C)" [expr {[passives::unit_resistance tt -40] / $typical}] 1.178 0.003]
} -result {}

test sizer-rt-flat "a flat body moves only by its heads" -body {
    set typical [passives::unit_resistance]
    miss "flat R(125 C) / R(27 C)" [expr {[passives::unit_resistance tt 125 1] / $typical}] 0.9982 0.0005
} -result {}

test sizer-low-corner "low resistors read 0.850 of typical at 27 C and 0.866 at 125 C" -body {
    concat \
        [miss "ll / tt at 27 C" [expr {[passives::unit_resistance ll 27] / [passives::unit_resistance tt 27]}] 0.850 0.002] \
        [miss "ll / tt at 125 C" [expr {[passives::unit_resistance ll 125] / [passives::unit_resistance tt 125]}] 0.866 0.002]
} -result {}

test sizer-cap-corners "the capacitor corners by hand" -body {
    concat \
        [miss "low C" [passives::unit_capacitance ll] [expr {1.78e-15 * 15.715 * 15.715}] 1e-9] \
        [miss "high C" [passives::unit_capacitance hh] [expr {2.23e-15 * 15.905 * 15.905}] 1e-9]
} -result {}

# hl and lh are the sections where the resistor and capacitor corners differ.
test sizer-sections-hand "R and C units by hand at hl and lh, 27 C" -body {
    set headLaw [expr {1 - 4.3e-4 * 2 - 1.3e-5 * 4}]
    set misses {}
    foreach {section rs scale area grow} {hl 2300.0 1.125 1.78e-15 0.055 lh 1700.0 0.875 2.23e-15 0.245} {
        lappend misses {*}[miss "R unit at $section" [passives::unit_resistance $section 27] \
            [expr {$rs * (14.095 - 0.0592) / 5.674 + 2 * 188.2 / 7.084 * $scale * $headLaw}] 1e-9]
        lappend misses {*}[miss "C unit at $section" [passives::unit_capacitance $section] \
            [expr {$area * (15.66 + $grow) ** 2}] 1e-9]
    }
    set misses
} -result {}

test sizer-unit-narrowest "w = 0.35 um, the kit's narrowest, is a res_xhigh_po" -body {
    expr {[passives::resistance 0.35 10 tt 27] > 0}
} -result 1

foreach {index call pattern} {
    1 {passives::unit_resistance nokit 27}  {unknown kit section nokit, *}
    2 {passives::unit_resistance tt 27x}   {a temperature is a number of degrees C, not: 27x}
    3 {passives::resistance 0.2 10 tt 27}  {no res_xhigh_po of w = 0.2 um and l = 10 um}
    4 {passives::capacitance 15 0.5 tt}    {no cap_mim_m3_1 of w = 15 um and l = 0.5 um}
    5 {passives::segment_resistance 0.995} {a trim segment is 1.0 to 15.295 um long, not 0.995 um}
    6 {passives::segment_resistance 15.3}  {a trim segment is 1.0 to 15.295 um long, not 15.3 um}
} {
    test sizer-unit-bad-$index "a value outside the kit fails ($call)" -body $call \
        -returnCodes error -match glob -result $pattern
}

# WIDTH OF R
# The random part of the notch budget is 0.7 % sigma over three lines, so
# R1 to R2 may take 0.7 / sqrt(3) = 0.40 %.
test sizer-width "w = 5.73 um holds R1 to R2 under 0.40 % at 50 kOhm and w = 2.85 um does not" -body {
    set share [expr {0.7 / sqrt(3)}]
    set result {}
    foreach width {2.85 5.73} {
        set effective [expr {$width - 0.056}]
        set unitLength [expr {(5000.0 - 2 * 188.2 / ($effective + 1.41)) * $effective / 2000.0 + 0.0592}]
        set area [expr {10 * $width * $unitLength}]
        lappend result $width [expr {100 * [passives::ratio_sigma $area $area] < $share}]
    }
    set result
} -result {2.85 0 5.73 1}

test sizer-ratio-sigma "R1 to R2 sigma of unequal areas" -body {
    miss sigma [passives::ratio_sigma 100.0 400.0] [expr {0.0464 * sqrt(1 / 100.0 + 1 / 400.0)}] 1e-12
} -result {}

# By hand: ten bodies of 5.73 um by 14.095 um are 807.6 um2, and
# sqrt(2) 4.64 % / sqrt(807.6) = 0.2309 %.
test sizer-width-product "the product's design holds R1 to R2 at 0.231 % sigma" -body {
    set design [sizer::design e 318.3e3 1 [passives::candidates e 318.3e3 1] $limits]
    miss sigma [dict get $design matching r1_r2_sigma_pct] 0.2309 0.001
} -result {}

# PRODUCT AND PAPER'S POINTS
test sizer-product "318.3 kHz at Q = 1 in type (e) gives 50 kOhm and 10 pF" -body {
    set best [lindex [passives::candidates e 318.3e3 1] 0]
    set values [passives::values [lindex $best 0] tt 27]
    list [lindex $best 0] [format %.1f [expr {[dict get $values R1] / 1e3}]] \
        [format %.2f [expr {[dict get $values C1] * 1e12}]] [format %.2f [expr {[lindex $best 1] / 1e3}]] \
        [format %.4f [lindex $best 2]]
} -result {{R1 {units 10 trim 0} R2 {units 10 trim 0} C1 {units 20} C2 {units 20}} 50.0 10.00 318.33 1.0000}

test sizer-paper-1 "10 kOhm and 50 pF as units give 318.3 kHz at Q = 1" -body {
    set paper {R1 {units 2 trim 0} R2 {units 2 trim 0} C1 {units 100} C2 {units 100}}
    set figures [passives::predict $paper tt 27]
    concat [miss fo [dict get $figures fo] 318.31e3 0.0005] [miss Q [dict get $figures q] 1.0 1e-9]
} -result {}

test sizer-paper-2 "R2 halved gives 450.16 kHz at Q = 1.414" -body {
    set paper {R1 {units 2 trim 0} R2 {units 1 trim 0} C1 {units 100} C2 {units 100}}
    set figures [passives::predict $paper tt 27]
    concat [miss fo [dict get $figures fo] 450.16e3 0.0005] [miss Q [dict get $figures q] 1.4142 0.0001]
} -result {}

test sizer-level "of the designs of a type without conditions, the one nearest 50 kOhm comes first" -body {
    set spreads {}
    foreach item [passives::candidates a 318.3e3 1] {
        set values [passives::values [lindex $item 0] tt 27]
        lappend spreads [expr {abs(log(sqrt([dict get $values R1] * [dict get $values R2]) / 50e3))}]
    }
    list [llength $spreads] [expr {[lindex $spreads 0] == [tcl::mathfunc::min {*}$spreads]}] \
        [expr {[lindex $spreads end] > [lindex $spreads 0]}]
} -result {20 1 1}

# Keys worked out here, apart from the sizer: level to four places, segment,
# error, units.
test sizer-ranking "designs come by level, then without a segment, then error, then units" -body {
    set bad {}
    foreach {type fo q} {e 318.3e3 1 d 318.3e3 1 b 318.3e3 1.2} {
        set keys {}
        foreach item [passives::candidates $type $fo $q] {
            lassign $item passives foItem qItem
            set values [passives::values $passives tt 27]
            lappend keys [list \
                [format %.4f [expr {abs(log(sqrt([dict get $values R1] * [dict get $values R2]) / 50e3))}]] \
                [expr {[dict get $passives R2 trim] != 0}] \
                [expr {abs($foItem / $fo - 1) + abs($qItem / $q - 1)}] \
                [expr {[dict get $passives R1 units] + [dict get $passives R2 units]
                    + [dict get $passives C1 units] + [dict get $passives C2 units]}]]
        }
        set sorted $keys
        foreach index {3 2 1 0} {
            set sorted [lsort -real -index $index $sorted]
        }
        if {$sorted ne $keys} {
            lappend bad $type
        }
    }
    set bad
} -result {}

test sizer-rules-b "a type without conditions is also sized with R2 set by fo" -body {
    set count 0
    foreach item [passives::candidates b 318.3e3 1] {
        set passives [lindex $item 0]
        if {[dict get $passives R2 units] != [dict get $passives R1 units] || [dict get $passives R2 trim] != 0} {
            incr count
        }
    }
    expr {$count > 0}
} -result 1

test sizer-no-repeats "a design found by both rules of a type is given once" -body {
    set list [lmap item [passives::candidates a 318.3e3 1] {lindex $item 0}]
    expr {[llength $list] == [llength [lsort -unique $list]]}
} -result 1

test sizer-half-odd "an odd C1 has no half" -body {
    list [passives::c_counts half 7] [passives::c_counts half 8]
} -result {{} 4}

test sizer-type-l-most "type (l) at 37.5 kHz takes R2 of 24 units, the most" -body {
    lindex [passives::candidates l 37.5e3 0.7071] 0 0
} -result {R1 {units 12 trim 0} R2 {units 24 trim 0} C1 {units 100} C2 {units 100}}

test sizer-whole-first "a type with R2 set by fo takes whole units where they serve" -body {
    dict get [lindex [passives::candidates d 318.3e3 1] 0 0] R2
} -result {units 10 trim 0}

# EVERY TYPE
foreach {type fo q} {
    a 100e3 0.8  b 318.3e3 1.2  c 500e3 1  d 318.3e3 1.05  e 318.3e3 1  f 450.16e3 1.414  g 200e3 2
    h 318.3e3 0.7  i 150e3 1.5  j 318.3e3 1  k 50e3 1  l 318.3e3 0.7071  m 100e3 0.7071
} {
    test sizer-type-$type "type ($type) at $fo Hz and Q $q meets its conditions and both figures" -body {
        set best [lindex [passives::candidates $type $fo $q] 0]
        set design [biquad::design [passives::values [lindex $best 0] tt 27]]
        biquad::check_type $type $design 1e-3
        set pair [biquad::pair $design]
        concat [miss fo [dict get $pair fo] $fo 0.01] [miss Q [dict get $pair q] $q 0.01]
    } -result {}
}

# TRIM SEGMENT
test sizer-trim-used "a type (d) request between whole counts takes the segment" -body {
    set best [lindex [passives::candidates d 318.3e3 1.1] 0]
    set passives [lindex $best 0]
    list [expr {[dict get $passives R2 trim] > 0}] \
        [miss Q [lindex $best 2] 1.1 0.001] [miss fo [lindex $best 1] 318.3e3 0.001]
} -result {1 {} {}}

# R2 from 48.5 to 50 kOhm, as the Zx cancellation will ask, in 25 ohm steps.
test sizer-trim-resolution "the segment sets R2 to 0.5 % or better at the product point" -body {
    set worst 0.0
    for {set ohms 48500.0} {$ohms <= 50000.0} {set ohms [expr {$ohms + 25.0}]} {
        lassign [passives::split_r2 $ohms] units length
        set reached [dict get [passives::values [dict replace $product R2 [dict create units $units trim $length]] tt 27] R2]
        set worst [expr {max($worst, abs($reached / $ohms - 1))}]
    }
    set step [expr {[passives::segment_resistance 8.005] - [passives::segment_resistance 8.0]}]
    list [expr {$worst <= 0.0025}] [expr {$step / 50e3 <= 0.005}] [format %.2f $step]
} -result {1 1 1.76}

# 5 kOhm and a shortest segment up to 20 kOhm in 7 ohm steps, across the
# joins where the segment's length starts over.
test sizer-trim-gapless "every R2 from one unit and a shortest segment up is reached within a grid step" -body {
    set start [expr {[passives::unit_resistance] + [passives::segment_resistance 1.0]}]
    set misses {}
    for {set ohms $start} {$ohms <= 20e3} {set ohms [expr {$ohms + 7.0}]} {
        lassign [passives::split_r2 $ohms] units length
        set reached [dict get [passives::values [dict replace $product R2 [dict create units $units trim $length]] tt 27] R2]
        if {abs($reached - $ohms) > 1.0} {
            lappend misses [format "%.1f reached as %.1f" $ohms $reached]
        }
    }
    lrange $misses 0 4
} -result {}

test sizer-trim-most "the most units and a segment are reached" -body {
    passives::split_r2 [expr {24 * [passives::unit_resistance] + [passives::segment_resistance 8.0]}]
} -result {24 8.000}

test sizer-trim-whole "whole units take no segment" -body {
    passives::split_r2 [expr {10 * [passives::unit_resistance]}]
} -result {10 0}

test sizer-trim-beyond "an R2 beyond the counts is not reached" -body {
    list [passives::split_r2 200e3] [passives::split_r2 5100.0]
} -result {{} {}}

# CORNERS
test sizer-corners-hand "fo at tt_hot and tt_cold by hand from the R unit's law" -body {
    set corners [passives::over_corners $product [gmid::corners $limits]]
    set typical [dict get $corners tt fo]
    set hot [expr {[passives::unit_resistance tt 27] / [passives::unit_resistance tt 125]}]
    set cold [expr {[passives::unit_resistance tt 27] / [passives::unit_resistance tt -40]}]
    concat \
        [miss "fo at tt_hot" [dict get $corners tt_hot fo] [expr {$typical / 0.784}] 0.003] \
        [miss "fo at tt_cold" [dict get $corners tt_cold fo] [expr {$typical / 1.178}] 0.003] \
        [miss "fo at tt_hot" [dict get $corners tt_hot fo] [expr {$typical * $hot}] 1e-9] \
        [miss "fo at tt_cold" [dict get $corners tt_cold fo] [expr {$typical * $cold}] 1e-9]
} -result {}

test sizer-corners-process "the transistor corner leaves the passives alone" -body {
    set corners [passives::over_corners $product [gmid::corners $limits]]
    list [expr {[dict get $corners ss_hot fo] == [dict get $corners tt_hot fo]}] \
        [expr {[dict get $corners fs_cold fo] == [dict get $corners tt_cold fo]}]
} -result {1 1}

test sizer-corners-low-hot "low resistors at 125 C" -body {
    set corners [passives::over_corners $product [passives::extra_corners]]
    set expected [expr {[dict get [passives::predict $product tt 27] fo]
        * [passives::unit_resistance tt 27] / [passives::unit_resistance ll 125]
        * [passives::unit_capacitance tt] / [passives::unit_capacitance ll]}]
    miss "fo at ll_hot" [dict get $corners ll_hot fo] $expected 1e-9
} -result {}

# SECOND SIMULATION
# The sized design with kit res_xhigh_po and cap_mim_m3_1 units, one instance
# per unit, around the ideal DVCC of the equation layer's decks.
proc kit_deck {name design} {
    set passives [dict get $design passives]
    set signals [dict get $design inputs signal]
    set r [dict get $design units R]
    set c [dict get $design units C]
    set lines [list "Kit passives of $name around an ideal DVCC, written by tests/sizer.test" \
        {*}[ideal::input_lines $signals]]
    foreach {part from to} {R1 vin1 n2 R2 n3 vin4} {
        set lengths [lrepeat [dict get $passives $part units] [dict get $r l]]
        if {[dict get $passives $part trim] != 0} {
            lappend lengths [dict get $passives $part trim]
        }
        set node $from
        set index 0
        foreach length $lengths {
            incr index
            set next [expr {$index == [llength $lengths] ? $to : "${part}_$index"}]
            lappend lines "X${part}_$index $node $next 0 sky130_fd_pr__res_xhigh_po w=[dict get $r w] l=$length"
            set node $next
        }
    }
    foreach {part top bottom} {C1 n2 vin2 C2 n1 vin3} {
        for {set index 1} {$index <= [dict get $passives $part units]} {incr index} {
            lappend lines "X${part}_$index $top $bottom sky130_fd_pr__cap_mim_m3_1 w=[dict get $c w] l=[dict get $c l]"
        }
    }
    lappend lines {*}[ideal::dvcc_lines {1 1 1 1} 0 0 0] \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12" \
        "ac dec 50 30k 3meg" \
        "wrdata ac.txt v(n1) v(n2)" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

set unitDeck {unit R and C of the sizer
V1 a 0 dc 0.1
XR1 a 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095
V2 b 0 dc 0 ac 1
XC1 b 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.control
set num_threads=1
op
let resistance = 0.1 / abs(i(V1))
echo "resistance = $&resistance"
ac lin 1 1meg 1meg
let capacitance = abs(i(V2)) / (2 * pi * 1e6)
echo "capacitance = $&capacitance"
.endc
.end
}

set simulationFolder [scratch]
set designs [dict create \
    product [sizer::design e 318.3e3 1 [passives::candidates e 318.3e3 1] $limits] \
    trimmed [sizer::design d 318.3e3 1.1 [passives::candidates d 318.3e3 1.1] $limits]]
set kitRuns {product tt 27 product ll 27 product tt 125 trimmed tt 27}
set jobs {}
foreach {name section temperature} $kitRuns {
    set folder [file join $simulationFolder $name-$section-$temperature]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [kit_deck $name [dict get $designs $name]]
    close $channel
    lappend jobs [list [file join $folder deck.sp] $folder [ngspice::kit_lines $section $temperature]]
}
foreach section {tt ll hh} {
    set folder [file join $simulationFolder unit-$section]
    file mkdir $folder
    set channel [open [file join $folder unit.sp] w]
    puts -nonewline $channel $unitDeck
    close $channel
    lappend jobs [list [file join $folder unit.sp] $folder [ngspice::kit_lines $section 27]]
}
if {[catch {ngspice::batch $jobs} unitLogs]} {
    set simulationError $unitLogs
}

proc kit_fit {name section temperature} {
    global simulationFolder simulationError
    if {[info exists simulationError]} {
        error $simulationError
    }
    set ac [biquad::read_ac [file join $simulationFolder $name-$section-$temperature ac.txt]]
    return [biquad::fit [dict get $ac frequencies] [dict get $ac responses]]
}

proc unit_figure {section name} {
    global simulationFolder simulationError
    if {[info exists simulationError]} {
        error $simulationError
    }
    set log [read_text [file join $simulationFolder unit-$section unit.log]]
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![gmid::finite $value]} {
        error "no $name in the unit run at $section"
    }
    return $value
}

foreach section {tt ll hh} {
    test sizer-spice-unit-$section "the R and C units against ngspice at $section and 27 C" -body {
        concat \
            [miss "R unit" [unit_figure $section resistance] [passives::unit_resistance $section 27] 0.002] \
            [miss "C unit" [unit_figure $section capacitance] [passives::unit_capacitance $section] 0.002]
    } -result {}
}

# The bodies' own capacitance to the substrate, which the sizer leaves out,
# lowers fo by a few tenths of a percent.
foreach {name section temperature key} {
    product tt 27 fo product ll 27 fo product tt 125 fo_flat trimmed tt 27 fo
} {
    test sizer-spice-$name-$section-$temperature "fo and Q of the $name design with kit passives at $section and $temperature C" -body {
        set fit [kit_fit $name $section $temperature]
        set figures [dict get $designs $name predicted]
        set corner [dict get {tt-27 tt ll-27 ll tt-125 tt_hot} $section-$temperature]
        set qKey [expr {$key eq "fo" ? "q" : "q_flat"}]
        # a design with a DVCC keeps the ideal DVCC's figures beside its own
        set prefix [expr {[dict exists $figures $corner ideal_fo] ? "ideal_" : ""}]
        concat \
            [miss fo [dict get $fit fo] [dict get $figures $corner $prefix$key] 0.01] \
            [miss Q [dict get $fit q] [dict get $figures $corner $prefix$qKey] 0.01]
    } -result {}
}

# WORST CORNER
set q {name q figure ac.q min 0.85 max 1.15}
set notch {name notch_depth figure ac.notch_db min 25}
set current {name supply_current figure supply.idd_ua max 40}

test sizer-worst-kind "each row's worst" -body {
    list [worst::kind $q] [worst::kind $notch] [worst::kind $current]
} -result {{farthest 1.0} least greatest}

foreach {index row values expected} {
    1 notch {tt 31.2 ss_cold 27.5} {value 27.5 corners ss_cold}
    2 notch {ss_cold 27.5 tt 31.2} {value 27.5 corners ss_cold}
    3 current {tt 20.1 ss_cold 38.7} {value 38.7 corners ss_cold}
    4 current {ss_cold 38.7 tt 20.1} {value 38.7 corners ss_cold}
    5 q {tt 0.91 ss_cold 1.12} {value 1.12 corners ss_cold}
    6 q {ss_cold 1.12 tt 0.91} {value 1.12 corners ss_cold}
    7 q {tt 0.87 ss_cold 1.04} {value 0.87 corners tt}
    8 q {ss_cold 1.04 tt 0.87} {value 0.87 corners tt}
    9 notch {tt 27.5 ss_cold 27.5} {value 27.5 corners {tt ss_cold}}
    10 q {tt 0.9 ss_cold 1.1} {value 0.9 corners {tt ss_cold}}
    11 notch {tt 31.2 ss_cold 27.5 nokit_corner 1.0} {value 27.5 corners ss_cold}
} {
    test sizer-worst-$index "worst of $row over $values" -body {
        worst::pick $values {tt ss_cold} [worst::kind [set $row]]
    } -result $expected
}

test sizer-worst-tie-target "a value on the target ties with one a rounding step off it" -body {
    worst::pick {tt 1.0 ss_cold 1.0000000000000002} {tt ss_cold} {farthest 1.0}
} -result {value 1.0 corners {tt ss_cold}}

test sizer-worst-order "tied corners come in the order of the corners, not of the values" -body {
    dict get [worst::pick {ss_cold 27.5 tt 27.5} {tt ss_cold} least] corners
} -result {tt ss_cold}

foreach {index values corners kind pattern} {
    1 {tt 31.2} {tt ss_cold} least {no value at ss_cold}
    2 {tt 31.2 ss_cold 27.5x} {tt ss_cold} least {value of ss_cold is not a number: '27.5x'}
    3 {tt 31.2 ss_cold} {tt ss_cold} least {values are not corner and number pairs: *}
    4 {tt 31.2} {} least {no corners to judge}
    5 {tt 31.2} {tt} most {a kind is least, greatest or farthest and a target, not: most}
    6 {tt 31.2} {tt} farthest {a kind is least, greatest or farthest and a target, not: farthest}
    7 {tt 31.2} {tt} {farthest x} {a kind is least, greatest or farthest and a target, not: farthest x}
    8 {tt nan} {tt} least {value of tt is not a number: 'nan'}
} {
    test sizer-worst-bad-$index "a bad input to the reporter fails ($values, $corners, $kind)" -body {
        worst::pick $values $corners $kind
    } -returnCodes error -match glob -result $pattern
}

foreach {index row values outside} {
    1 q {tt 0.85 ss_cold 1.15} {}
    2 q {tt 0.8499 ss_cold 1.0} tt
    3 q {tt 1.0 ss_cold 1.1501} ss_cold
    4 notch {tt 25.0 ss_cold 30} {}
    5 notch {tt 24.99 ss_cold 30} tt
    6 current {tt 40.0 ss_cold 20} {}
    7 current {tt 20 ss_cold 40.01} ss_cold
} {
    test sizer-worst-limit-$index "a value at or just past the limit of $row ($values)" -body {
        dict get [worst::judge [set $row] $values {tt ss_cold}] outside
    } -result $outside
}

test sizer-rows "the locked rows read with their limits" -body {
    set rows [worst::rows $limits]
    list [llength $rows] [dict get [worst::row $rows fo] corners] [dict get [worst::row $rows fo_all_corners] stretch]
} -result {16 tt true}

test sizer-rows-list "a list of corners and a boolean are read" -body {
    set row [lindex [worst::rows [file join $casesFolder rows_list.toml]] 0]
    list [dict get $row corners] [dict get $row stretch]
} -result {{tt ss_cold} false}

foreach {index file pattern} {
    1 rows_garbled.toml   {row q in *rows_garbled.toml: min 'low' is not a number}
    2 rows_crossed.toml   {row q in *rows_crossed.toml: min 1.15 is not under max 0.85}
    3 rows_no_limit.toml  {row q in *rows_no_limit.toml has neither min nor max}
    4 rows_no_figure.toml {a spec in *rows_no_figure.toml ending at line 6 has no figure}
    5 no_rows.toml        {no limits file at *no_rows.toml}
    6 rows_equal.toml     {row q in *rows_equal.toml: min 1.0 is not under max 1.0}
} {
    test sizer-rows-bad-$index "bad rows ($file) fail" -body {
        worst::rows [file join $casesFolder $file]
    } -returnCodes error -match glob -result $pattern
}

test sizer-rows-unknown "an unknown row fails" -body {
    worst::row [worst::rows $limits] nokit_row
} -returnCodes error -result {no row nokit_row among the limits}

test sizer-applies "the locked rows hold type (e) alone, inside the fo and q rows with their edges" -body {
    set rows [worst::rows $limits]
    list [sizer::applies $rows a 318.3e3 1] [sizer::applies $rows e 318.3e3 1] \
        [sizer::applies $rows e 318.3e3 0.85] [sizer::applies $rows e 318.3e3 1.15] \
        [sizer::applies $rows e 302385 1] [sizer::applies $rows e 334215 1] \
        [sizer::applies $rows e 318.3e3 1.1501] [sizer::applies $rows e 302384 1]
} -result {0 1 1 1 1 1 0 0}

test sizer-judge-keys "ac rows take the flat figures, rt rows those with R(T), and a row its own corners" -body {
    set rows {
        {name fo figure ac.fo_khz min 300 max 340 corners tt}
        {name fo_all figure ac.fo_khz min 300 max 340}
        {name q figure ac.q min 0.85 max 1.15}
        {name q_rt figure rt.q min 0.85 max 1.15}
    }
    set corners {
        tt {fo 318e3 fo_flat 318e3 q 1.0 q_flat 1.0}
        tt_hot {fo 405e3 fo_flat 319e3 q 1.2 q_flat 1.01}
    }
    set results [sizer::judge_rows $rows $corners {tt tt_hot}]
    list [dict get $results fo judged] [dict get $results fo_all value] [dict get $results fo_all outside] \
        [dict get $results q value] [dict get $results q_rt value] [dict get $results q_rt outside]
} -result {1 318.0 {} 1.01 1.2 tt_hot}

# An odd design list makes the write fail before any file is opened.
test sizer-write-kept "a failed write leaves design.tcl as it was, and no part file" -setup {
    set folder [scratch]
    set channel [open [file join $folder design.tcl] w]
    puts $channel "earlier design"
    close $channel
} -body {
    list [catch {sizer::write {type e request} $folder test}] \
        [read_text [file join $folder design.tcl]] [lsort [glob -tails -directory $folder *]]
} -cleanup {
    file delete -force $folder
} -result {1 {earlier design
} design.tcl}

# sizer::write with the netlists stood in for and a write that fails at
# dvcc.spice, after design.tcl.part is written.
proc failing_write {folder} {
    set replaced {dvcc::netlist reference::netlist passives::netlist emitter::write_file}
    foreach name $replaced {
        rename $name ${name}_kept
    }
    foreach name {dvcc::netlist reference::netlist passives::netlist} {
        proc $name {args} {
            return "* stood in"
        }
    }
    proc emitter::write_file {path text} {
        if {[string match dvcc.spice* [file tail $path]]} {
            error "no space left: stood in"
        }
        emitter::write_file_kept $path $text
    }
    try {
        return [sizer::write {type e dvcc {sizing {}} reference {design {}} passives {}} $folder test]
    } finally {
        foreach name $replaced {
            rename $name {}
            rename ${name}_kept $name
        }
    }
}

test sizer-write-parts "a write that fails after a file is written leaves the folder as it was" -setup {
    set folder [scratch]
    set channel [open [file join $folder design.tcl] w]
    puts $channel "earlier design"
    close $channel
} -body {
    list [catch {failing_write $folder} message] $message \
        [read_text [file join $folder design.tcl]] [lsort [glob -tails -directory $folder *]]
} -cleanup {
    file delete -force $folder
} -result {1 {no space left: stood in} {earlier design
} design.tcl}

test sizer-write-new "a write that fails into a folder it made leaves no folder" -setup {
    set parent [scratch]
} -body {
    list [catch {failing_write [file join $parent out]}] [file exists [file join $parent out]]
} -cleanup {
    file delete -force $parent
} -result {1 0}

# A write to /dev/full fails at close, where the buffered text goes out.
test sizer-write-full "a file whose close fails is deleted" -setup {
    set folder [scratch]
    file link -symbolic [file join $folder design.tcl.part] /dev/full
} -body {
    list [catch {emitter::write_file [file join $folder design.tcl.part] text}] [glob -nocomplain -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test sizer-write-stale "a design without a DVCC removes the netlists of an earlier one from its folder" -setup {
    set folder [scratch]
    foreach name {dvcc.spice bias_reference.spice biquad_passives.spice dvcc_biquad.spice tiles.tcl notes.txt} {
        close [open [file join $folder $name] w]
    }
} -body {
    sizer::write {type a dvcc {}} $folder test
    lsort [glob -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {design.tcl notes.txt}

test sizer-write-path "a write returns the path of design.tcl, whose text ends in a newline" -setup {
    set folder [scratch]
} -body {
    set path [sizer::write {type a dvcc {}} $folder test]
    list [expr {$path eq [file join $folder design.tcl]}] [read_text $path]
} -cleanup {
    file delete -force $folder
} -result {1 {generator test
type a
dvcc {}
}}

# COMMAND
test sizer-command "the product point is written, with its figures at every corner" -setup {
    set folder [scratch]
} -body {
    lassign [size -fo 318.3e3 -q 1 -type e -out $folder] status output
    set design [read_text [file join $folder design.tcl]]
    list $status [dict get $design type] [dict get $design inputs] \
        [dict get $design passives R1 units] [dict get $design passives C2 units] \
        [dict size [dict get $design predicted]] [dict get $design unmet] [dict exists $design dvcc] \
        [dict keys [dict get $design rows]] [regexp {row fo_all_corners +stretch [^\n]* outside at 10 of 11 corners} $output] \
        [dict get $design generator] [lsort [glob -tails -directory $folder *]]
} -cleanup {
    file delete -force $folder
} -match glob -result {2 e {signal {vin1 vin3} ground {vin2 vin4}} 10 20 16 {x_port *} 1 {fo q notch_depth notch_depth_mc supply_current noise_lp q_rt notch_depth_rt supply_current_rt fo_all_corners} 1 {tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out *} {bias_reference.spice biquad_passives.spice design.tcl dvcc.spice dvcc_biquad.spice tiles.tcl}}

test sizer-command-other "a request away from the type (e) block is not held to its rows" -setup {
    set folder [scratch]
} -body {
    lassign [size -fo 100e3 -q 0.8 -type a -out $folder] status output
    set design [read_text [file join $folder design.tcl]]
    list $status [dict get $design applies] [dict get $design rows] [regexp {held to itself alone} $output]
} -cleanup {
    file delete -force $folder
} -result {0 0 {} 1}

# No design within 1 % of Q = 1 reaches Q 1.0101, so the row stays unmet.
# The DVCC's X-port rule is unmet at every point of these limits as well.
test sizer-command-unmet "a binding row just missed is named, and the design written with status 2" -setup {
    set folder [scratch]
} -body {
    set status [size_with [file join $casesFolder limits_q_rt_past.toml] -fo 318.3e3 -q 1 -type e -out $folder]
    set design [read_text [file join $folder design.tcl]]
    list $status [dict keys [dict get $design unmet]] [dict get $design chosen unmet] [dict get $design passives C2 units]
} -cleanup {
    file delete -force $folder
} -result {2 {q_rt x_port} {q_rt 1.0} 20}

test sizer-command-met "the same row just met by the passives is not named for them, and the first design is taken" -setup {
    set folder [scratch]
} -body {
    set status [size_with [file join $casesFolder limits_q_rt_inside.toml] -fo 318.3e3 -q 1 -type e -out $folder]
    set design [read_text [file join $folder design.tcl]]
    list $status [dict get $design chosen unmet] [dict get $design passives C2 units]
} -cleanup {
    file delete -force $folder
} -result {2 {} 20}

# The passives are chosen on their own figures with the DVCC ideal, which the
# design keeps under chosen.
test sizer-command-next "a row that the first design misses is met by the next design that meets it" -setup {
    set folder [scratch]
} -body {
    set status [size_with [file join $casesFolder limits_q_rt_moved.toml] -fo 318.3e3 -q 1 -type e -out $folder]
    set design [read_text [file join $folder design.tcl]]
    set q [dict get $design chosen q]
    list $status [dict get $design chosen unmet] [expr {$q >= 1.0001 && $q <= 1.01}]
} -cleanup {
    file delete -force $folder
} -result {2 {} 1}

# REFUSALS
# Each exits with 1, names the limit and writes nothing: no folder where none
# was, and a folder that was there is left as it was.
foreach {index arguments pattern} {
    1 {-fo 10e3 -q 1 -type e}          {*fo 10e3 Hz is outside the 2.653e+04 to 6.367e+07 Hz that 1 to 24 R units and 1 to 100 C units reach*}
    2 {-fo 100e6 -q 1 -type e}         {*fo 100e6 Hz is outside the *}
    3 {-fo 45e6 -q 1 -type e}          {*no whole counts of the units give fo within 1 % of 45e6 Hz and Q within 1 % of 1 in type (e)*}
    4 {-fo 318.3e3 -q 20 -type e}      {*Q within 1 % of 20 in type (e), the nearest give 3.1833e+05 Hz at Q 10*}
    5 {-fo 318.3e3 -q 1 -type l}       {*type (l) gives Q = 0.7071 alone, not 1*}
    6 {-fo 318.3e3 -q 1 -type n}       {*unknown type n, the types are a to m*}
    7 {-fo 318.3e3 -q 1 -type E}       {*unknown type E, the types are a to m*}
    8 {-fo 318.3e3 -type e}            {*option -q is missing*}
    9 {-q 1 -type e}                   {*option -fo is missing*}
    10 {-fo 318.3e3 -q 1 -type e -gain 2} {*unknown option -gain*}
    11 {-fo 318.3k -q 1 -type e}       {*fo is not a number: '318.3k'*}
    12 {-fo 318.3e3 -q 1,0 -type e}    {*Q is not a number: '1,0'*}
    13 {-fo 0x4DB5C -q 1 -type e}      {*fo is not a number: '0x4DB5C'*}
    14 {-fo {} -q 1 -type e}           {*fo is not a number: ''*}
    15 {-fo 318.3e3 -q -1 -type e}     {*Q must be a positive number, not: -1*}
    16 {-fo 0 -q 1 -type e}            {*fo must be a positive number of Hz, not: 0*}
    17 {-fo 318.3e3 -q 1 -type e -q 1} {*option -q is given twice*}
    18 {-fo 318.3e3 -q 1 -type}        {*options come in pairs of name and value*}
} {
    test sizer-refuse-$index "a request that no design serves is refused ($arguments)" -setup {
        set parent [scratch]
        set folder [file join $parent out]
    } -body {
        lassign [size {*}$arguments -out $folder] status output
        list $status [file exists $folder] [string match $pattern $output] [regexp -line {^refused: \S} $output]
    } -cleanup {
        file delete -force $parent
    } -result {1 0 1 1}
}

test sizer-refuse-search "a refusal from inside the DVCC search exits with 1, names it and writes nothing" -setup {
    set parent [scratch]
    set folder [file join $parent out]
    rename dvcc::search dvcc::search_kept
    proc dvcc::search {args} {
        return -code error -errorcode {SIZER REFUSED} "no DVCC candidate: stood in"
    }
} -body {
    list [size_with $limits -fo 318.3e3 -q 1 -type e -out $folder] [file exists $folder]
} -cleanup {
    rename dvcc::search {}
    rename dvcc::search_kept dvcc::search
    file delete -force $parent
} -errorOutput "refused: no DVCC candidate: stood in\n" -result {1 0}

test sizer-refuse-kept "a refusal leaves a folder that was there as it was" -setup {
    set folder [scratch]
    set channel [open [file join $folder design.tcl] w]
    puts $channel "earlier design"
    close $channel
} -body {
    lassign [size -fo 318.3e3 -q 1 -type n -out $folder] status output
    list $status [lsort [glob -tails -directory $folder *]] [read_text [file join $folder design.tcl]]
} -cleanup {
    file delete -force $folder
} -result {1 design.tcl {earlier design
}}

test sizer-refuse-out "an -out that names a file is refused" -setup {
    set folder [scratch]
    set path [file join $folder file.txt]
    close [open $path w]
} -body {
    lassign [size -fo 318.3e3 -q 1 -type e -out $path] status output
    list $status [file size $path] [string match {*-out must name a folder*} $output]
} -cleanup {
    file delete -force $folder
} -result {1 0 1}

test sizer-refuse-no-out "a missing -out is refused" -body {
    lassign [size -fo 318.3e3 -q 1 -type e] status output
    list $status [string match {*option -out is missing*} $output]
} -result {1 1}

# REQUESTS OF THE SWEEP
# Each ends with its status and one line naming what was met, refused or
# missed, and none prints a trace. 1 MHz at Q = 0.707 ended in a trace
# before the notch was read from the loaded network's poles.
foreach {index arguments status pattern} {
    1 {-fo 1e6 -q 0.707 -type e}     2 {unmet: type (e) at 1e6 Hz and Q 0.707, * unmet: *x_port *}
    2 {-fo 3.183e6 -q 2 -type e}     2 {unmet: type (e) at 3.183e6 Hz and Q 2, * unmet: *x_port *}
    3 {-fo 31.83e3 -q 0.5 -type e}   1 {refused: no whole counts of the units give fo within 1 % of 31.83e3 Hz *}
} {
    test sizer-request-$index "the request $arguments ends with status $status and one line, without a trace" -setup {
        set parent [scratch]
        set folder [file join $parent out]
    } -body {
        lassign [size {*}$arguments -out $folder] got output
        set last [lindex [split [string trimright $output \n] \n] end]
        list $got [string match $pattern $last] [regexp {while executing|invoked from within} $output] \
            [file exists [file join $folder design.tcl]]
    } -cleanup {
        file delete -force $parent
    } -result [list $status 1 0 [expr {$status != 1}]]
}

# The choices hold a DVCC that meets every rule at 100 kHz and Q = 0.707:
# a search that judges 16 finalists instead of 4 found it. The four
# finalists, taken by their screen at tt, all miss the margin at a corner.
test sizer-range-finalists "at 100 kHz and Q = 0.707 the sizer finds the DVCC of its choices that meets every rule" -setup {
    set folder [scratch]
} -body {
    lassign [size -fo 100e3 -q 0.707 -type e -out $folder] status output
    list $status [dict get [read_text [file join $folder design.tcl]] unmet]
} -cleanup {
    file delete -force $folder
} -result {0 {}}

# A limits file that is not there is no refusal of the request but a
# failure inside the sizer.
test sizer-failure-line "a failure inside the sizer prints one line naming it, exits with 1 and writes nothing" -setup {
    set parent [scratch]
    set folder [file join $parent out]
    set script [file join $parent run.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $root sizer]]
    puts $channel "package require sizer"
    puts $channel "exit \[[list sizer::main [list -fo 318.3e3 -q 1 -type e -out $folder] [file join $parent missing.toml]]\]"
    close $channel
} -body {
    set status 0
    if {[catch {exec tclsh $script 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [llength [split [string trim $output] \n]] [string match {failed: * (in *, line *)} $output] \
        [file exists $folder]
} -cleanup {
    file delete -force $parent
} -result {1 1 1 0}

test sizer-failure-text "a failure's line takes the first line of the message and the innermost procedure" -body {
    list [sizer::failure "no file\nsecond line" "no file\n    while executing\n\"open x\"\n    (procedure \"gmid::corners\" line 4)\n    invoked from within\n    (procedure \"sizer::design\" line 2)"] \
        [sizer::failure "bare" ""]
} -result {{no file (in gmid::corners, line 4)} bare}

test sizer-failure-garbled "a failure's line without a procedure in a garbled trace keeps the message alone" -body {
    sizer::failure "x" "(procedure gmid line)"
} -result x

# VERDICT
proc verdict_design {type applies dvcc unmet} {
    return [dict create type $type request {fo 318.3e3 q 1} applies $applies dvcc $dvcc unmet $unmet]
}

test sizer-verdict-met "a design that meets all names what held it" -body {
    list [sizer::verdict [verdict_design e 1 {sizing {}} {}]] [sizer::verdict [verdict_design e 0 {sizing {}} {}]] \
        [sizer::verdict [verdict_design a 0 {} {}]]
} -result {{met: type (e) at 318.3e3 Hz and Q 1, every locked row and every rule of the sizer met} {met: type (e) at 318.3e3 Hz and Q 1, every rule of the sizer met, and fo and Q within 1 % (no locked row holds this request)} {met: type (a) at 318.3e3 Hz and Q 1, fo and Q within 1 % (no locked row holds this request, and the DVCC is sized for type (e) alone)}}

test sizer-verdict-unmet "a design that misses names each miss with its figure, in the order of the design" -body {
    list [sizer::verdict [verdict_design e 1 {sizing {}} {x_port 3.2101 margin 54.9}]] \
        [sizer::verdict [verdict_design e 1 {sizing {}} {margin 54.9 x_port 3.2101}]]
} -result {{unmet: type (e) at 318.3e3 Hz and Q 1, 2 unmet: x_port 3.2101, margin 54.9} {unmet: type (e) at 318.3e3 Hz and Q 1, 2 unmet: margin 54.9, x_port 3.2101}}

# SUMMARY
if {[catch {
    foreach section {tt ll hh} {
        puts [format "unit at %s and 27 C: R %.2f ohm in ngspice against %.2f, C %.2f fF against %.2f" $section \
            [unit_figure $section resistance] [passives::unit_resistance $section 27] \
            [expr {[unit_figure $section capacitance] * 1e15}] [expr {[passives::unit_capacitance $section] * 1e15}]]
    }
    foreach {name section temperature key corner} {
        product tt 27 fo tt product ll 27 fo ll product tt 125 fo_flat tt_hot trimmed tt 27 fo tt
    } {
        set fit [kit_fit $name $section $temperature]
        set figures [dict get $designs $name predicted $corner]
        set qKey [expr {$key eq "fo" ? "q" : "q_flat"}]
        if {[dict exists $figures ideal_fo]} {
            set key ideal_$key
            set qKey ideal_$qKey
        }
        puts [format "%s at %s and %s C: fo %.2f kHz with kit passives against %.2f (%+.2f %%), Q %.4f against %.4f" \
            $name $section $temperature [expr {[dict get $fit fo] / 1e3}] [expr {[dict get $figures $key] / 1e3}] \
            [expr {100 * ([dict get $fit fo] / [dict get $figures $key] - 1)}] [dict get $fit q] [dict get $figures $qKey]]
    }
} message]} {
    puts "no summary of the second simulation: $message"
}

file delete -force $simulationFolder
cleanupTests
