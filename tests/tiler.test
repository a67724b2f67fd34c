package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout tiler.tcl]
source [file join $root layout passive_cells.tcl]
source [file join $root tests extracted.tcl]
source [file join $root layout magic_paint.tcl]
set cases [file join $root tests cases tiler]
set tiles [file join $cases tiles.tcl]
set subcircuit [file join $cases biquad_passives.spice]

close [file tempfile scratch tiler]
file delete $scratch
file mkdir $scratch

proc refused {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "not refused"
}

# A copy of a case file with one string replaced, in the scratch folder.
proc changed {path from to} {
    global scratch
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$from is not in $path"
    }
    global changes
    set copy [file join $scratch changed_[incr changes]_[file tail $path]]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

proc slots_of {rows name} {
    return [llength [lsearch -all [concat {*}$rows] $name]]
}

# PLACEMENT ORDER (pure Tcl)
test line-centroid {R1 of ten and R2 of nine interleave with one centroid} -body {
    set slots [placement::line {R1 10 R2 9}]
    list [slots_of [list $slots] R1] [slots_of [list $slots] R2] \
        [expr {[placement::spread [list $slots] {R1 R2}] <= 0.5}] $slots
} -result {10 9 1 {R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1 R2 R1}}

test line-both-orders {the counts given the other way round keep each group's units and one centroid} -body {
    set slots [placement::line {R2 9 R1 10}]
    list [slots_of [list $slots] R1] [slots_of [list $slots] R2] \
        [expr {[placement::spread [list $slots] {R2 R1}] <= 0.5}]
} -result {10 9 1}

test line-two-odd {two odd groups on an even line share the middle pair within half a pitch} -body {
    set slots [placement::line {A 3 B 5}]
    list [slots_of [list $slots] A] [slots_of [list $slots] B] \
        [format %.3f [placement::spread [list $slots] {A B}]]
} -result {3 5 0.267}

test bars-trim-and-dummies {the segment sits at the right end, a dummy bar at each end, and stays out of the centroid} -body {
    set result {}
    foreach counts {{R1 10 R2 9} {R2 9 R1 10}} {
        set slots [placement::bars $counts R2 1]
        set units [lrange $slots 1 end-2]
        lappend result [lindex $slots 0] [lindex $slots end-1] [lindex $slots end] \
            [llength $slots] [expr {[placement::spread [list $units] {R1 R2}] <= 0.5}]
    }
    set result
} -result {dummy trim dummy 22 1 dummy trim dummy 22 1}

test bars-trim-of-no-group {a trim segment of a group that is not placed is refused} -body {
    refused {placement::bars {R1 10 R2 9} R3 1}
} -result {the trim segment belongs to R3, which is not one of R1 R2}

test count-zero {a count of zero is refused} -body {
    refused {placement::line {R1 10 R2 0}}
} -result {group R2 has a count of 0; a placed group needs at least one unit}

test count-negative {a negative count is refused} -body {
    refused {placement::line {R1 -1 R2 9}}
} -result {group R1 has a count of -1; a placed group needs at least one unit}

test count-garbled {a count that is no whole number is refused} -body {
    list [refused {placement::line {R1 ten R2 9}}] [refused {placement::grid {C1 20 C2 2.5}}]
} -result {{group R1 has a count that is no whole number: 'ten'} {group C2 has a count that is no whole number: '2.5'}}

test count-none {no groups, or a list that is no dict, is refused} -body {
    list [refused {placement::line {}}] [refused {placement::line {R1}}]
} -result {{no groups to place: ''} {no groups to place: 'R1'}}

test group-missing {a matched group that the tile counts do not hold is refused} -body {
    refused {placement::counts_of {R1 {units 10}} {R1 R2}}
} -result {the tile counts have no group R2}

