package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require emitter
source [file join $root tests compare.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# The emit command with its status, output and error output
proc emit {args} {
    global root
    set status [catch {exec tclsh [file join $root sizer emit.tcl] {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# PRODUCT POINT
# Sized once into a folder of its own, as make netlist does. Status 2 names
# the unmet x_port rule.
set product [scratch]
set sized [catch {exec tclsh [file join $root sizer size.tcl] -fo 318.3e3 -q 1 -type e -out $product 2>@1} sizeOutput sizeOptions]
if {$sized && [lindex [dict get $sizeOptions -errorcode] 2] != 2} {
    puts "the sizer failed: $sizeOutput"
}
set design [read_text [file join $product design.tcl]]

proc spice_lines {name} {
    global product
    return [lmap line [split [read_text [file join $product $name]] \n] {
        expr {[string match {[*.]*} $line] || [string trim $line] eq "" ? [continue] : $line}
    }]
}

# BLOCK
test emitter-block-ports {the block's ports follow the block table} -body {
    lindex [split [read_text [file join $product dvcc_biquad.spice]] \n] 1
} -result {.subckt dvcc_biquad vin1 vin2 vin3 vin4 vo1 vo2 vo3 vcm vdd vss}

test emitter-block-wiring {type (e): Y1 and Z1 at vo2, Y2 and Z2 at vo1, X at vo3, the passives on the same nodes} -body {
    spice_lines dvcc_biquad.spice
} -result {{Xdvcc vo2 vo1 vo3 vo2 vo1 vcm vdd vss bias_tail bias_sink dvcc} {Xreference vdd vss bias_tail bias_sink bias_reference} {Xpassives vin1 vin2 vin3 vin4 vo1 vo2 vo3 vss biquad_passives}}

# Every element of the four netlists is a kit device or one of the three
# subcircuits, with no multiplier.
test emitter-kit-only {every instance is a kit device or an own subcircuit, one per unit} -body {
    set others {}
    foreach name {dvcc.spice bias_reference.spice biquad_passives.spice dvcc_biquad.spice dvcc_biquad_allpass.spice} {
        foreach line [spice_lines $name] {
            set fields [regexp -all -inline {\S+} $line]
            set model [lindex [lmap field $fields {expr {[string match *=* $field] ? [continue] : $field}}] end]
            if {![string match -nocase X* $line] || [regexp {\m(m|mult)=} $line]
                    || $model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_xhigh_po
                        sky130_fd_pr__cap_mim_m3_1 dvcc bias_reference biquad_passives biquad_passives_allpass}} {
                lappend others $line
            }
        }
    }
    set others
} -result {}

# ALLPASS VARIANT
# R2 at half the product's value at tt and 27 C, 49.904 / 2 kOhm, as four
# units and a segment; the rest of the block as the product has it.
proc subcircuit {text name} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^\\.subckt $name "]
    set last [lsearch -exact $lines ".ends $name"]
    if {$first < 0 || $last < $first} {
        error "no subcircuit $name"
    }
    return [lrange $lines $first+1 $last-1]
}

test emitter-allpass-r2 {the variant's R2 is four units and a segment at half the product's R2} -body {
    set text [read_text [file join $product dvcc_biquad_allpass.spice]]
    set lines [subcircuit $text biquad_passives_allpass]
    set units [llength [lsearch -all -regexp $lines {^XR2_\d+ }]]
    regexp -line {^XR2_trim \S+ \S+ \S+ \S+ w=(\S+) l=(\S+)$} $text -> width length
    set passives [dict get $design passives]
    set half [expr {[dict get $passives R2 ohm] / 2}]
    set variant [expr {$units * [passives::unit_resistance] + [passives::segment_resistance $length]}]
    list $units $width $length [expr {abs($variant - $half) <= 1.0}]
} -result {4 5.73 13.955 1}

test emitter-allpass-rest {R1, C1 and C2 of the variant are the product's, and the block is wired alike} -body {
    set variant [read_text [file join $product dvcc_biquad_allpass.spice]]
    set passives [read_text [file join $product biquad_passives.spice]]
    set differ {}
    foreach pattern {{^XR1_} {^XC[12]_}} {
        if {[lsearch -all -inline -regexp [subcircuit $variant biquad_passives_allpass] $pattern]
                ne [lsearch -all -inline -regexp [subcircuit $passives biquad_passives] $pattern]} {
            lappend differ $pattern
        }
    }
    set block [subcircuit [read_text [file join $product dvcc_biquad.spice]] dvcc_biquad]
    if {[string map {biquad_passives_allpass biquad_passives} [subcircuit $variant dvcc_biquad_allpass]] ne $block} {
        lappend differ block
    }
    set differ
} -result {}

test emitter-allpass-ports {the variant has the block's ports} -body {
    lindex [regexp -line -inline {^\.subckt dvcc_biquad_allpass .*$} [read_text [file join $product dvcc_biquad_allpass.spice]]] 0
} -result {.subckt dvcc_biquad_allpass vin1 vin2 vin3 vin4 vo1 vo2 vo3 vcm vdd vss}

test emitter-allpass-single {half of a single R unit is a segment alone} -body {
    set passives [dict get $design passives]
    dict set passives R2 units 1
    dict set passives R2 trim 0
    set variant [emitter::allpass $passives]
    list [dict get $variant R2 units] [expr {abs([passives::segment_resistance [dict get $variant R2 trim]]
        - [passives::unit_resistance] / 2) <= 1.0}]
} -result {0 1}

test emitter-allpass-unreached {an R2 whose half no segment reaches fails} -body {
    set passives [dict get $design passives]
    dict set passives R2 units 0
    dict set passives R2 trim 1.0
    emitter::allpass $passives
} -returnCodes error -match glob -result {no R2 of * Ohm for the allpass variant}

# TILE COUNTS
proc tile_groups {folder} {
    set tiles [read_text [file join $folder tiles.tcl]]
    return [dict get $tiles groups]
}

test emitter-tiles-passives {R1, R2 with its trim segment, C1 and C2 as the design gives them} -body {
    set groups [tile_groups $product]
    lmap name {R1 R2 C1 C2} {
        dict filter [dict get $groups $name] key units trim matched dummies
    }
} -result {{units 10 dummies 1 matched R2 trim 0} {units 9 dummies 1 matched R1 trim 13.810} {units 20 dummies ring matched C2} {units 20 dummies ring matched C1}}

test emitter-tiles-matched {the input pairs, X with Z1, the mirror, the tails and the reference's mirrors are matched both ways} -body {
    set groups [tile_groups $product]
    set pairs {}
    dict for {name entry} $groups {
        set partner [dict get $entry matched]
        if {$partner ne "" && [dict get $groups $partner matched] eq $name && $name < $partner} {
            lappend pairs [list $name $partner]
        }
    }
    lsort $pairs
} -result {{C1 C2} {R1 R2} {core_m1 core_m2} {core_m3 core_m4} {load_diode load_out} {output_x output_z1} {pair_vcm pair_x} {pair_y1 pair_y2} {rout_x rout_z1} {tail_x tail_y}}

# Each instance of the three subcircuits is counted once: as a unit, as a
# trim segment, as a capacitor of its own size or as one of the two dummy
# fingers of a unit transistor.
test emitter-tiles-every-instance {the tile counts hold every instance of the netlists} -body {
    set instances 0
    foreach name {dvcc.spice bias_reference.spice biquad_passives.spice} {
        incr instances [llength [spice_lines $name]]
    }
    set counted 0
    dict for {name entry} [tile_groups $product] {
        set fingers [expr {[string match *fet_01v8 [dict get $entry device]] ? 3 : 1}]
        incr counted [expr {$fingers * [dict get $entry units]}]
        if {[dict exists $entry trim] && [dict get $entry trim] != 0} {
            incr counted
        }
    }
    expr {$counted == $instances ? "" : "$counted counted, $instances instances"}
} -result {}

test emitter-tiles-own-size {the capacitors that are no whole C unit carry their own size} -body {
    set groups [tile_groups $product]
    lmap name {compensation cn1 decouple_tail} {
        dict filter [dict get $groups $name] key w l units dummies
    }
} -result {{w 6.92 l 6.92 units 1 dummies 0} {w 8.36 l 8.36 units 1 dummies 0} {w 15.66 l 15.66 units 2 dummies 0}}

test emitter-tiles-sizes {units of one group that differ in size are refused} -body {
    emitter::tiles [list [emitter::with_dummies ".subckt dvcc a b\nXoutput_z1_1 z1 amp s vdd sky130_fd_pr__pfet_01v8 w=4 l=2\nXoutput_z1_2 z1 amp s vdd sky130_fd_pr__pfet_01v8 w=7 l=2\n.ends dvcc"]]
} -returnCodes error -result {the units of output_z1 differ in size: Xoutput_z1_2 z1 amp s vdd sky130_fd_pr__pfet_01v8 w=7 l=2}

test emitter-tiles-element {an element that is no subcircuit instance is refused} -body {
    emitter::tiles [list ".subckt dvcc a b\nR1 a b 10k\n.ends dvcc"]
} -returnCodes error -result {an instance line that the tile counts cannot read: R1 a b 10k}

test emitter-tiles-unread {an instance line without a kit device and size is refused} -body {
    emitter::tiles [list ".subckt dvcc a b\nXpair_y1_1 amp y1 tail vss nfet_stand_in\n.ends dvcc"]
} -returnCodes error -result {an instance line that the tile counts cannot read: Xpair_y1_1 amp y1 tail vss nfet_stand_in}

# DUMMY FINGERS
# Read here from the written files, apart from the emitter's own reader:
# every unit transistor followed by dummy1 on its drain and dummy2 on its
# source, gate and far side on its body, of its device and size.
test emitter-dummies-beside-units {every unit of dvcc and bias_reference has exactly its two dummies, right after it} -body {
    set problems {}
    foreach name {dvcc.spice bias_reference.spice} {
        set lines [spice_lines $name]
        set units 0
        for {set index 0} {$index < [llength $lines]} {incr index} {
            set fields [regexp -all -inline {\S+} [lindex $lines $index]]
            if {[lsearch -regexp $fields {fet_01v8$}] < 0} {
                continue
            }
            if {[string match *_dummy* [lindex $fields 0]]} {
                lappend problems "$name: [lindex $fields 0] stands apart from its unit"
                continue
            }
            incr units
            lassign $fields unit drain gate source body device width length
            set expected [list [list ${unit}_dummy1 $drain $body $body $body $device $width $length] \
                [list ${unit}_dummy2 $source $body $body $body $device $width $length]]
            set written [lmap line [lrange $lines $index+1 $index+2] {regexp -all -inline {\S+} $line}]
            if {$written ne $expected} {
                lappend problems "$name: $unit is followed by [join [lmap line $written {join $line { }}] { / }]"
            }
            incr index 2
        }
        if {$units == 0} {
            lappend problems "$name: no unit transistor"
        }
    }
    set problems
} -result {}

# At the product point: 100 units in dvcc (pairs 8, tails 64, mirror 2,
# outputs 12, sinks 12, bias legs 2), of which 14 are PMOS, and 76 in
# bias_reference (core 56, start-up 3, lines 17), of which 34 are PMOS, each
# with two dummies.
test emitter-dummies-counts {devices per subcircuit, every unit transistor three times} -body {
    lmap name {dvcc bias_reference biquad_passives} {
        set counts [dict create nfet 0 pfet 0 dummies 0 res 0 cap 0]
        foreach line [spice_lines $name.spice] {
            if {[regexp {^X\S+_dummy[12] } $line]} {
                dict incr counts dummies
            }
            foreach kind {nfet pfet res cap} {
                if {[regexp "\\ssky130_fd_pr__${kind}_\\S+\\s" $line]} {
                    dict incr counts $kind
                }
            }
        }
        list $name $counts
    }
} -result {{dvcc {nfet 258 pfet 42 dummies 200 res 31 cap 2}} {bias_reference {nfet 126 pfet 102 dummies 152 res 20 cap 10}} {biquad_passives {nfet 0 pfet 0 dummies 0 res 20 cap 40}}}

test emitter-dummies-written {a unit is written with its two dummies, named after it} -body {
    emitter::with_dummies "* SINK Z1\nXsink_z1_3 z1 bias_sink sink_z1 vss sky130_fd_pr__nfet_01v8 w=4 l=2\nXrsink_z1_1 sink_z1 rsink_z1_1 vss sky130_fd_pr__res_xhigh_po w=5.73 l=14.095"
} -result {* SINK Z1
Xsink_z1_3 z1 bias_sink sink_z1 vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xsink_z1_3_dummy1 z1 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xsink_z1_3_dummy2 sink_z1 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
Xrsink_z1_1 sink_z1 rsink_z1_1 vss sky130_fd_pr__res_xhigh_po w=5.73 l=14.095}

test emitter-dummies-no-unit {a transistor that is no numbered unit is refused by the writer} -body {
    emitter::with_dummies "Xsink_z1 z1 bias_sink sink_z1 vss sky130_fd_pr__nfet_01v8 w=4 l=2"
} -returnCodes error -result {a transistor line that is no unit: Xsink_z1 z1 bias_sink sink_z1 vss sky130_fd_pr__nfet_01v8 w=4 l=2}

# The tile counts are the reader that pairs each dummy with its unit. One
# output unit of dvcc, its dummies changed line by line.
set unitLine {Xoutput_x_1 x amp source_x vdd sky130_fd_pr__pfet_01v8 w=4 l=2}
set drainDummy {Xoutput_x_1_dummy1 x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2}
set sourceDummy {Xoutput_x_1_dummy2 source_x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2}

proc read_unit {args} {
    emitter::tiles [list [join [concat {{.subckt dvcc x amp vdd}} $args {{.ends dvcc}}] \n]]
}

test emitter-dummies-read {a unit with both dummies, in either order, is one unit of its group} -body {
    list [dict get [read_unit $unitLine $drainDummy $sourceDummy] output_x units] \
        [dict get [read_unit $sourceDummy $unitLine $drainDummy] output_x units]
} -result {1 1}

test emitter-dummies-missing-drain {a unit without its drain dummy is refused} -body {
    read_unit $unitLine $sourceDummy
} -returnCodes error -result {Xoutput_x_1 in dvcc has no dummy1}

test emitter-dummies-missing-source {a unit without its source dummy is refused} -body {
    read_unit $unitLine $drainDummy
} -returnCodes error -result {Xoutput_x_1 in dvcc has no dummy2}

test emitter-dummies-swapped-net {a drain dummy on the source is refused} -body {
    read_unit $unitLine [string map {" x vdd" " source_x vdd"} $drainDummy] $sourceDummy
} -returnCodes error -result {Xoutput_x_1_dummy1 in dvcc is not on x vdd vdd vdd: Xoutput_x_1_dummy1 source_x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2}

test emitter-dummies-gate-net {a dummy whose gate is not on the body is refused} -body {
    read_unit $unitLine $drainDummy [string map {"source_x vdd" "source_x amp"} $sourceDummy]
} -returnCodes error -result {Xoutput_x_1_dummy2 in dvcc is not on source_x vdd vdd vdd: Xoutput_x_1_dummy2 source_x amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2}

test emitter-dummies-size {a dummy of another width, length or device is refused} -body {
    lmap change {{w=4 w=7} {l=2 l=1} {pfet nfet}} {
        catch {read_unit $unitLine $drainDummy [string map $change $sourceDummy]} message
        set message
    }
} -result {{Xoutput_x_1_dummy2 in dvcc is not sky130_fd_pr__pfet_01v8 w=4 l=2: Xoutput_x_1_dummy2 source_x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2} {Xoutput_x_1_dummy2 in dvcc is not sky130_fd_pr__pfet_01v8 w=4 l=2: Xoutput_x_1_dummy2 source_x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1} {Xoutput_x_1_dummy2 in dvcc is not sky130_fd_pr__pfet_01v8 w=4 l=2: Xoutput_x_1_dummy2 source_x vdd vdd vdd sky130_fd_pr__nfet_01v8 w=4 l=2}}

test emitter-dummies-same-size {a size written otherwise but equal is the unit's} -body {
    dict get [read_unit $unitLine $drainDummy [string map {w=4 w=4.0} $sourceDummy]] output_x units
} -result 1

test emitter-dummies-twice {a dummy written twice is refused} -body {
    read_unit $unitLine $drainDummy $sourceDummy $sourceDummy
} -returnCodes error -result "dummy2 of Xoutput_x_1 is written twice in dvcc: $sourceDummy"

test emitter-dummies-orphan {a dummy without its unit is refused} -body {
    read_unit $unitLine $drainDummy $sourceDummy [string map {_1_ _2_} $drainDummy]
} -returnCodes error -result {Xoutput_x_2_dummy1 in dvcc has no unit}

test emitter-dummies-garbled {a dummy line cut short is refused} -body {
    read_unit $unitLine $drainDummy [lrange $sourceDummy 0 5]
} -returnCodes error -result {Xoutput_x_1_dummy2 in dvcc is not sky130_fd_pr__pfet_01v8 w=4 l=2: Xoutput_x_1_dummy2 source_x vdd vdd vdd sky130_fd_pr__pfet_01v8}

# The emitter reads its own texts for the tile counts before it writes any
# file, so a writer that drops a dummy fails there.
test emitter-dummies-refused-write {a dvcc netlist made without one dummy fails the emitter} -setup {
    rename emitter::with_dummies emitter::with_dummies_kept
    proc emitter::with_dummies {text} {
        regsub -line {^Xtail_x_7_dummy2 .*\n} [emitter::with_dummies_kept $text] {} text
        return $text
    }
} -body {
    emitter::files $design test
} -cleanup {
    rename emitter::with_dummies {}
    rename emitter::with_dummies_kept emitter::with_dummies
} -returnCodes error -result {Xtail_x_7 in dvcc has no dummy2}

# COMMAND
test emitter-emit-same {emit.tcl writes the sizer's files again from design.tcl alone} -setup {
    set folder [scratch]
    file copy [file join $product design.tcl] [file join $folder design.tcl]
} -body {
    lassign [emit $folder] status output
    set differ {}
    foreach name {dvcc.spice bias_reference.spice biquad_passives.spice dvcc_biquad.spice dvcc_biquad_allpass.spice tiles.tcl} {
        set first [lrange [split [read_text [file join $product $name]] \n] 1 end]
        set second [lrange [split [read_text [file join $folder $name]] \n] 1 end]
        if {$first ne $second} {
            lappend differ $name
        }
    }
    list $status [lindex [split [string trim $output] \n] end] $differ
} -cleanup {
    file delete -force $folder
} -match glob -result {0 {written: dvcc.spice, bias_reference.spice, biquad_passives.spice, dvcc_biquad.spice, dvcc_biquad_allpass.spice, tiles.tcl in *} {}}

# A refusal writes nothing, so the folder holds what it held before.
proc refused {text} {
    set folder [scratch]
    try {
        if {$text ne ""} {
            write_text [file join $folder design.tcl] $text
        }
        lassign [emit $folder] status output
        return [list $status [lindex [split [string trim $output] \n] end] [lsort [glob -nocomplain -tails -directory $folder *]]]
    } finally {
        file delete -force $folder
    }
}

test emitter-refuse-missing {a folder without design.tcl is refused and nothing is written} -body {
    refused ""
} -match glob -result {1 {refused: no design at */design.tcl} {}}

test emitter-refuse-garbled {a design.tcl that is no dict is refused} -body {
    refused "type e\npassives \{R1"
} -match glob -result {1 {refused: */design.tcl is not a Tcl dict of key and value lines} design.tcl}

test emitter-refuse-key {a design.tcl without R2's trim segment is refused, naming it} -body {
    refused [dict replace $design passives [dict remove [dict get $design passives] R2]]
} -match glob -result {1 {refused: */design.tcl has no passives R2 units} design.tcl}

test emitter-refuse-type {a design of another type is refused} -body {
    refused [dict replace $design type a]
} -match glob -result {1 {refused: */design.tcl is a type (a) design, and the block is emitted for type (e) alone} design.tcl}

test emitter-refuse-units {a unit count that is no whole number of 1 or more is refused, just past each limit} -body {
    lmap units {4.5 0 1} {
        lindex [refused [dict replace $design passives [dict replace [dict get $design passives] R2 \
            [dict replace [dict get $design passives R2] units $units]]]] 1
    }
} -match glob -result {{refused: R2 of */design.tcl has 4.5 units, not a whole number of 1 or more} {refused: R2 of */design.tcl has 0 units, not a whole number of 1 or more} {written: *}}

test emitter-refuse-trim {a trim segment that is no length is refused} -body {
    lmap trim {-0.005 abc 0} {
        lindex [refused [dict replace $design passives [dict replace [dict get $design passives] R2 \
            [dict replace [dict get $design passives R2] trim $trim]]]] 1
    }
} -match glob -result {{refused: the trim segment of R2 in */design.tcl is not a length: -0.005} {refused: the trim segment of R2 in */design.tcl is not a length: abc} {written: *}}

test emitter-usage {emit.tcl takes one folder} -body {
    lindex [emit] 0
} -result 1

# PLANTED FAULT
# The halved_r2_tiles patch, applied to a copy of the sizer, halves R2 in the
# passives' netlist and in the tile counts alike.
test emitter-halved-r2 {the halved_r2_tiles patch writes R2 as four units and half the segment} -setup {
    set copy [scratch]
    foreach part {sizer gmid layout signoff} {
        file copy [file join $root $part] [file join $copy $part]
    }
    exec patch -s -d $copy -p1 -i [file join $root tests cases faults halved_r2_tiles.patch]
    set folder [file join $copy out]
    file mkdir $folder
    file copy [file join $product design.tcl] [file join $folder design.tcl]
} -body {
    exec tclsh [file join $copy sizer emit.tcl] $folder
    set passives [read_text [file join $folder biquad_passives.spice]]
    list [regexp -all -line {^XR2_\d+ } $passives] [regexp -line -inline {^XR2_trim .*$} $passives] \
        [dict filter [dict get [tile_groups $folder] R2] key units trim]
} -cleanup {
    file delete -force $copy
} -result {4 {{XR2_trim R2_4 vin4 vss sky130_fd_pr__res_xhigh_po w=5.73 l=6.905}} {units 4 trim 6.905}}

file delete -force $product
cleanupTests