test grid-centroid {C1 and C2 of twenty each fill whole rows in A B B A with a dummy row above and below} -body {
    set rows [placement::grid {C1 20 C2 20}]
    list [llength $rows] [llength [lindex $rows 0]] [lsort -unique [lindex $rows 0]] \
        [lsort -unique [lindex $rows end]] [lmap row [lrange $rows 1 end-1] {lindex $row 0}] \
        [placement::spread $rows {C1 C2}]
} -result {6 10 dummy dummy {C1 C2 C2 C1} 0.0}

test grid-unequal-both-orders {unequal groups, in both orders, keep their centroids within half a pitch in both axes} -body {
    set result {}
    foreach counts {{C1 42 C2 96} {C2 96 C1 42} {C1 23 C2 91} {C2 91 C1 23}} {
        set rows [placement::grid $counts]
        dict for {name count} $counts {
            lappend result [expr {[slots_of $rows $name] == $count}]
        }
        lappend result [expr {[placement::spread $rows [dict keys $counts]] <= 0.5}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test grid-no-centroid {two single units cannot share a centroid in rows, and are refused} -body {
    refused {placement::grid {C1 1 C2 1}}
} -result {no grid of C1 C2 keeps the centroids within 0.5 pitch}

test centroid-limit {a spread of half a pitch passes, in x and in y, in both orders} -body {
    set result {}
    foreach rows {{{A empty B A}} {{A} {empty} {B} {A}} {{B empty A B}}} {
        lappend result [catch {placement::check_centroids $rows {A B}}] \
            [catch {placement::check_centroids $rows {B A}}] \
            [format %.3f [placement::spread $rows {A B}]]
    }
    set result
} -result {0 0 0.500 0 0 0.500 0 0 0.500}

test centroid-past-limit {a spread just past half a pitch fails, in x and in y, in both orders} -body {
    set result {}
    foreach rows {{{A B A B B A A}} {{A} {B} {A} {B} {B} {A} {A}} {{B A B A A B B}}} {
        lappend result [catch {placement::check_centroids $rows {A B}}] \
            [catch {placement::check_centroids $rows {B A}}] \
            [format %.3f [placement::spread $rows {A B}]]
    }
    set result
} -result {1 1 0.583 1 1 0.583 1 1 0.583}

test spread-worst-axis {the spread is the worse of the two axes, whichever it is} -body {
    set result {}
    foreach rows {{{A A B B} {B A A B}} {{A B} {A A} {B A} {B B}} {{B B A A} {A B B A}}} {
        set centroids [placement::centroids $rows]
        foreach axis {0 1} {
            lappend result [format %.3f [expr {abs([lindex [dict get $centroids A] $axis] - [lindex [dict get $centroids B] $axis])}]]
        }
        lappend result [format %.3f [placement::spread $rows {A B}]] [format %.3f [placement::spread $rows {B A}]]
    }
    set result
} -result {1.000 0.000 1.000 1.000 0.000 1.000 1.000 1.000 1.000 0.000 1.000 1.000}

# SUBCIRCUIT AND PLAN (pure Tcl)
test subcircuit-read {the sizer's subcircuit gives its ports and sixty instances} -body {
    set sub [tiler::read_subcircuit $subcircuit biquad_passives]
    list [dict get $sub ports] [llength [dict get $sub instances]] \
        [dict get [tiler::chain $sub R1] start] [dict get [tiler::chain $sub R1] end] \
        [dict get [tiler::chain $sub R2] start] [dict get [tiler::chain $sub R2] end] \
        [dict get [tiler::plates $sub C1] top] [dict get [tiler::plates $sub C2] bottom]
} -result {{vin1 vin2 vin3 vin4 n1 n2 n3 vss} 60 vin1 n2 n3 vin4 n2 vin3}

test subcircuit-missing {a missing subcircuit file, or one without the cell, is refused} -body {
    list [refused {tiler::read_subcircuit [file join $scratch none.spice] biquad_passives}] \
        [string match "no subcircuit dvcc in *" [refused {tiler::read_subcircuit $subcircuit dvcc}]]
} -result [list "no subcircuit file at [file join $scratch none.spice]" 1]

test subcircuit-garbled {a line in the subcircuit that is no instance is refused} -body {
    set path [changed $subcircuit "XR1_3 R1_2" "R1_3 R1_2"]
    string match "unparsed line in *: R1_3 *" \
        [refused {tiler::read_subcircuit $path biquad_passives}]
} -result 1

test chain-broken {a resistor group whose bars do not follow one another is refused} -body {
    set sub [tiler::read_subcircuit [changed $subcircuit "XR1_4 R1_3 R1_4" "XR1_4 R1_9 R1_4"] biquad_passives]
    refused {tiler::chain $sub R1}
} -result {XR1_4 does not follow the chain of R1: it starts on R1_9, not R1_3}

proc plan {{tiles_path ""} {subcircuit_path ""}} {
    global tiles subcircuit
    if {$tiles_path eq ""} {
        set tiles_path $tiles
    }
    if {$subcircuit_path eq ""} {
        set subcircuit_path $subcircuit
    }
    return [tiler::biquad_passives [passive_cells::read_groups $tiles_path] $subcircuit_path]
}

proc steps_of {plan kind {first ""}} {
    set found {}
    foreach step $plan {
        if {[lindex $step 0] eq $kind && ($first eq "" || [lindex $step 1] eq $first)} {
            lappend found $step
        }
    }
    return $found
}

test plan-product {the product point places its bars, its C units and their dummies, and pins each port once in order} -body {
    set plan [plan]
    list [llength [steps_of $plan place res_unit]] [llength [steps_of $plan place res_trim_r2]] \
        [llength [steps_of $plan place cap_unit]] [lmap pin [steps_of $plan pin] {lindex $pin 1}] \
        [lmap pin [steps_of $plan pin] {lindex $pin end}]
} -result {21 1 60 {vin1 vin2 vin3 vin4 n1 n2 n3 vss} {1 2 3 4 5 6 7 8}}

test plan-grid {every coordinate of the plan lies on the 5 nm grid} -body {
    set off {}
    foreach step [concat [steps_of [plan] rect] [steps_of [plan] place] [steps_of [plan] pin]] {
        foreach value [lrange $step 2 end] {
            if {[string is double -strict $value] && abs($value * 200 - round($value * 200)) > 1e-6} {
                lappend off $step
            }
        }
    }
    set off
} -result {}

test plan-units-differ {tile counts whose units differ from the subcircuit's instances are refused} -body {
    list [refused {plan [changed $tiles "units 10 dummies 1 matched R2" "units 9 dummies 1 matched R2"]}] \
        [refused {plan [changed $tiles "units 20 dummies ring matched C2" "units 19 dummies ring matched C2"]}]
} -result {{group R1 has 9 bars in the tile counts and 10 in the subcircuit} {group C1 has 19 units in the tile counts and 20 in the subcircuit}}

test plan-trim-differs {a trim segment of another length in the subcircuit is refused} -body {
    refused {plan "" [changed $subcircuit "vin4 vss sky130_fd_pr__res_xhigh_po w=5.73 l=13.810" "vin4 vss sky130_fd_pr__res_xhigh_po w=5.73 l=12.000"]}
} -result {the trim segment of R2 is l = 12.000 in the subcircuit and 13.81 in the tile counts}

test plan-group-missing {an instance of a group that the tile counts do not place is refused} -body {
    set path [changed $tiles "    C2 \{cell biquad_passives" "    C3 \{cell other"]
    refused {plan $path}
} -result {instance XC2_1 of biquad_passives belongs to no group that the tile counts place}

test plan-dummy-bars {each dummy bar has a strap of metal1 from its tie to its top head} -body {
    set straps [lmap step [steps_of [plan] rect metal1] {
        expr {[lindex $step 3] == 0 && [lindex $step 5] > 18 ? [lindex $step 2] : [continue]}
    }]
    set straps
} -result {0.44 130.85}

test plan-rings {each array gets a closed ring of segments and four corners} -body {
    set plan [plan]
    list [llength [steps_of $plan place guard_psub]] [llength [steps_of $plan place guard_psub_corner]] \
        [llength [lsearch -all -index 4 [steps_of $plan place guard_psub] 1]]
} -result {434 8 126}

# BIAS REFERENCE PLAN
set reference [file join $cases bias_reference.spice]

test plan-reference {the reference's arrays hold every unit, and its ports and inner nets are named on metal} -body {
    set plan [tiler::bias_reference [passive_cells::read_groups $tiles] $reference]
    set units 0
    foreach group {core_m1 core_m2 core_m3 core_m4 startup_pullup startup_pulldown startup_inject line_tail line_sink} {
        incr units [dict get [passive_cells::read_groups $tiles] $group units]
    }
    set placed [expr {[llength [steps_of $plan place unit_nfet_l2p0]] + [llength [steps_of $plan place unit_pfet_l2p0]]}]
    list [expr {$placed > $units}] [llength [steps_of $plan place res_unit]] [llength [steps_of $plan place res_trim_rref]] \
        [lmap pin [steps_of $plan pin] {list [lindex $pin 1] [lindex $pin end]}] \
        [lsort [lmap label [steps_of $plan label] {lindex $label 1}]]
} -result {1 23 1 {{vdd 1} {vss 2} {bias_tail 3} {bias_sink 4}} {ng pg src start}}

test plan-reference-dummy-fingers {the dummy fingers of a unit belong to it, and an instance of no group is refused} -body {
    set path [changed $reference "Xline_tail_1 bias_tail pg vdd vdd" "Xline_tail_1_dummy1 bias_tail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=2\nXline_tail_1 bias_tail pg vdd vdd"]
    set other [changed $reference "Xline_tail_1 bias_tail pg vdd vdd" "Xspare_1 bias_tail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=2\nXline_tail_1 bias_tail pg vdd vdd"]
    list [llength [tiler::bias_reference [passive_cells::read_groups $tiles] $path]] \
        [refused {tiler::bias_reference [passive_cells::read_groups $tiles] $other}]
} -match glob -result {[1-9]* {instance Xspare_1 of bias_reference belongs to no group that the tile counts place}}

test plan-reference-units-differ {tile counts whose units differ from the reference's instances are refused} -body {
    refused {tiler::bias_reference [passive_cells::read_groups [changed $tiles "w 4.0 l 2 units 16 dummies 2" "w 4.0 l 2 units 15 dummies 2"]] $reference}
} -result {group line_sink has 15 units in the tile counts and 16 in the subcircuit}

# BUILD
proc build {folder tiles_path subcircuit_path {kit sky130A} {cell biquad_passives}} {
    global root
    set code [catch {
        exec env PDK=$kit tclsh [file join $root layout build_tiled.tcl] $cell $folder $tiles_path $subcircuit_path 2>@1
    } output]
    return [list $code $output]
}

proc written {folder} {
    if {![file exists $folder]} {
        return {}
    }
    return [glob -nocomplain -tails -directory $folder *]
}

test build-nokit {a kit other than sky130A is refused and nothing is written} -body {
    set folder [file join $scratch nokit]
    lassign [build $folder $tiles $subcircuit nokit] code output
    list $code [string match "*kit 'nokit' is not supported*" $output] [written $folder]
} -result {1 1 {}}

test build-missing-tiles {missing tile counts are refused and nothing is written} -body {
    set folder [file join $scratch missing]
    lassign [build $folder [file join $scratch none.tcl] $subcircuit] code output
    list $code [string match "*no tile counts at*" $output] [written $folder]
} -result {1 1 {}}

test build-unknown-cell {a cell that the tiler does not lay out is refused and nothing is written} -body {
    set folder [file join $scratch unknown]
    lassign [build $folder $tiles $subcircuit sky130A dvcc] code output
    list $code [string match "*the tiler lays out no cell named dvcc*" $output] [written $folder]
} -result {1 1 {}}

test build-product {the product point's biquad_passives is drawn clean in Magic's DRC} -body {
    lassign [build [file join $scratch product] $tiles $subcircuit] code output
    list $code [regexp {Magic DRC errors 0} $output]
} -result {0 1}

test build-second-design {a second design of the sizer, at 100 kHz, builds with the same scripts, clean in Magic's DRC} -body {
    set folder [file join $scratch fo100]
    exec tclsh [file join $root sizer size.tcl] -fo 100e3 -q 1 -type e -out $folder
    set groups [passive_cells::read_groups [file join $folder tiles.tcl]]
    lassign [build [file join $folder layout] [file join $folder tiles.tcl] [file join $folder biquad_passives.spice]] code output
    list $code [regexp {Magic DRC errors 0} $output] [dict get $groups C1 units] [dict get $groups C2 units]
} -result {0 1 64 64}

proc guard {gds folder} {
    global root
    set code [catch {exec tclsh [file join $root layout guard_check.tcl] $gds biquad_passives $folder 2>@1} output]
    return [list $code $output]
}

test guard-product {the product point's arrays sit inside closed rings on vss} -body {
    lassign [guard [file join $scratch product biquad_passives.gds] [file join $scratch guard_product]] code output
    list $code [regexp -all {closed psub ring on vss} $output]
} -result {0 2}

test guard-second-design {so do the arrays of the second design} -body {
    lassign [guard [file join $scratch fo100 layout biquad_passives.gds] [file join $scratch guard_fo100]] code output
    list $code [regexp -all {closed psub ring on vss} $output]
} -result {0 2}

test build-reference {the product point's bias_reference is drawn clean in Magic's DRC, every array inside a closed ring on its supply} -body {
    set folder [file join $scratch product]
    lassign [build $folder $tiles $reference sky130A bias_reference] code output
    set code [catch {exec tclsh [file join $root layout guard_check.tcl] [file join $folder bias_reference.gds] \
        bias_reference [file join $scratch guard_reference] 2>@1} guard]
    list $code [regexp {Magic DRC errors 0} $output] [regexp -all {closed psub ring on vss} $guard] \
        [regexp -all {closed nwell ring on vdd} $guard]
} -result {0 1 4 2}

test build-second-reference {the second design's bias_reference builds with the same scripts, clean in Magic's DRC and the guard-ring check} -body {
    set folder [file join $scratch fo100]
    lassign [build [file join $folder layout] [file join $folder tiles.tcl] [file join $folder bias_reference.spice] sky130A bias_reference] code output
    set code [catch {exec tclsh [file join $root layout guard_check.tcl] [file join $folder layout bias_reference.gds] \
        bias_reference [file join $scratch guard_reference_fo100] 2>@1} guard]
    list $code [regexp {Magic DRC errors 0} $output] [regexp {guard rings PASS} $guard]
} -result {0 1 1}

# EXTRACTED VALUES
# R1 and R2 at 10 mV and C1 and C2 at 1 MHz on Magic's extraction with every
# wiring capacitance, and the wiring capacitance at n1, n2 and n3.
proc passives_values {folder} {
    global env
    set netlist [extracted::extract_gds [file join $folder biquad_passives.gds] biquad_passives \
        [file join $folder extract] 1]
    set deck [file join $folder passives.sp]
    set channel [open $deck w]
    puts $channel "biquad_passives as extracted"
    puts $channel ".lib [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice] tt"
    puts $channel ".include $netlist"
    puts $channel ".temp 27"
    puts $channel "Xp vin1 vin2 vin3 vin4 n1 n2 n3 0 biquad_passives"
    puts $channel "Vvin1 vin1 0 dc 0.01 ac 0"
    puts $channel "Vvin2 vin2 0 dc 0 ac 0"
    puts $channel "Vvin3 vin3 0 dc 0 ac 0"
    puts $channel "Vvin4 vin4 0 dc 0 ac 0"
    puts $channel "Vn1 n1 0 dc 0 ac 1"
    puts $channel "Vn2 n2 0 dc 0 ac 1"
    puts $channel "Vn3 n3 0 dc 0.01 ac 0"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let r1_ohm = -0.01/i(vvin1)"
    puts $channel "let r2_ohm = 0.01/i(vvin4)"
    puts $channel "print r1_ohm r2_ohm"
    puts $channel "ac lin 1 1e6 1e6"
    puts $channel "let c1_farad = mag(i(vvin2))/(2*pi*1e6)"
    puts $channel "let c2_farad = mag(i(vvin3))/(2*pi*1e6)"
    puts $channel "print c1_farad c2_farad"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set code [catch {exec ngspice -b $deck 2>@1} log]
    if {$code || [regexp -nocase {error|could not find} $log]} {
        error "ngspice failed on biquad_passives:\n$log"
    }
    set values {}
    foreach name {r1_ohm r2_ohm c1_farad c2_farad} {
        if {![regexp "\\m$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no $name in the ngspice output:\n$log"
        }
        dict set values $name $value
    }
    dict set values wiring [wiring $netlist {n1 n2 n3}]
    return $values
}

# A SPICE number with its scale letter, or an error.
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> number scale]} {
        error "no number: '$text'"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# The wiring capacitance at each node, from the C lines of an extracted
# netlist: in all, and the part that couples to each other net.
proc wiring {netlist nodes} {
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach node $nodes {
        dict set result $node total 0.0
    }
    foreach line $lines {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        set farad [spice_number $value]
        foreach {node other} [list $a $b $b $a] {
            if {[dict exists $result $node]} {
                dict set result $node total [expr {[dict get $result $node total] + $farad}]
                dict set result $node to $other [expr {([dict exists $result $node to $other] ? [dict get $result $node to $other] : 0.0) + $farad}]
            }
        }
    }
    return $result
}

test passives-values {R1, R2, C1 and C2 of the extracted biquad_passives against the kit's figures by hand} -body {
    set values [passives_values [file join $scratch product]]
    set r1 [expr {10 * 5000.49}]
    set r2 [expr {9 * 5000.49 + 2000 * (13.810 - 0.0592) / 5.674 + 53.08}]
    set c [expr {20 * 499.91e-15}]
    puts "R1 extracted: [format %.1f [dict get $values r1_ohm]] ohm against [format %.1f $r1] by hand"
    puts "R2 extracted: [format %.1f [dict get $values r2_ohm]] ohm against [format %.1f $r2] by hand"
    puts "C1 extracted: [format %.1f [expr {[dict get $values c1_farad] * 1e15}]] fF against [format %.1f [expr {$c * 1e15}]] by hand"
    puts "C2 extracted: [format %.1f [expr {[dict get $values c2_farad] * 1e15}]] fF against [format %.1f [expr {$c * 1e15}]] by hand"
    dict for {node figures} [dict get $values wiring] {
        # the nets inside the resistor chains have no port name
        set parts {}
        set inner 0.0
        dict for {other farad} [dict get $figures to] {
            if {[string first / $other] >= 0} {
                set inner [expr {$inner + $farad}]
            } else {
                lappend parts [format "%s %.2f" $other [expr {$farad * 1e15}]]
            }
        }
        lappend parts [format "the chains' inner nets %.2f" [expr {$inner * 1e15}]]
        puts "wiring at $node: [format %.2f [expr {[dict get $figures total] * 1e15}]] fF, to [join $parts {, }]"
    }
    list [expr {abs([dict get $values r1_ohm] / $r1 - 1) < 0.005}] \
        [expr {abs([dict get $values r2_ohm] / $r2 - 1) < 0.005}] \
        [expr {abs([dict get $values c1_farad] / $c - 1) < 0.01}] \
        [expr {abs([dict get $values c2_farad] / $c - 1) < 0.01}]
} -result {1 1 1 1}

test wiring-hand {one metal3 wire of 100 by 0.5 um over the substrate against the kit's area and fringe figures by hand} -body {
    set folder [file join $scratch wire]
    magic_paint::run wire $folder [magic_paint::magicrc] [list "load wire -force" \
        "box values 0um 0um 100um 0.5um" "paint metal3" "label n3 c metal3" "port make 1"]
    set netlist [extracted::extract_gds [file join $folder wire.gds] wire [file join $folder extract] 1]
    # 12.37 aF/um2 over 50 um2 and 40.99 aF/um of fringe along 201 um
    set hand [expr {(50 * 12.37 + 201 * 40.99) * 1e-18}]
    set read [dict get [wiring $netlist n3] n3 total]
    puts "metal3 wire extracted: [format %.3f [expr {$read * 1e15}]] fF against [format %.3f [expr {$hand * 1e15}]] by hand"
    expr {abs($read / $hand - 1) < 0.01}
} -result 1

test wiring-garbled {a capacitance that is no number fails the wiring reader} -body {
    set path [file join $scratch garbled.spice]
    set channel [open $path w]
    puts $channel "C1 n1 vss 1.5q"
    close $channel
    catch {wiring $path {n1}}
} -result 1

test wiring-missing {a missing netlist fails the wiring reader} -body {
    catch {wiring [file join $scratch none.spice] {n1}}
} -result 1

# The reference alone, its lines held at 0.55 V, as extracted and as the
# sizer wrote it, at tt and 27 C: its draw and the two lines' currents.
proc reference_currents {netlist} {
    global env scratch
    set deck [file join $scratch reference_[file tail [file rootname $netlist]].sp]
    set channel [open $deck w]
    puts $channel "bias_reference alone"
    puts $channel ".lib [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice] tt"
    puts $channel ".include $netlist"
    puts $channel ".temp 27"
    puts $channel "Vdd vdd 0 1.8"
    puts $channel "Vtail bias_tail 0 0.55"
    puts $channel "Vsink bias_sink 0 0.55"
    puts $channel "Xref vdd 0 bias_tail bias_sink bias_reference"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let draw_ua = -i(vdd) * 1e6"
    puts $channel "let tail_na = i(vtail) * 1e9"
    puts $channel "let sink_na = i(vsink) * 1e9"
    puts $channel "print draw_ua tail_na sink_na"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set code [catch {exec ngspice -b $deck 2>@1} log]
    if {$code || [regexp -nocase {error|could not find} $log]} {
        error "ngspice failed on the reference:\n$log"
    }
    set values {}
    foreach name {draw_ua tail_na sink_na} {
        if {![regexp "\\m$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no $name in the ngspice output:\n$log"
        }
        dict set values $name $value
    }
    return $values
}

test reference-values {the extracted reference draws what its schematic draws at tt, and its bias lines' wiring} -body {
    global reference
    set folder [file join $scratch product]
    set netlist [extracted::extract_gds [file join $folder bias_reference.gds] bias_reference [file join $folder extract_reference] 1]
    set extracted [reference_currents $netlist]
    set schematic [reference_currents $reference]
    set result {}
    foreach name {draw_ua tail_na sink_na} {
        puts [format "reference %s extracted: %.4f against %.4f on the schematic" $name [dict get $extracted $name] [dict get $schematic $name]]
        lappend result [expr {abs([dict get $extracted $name] / [dict get $schematic $name] - 1) < 0.01}]
    }
    dict for {node figures} [wiring $netlist {bias_tail bias_sink}] {
        set parts [lmap {other farad} [dict get $figures to] {format "%s %.2f" $other [expr {$farad * 1e15}]}]
        puts "wiring at $node: [format %.2f [expr {[dict get $figures total] * 1e15}]] fF, to [join $parts {, }]"
    }
    set result
} -result {1 1 1}

file delete -force $scratch
cleanupTests
