package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout passive_cells.tcl]
source [file join $root tests extracted.tcl]
set cases [file join $root tests cases passive_cells]

proc build {cell folder {tiles ""} {kit sky130A}} {
    global root
    set arguments [list $cell $folder]
    if {$tiles ne ""} {
        lappend arguments $tiles
    }
    set code [catch {
        exec env PDK=$kit tclsh [file join $root layout build_passive.tcl] {*}$arguments 2>@1
    } output]
    return [list $code $output]
}

proc built {cell folder {tiles ""}} {
    lassign [build $cell $folder $tiles] code output
    if {$code} {
        error $output
    }
    if {![regexp {Magic DRC errors (\d+)} $output -> errors]} {
        error "no DRC count in: $output"
    }
    return $errors
}

proc written {folder} {
    if {![file exists $folder]} {
        return {}
    }
    return [glob -nocomplain -tails -directory $folder *]
}

proc groups {name} {
    global cases
    return [passive_cells::read_groups [file join $cases $name.tcl]]
}

# Tile counts of the case with one size changed, written into folder.
proc changed_tiles {folder group key value} {
    set groups [groups tiles]
    dict set groups $group $key $value
    file mkdir $folder
    set path [file join $folder tiles.tcl]
    set channel [open $path w]
    puts $channel [list groups $groups]
    close $channel
    return $path
}

close [file tempfile scratch passive_cells]
file delete $scratch
file mkdir $scratch
set tiles [file join $cases tiles.tcl]

# CELLS FROM THE TILE COUNTS
test describe-units {the R and C units, the trim segments and the odd capacitors} -body {
    set groups [groups tiles]
    lmap cell {res_unit cap_unit res_trim_r2 res_trim_rref cap_compensation cap_cn1 cap_decouple_tail} {
        passive_cells::describe $cell $groups
    }
} -result {{resistor 5.73 14.095} {capacitor 15.66 15.66} {resistor 5.73 13.810} {resistor 5.73 3.915} {capacitor 6.92 6.92} {capacitor 8.36 8.36} {capacitor 15.66 15.66}}

test describe-guards {guard pieces need no tile counts} -body {
    lmap cell {guard_psub guard_nwell_corner guard_psub_pair guard_nwell_ring} {
        passive_cells::describe $cell {}
    }
} -result {{segment psub} {corner nwell} {pair psub} {ring nwell}}

test describe-unknown {a cell of no known kind is refused} -body {
    passive_cells::describe ind_unit [groups tiles]
} -returnCodes error -result {no passive cell is named ind_unit}

test describe-no-group {a trim segment of a group that is not there is refused} -body {
    passive_cells::describe res_trim_r3 [groups tiles]
} -returnCodes error -result {the tile counts have no group r3}

test describe-no-trim {a resistor group without a segment has no trim cell} -body {
    passive_cells::describe res_trim_r1 [groups tiles]
} -returnCodes error -result {group R1 of the tile counts has no trim segment: trim 0}

test describe-trim-of-capacitor {a capacitor group has no trim cell} -body {
    passive_cells::describe res_trim_c1 [groups tiles]
} -returnCodes error -result {group C1 of the tile counts has no trim segment}

test describe-capacitor-of-resistor {a resistor group is no capacitor cell} -body {
    passive_cells::describe cap_r2 [groups tiles]
} -returnCodes error -result {group R2 of the tile counts is no sky130_fd_pr__cap_mim_m3_1}

# Unequal units, with the odd one first and last in the tile counts.
test units-differ-resistor-later {R1 longer than the other resistor units} -body {
    set groups [groups tiles]
    dict set groups R1 l 14.1
    passive_cells::describe res_unit $groups
} -returnCodes error -match glob -result {the groups * differ in size: *5.73 14.095*5.73 14.1*}

test units-differ-resistor-first {the first resistor group longer than the rest} -body {
    set groups [groups tiles]
    dict set groups rout_x l 14.1
    passive_cells::describe res_unit $groups
} -returnCodes error -match glob -result {the groups rout_x, * differ in size: 5.73 14.1, 5.73 14.095*}

test units-differ-capacitor-second {C2 longer than C1} -body {
    set groups [groups tiles]
    dict set groups C2 l 15.7
    passive_cells::describe cap_unit $groups
} -returnCodes error -result {the groups C1, C2 differ in size: 15.66 15.66, 15.66 15.7}

test units-differ-capacitor-first {C1 longer than C2} -body {
    set groups [groups tiles]
    dict set groups C1 l 15.7
    passive_cells::describe cap_unit $groups
} -returnCodes error -result {the groups C1, C2 differ in size: 15.66 15.7, 15.66 15.66}

test garbled-size {a size that is no number is refused} -body {
    set groups [groups tiles]
    dict set groups C2 l 15.66x
    passive_cells::describe cap_unit $groups
} -returnCodes error -result {group C2 of the tile counts has a l that is no length: 15.66x}

test missing-size {a group without a width is refused} -body {
    set groups [groups tiles]
    dict unset groups cn1 w
    passive_cells::describe cap_cn1 $groups
} -returnCodes error -result {group cn1 of the tile counts has no w}

test tiles-missing {missing tile counts are refused} -body {
    groups no_such_file
} -returnCodes error -match glob -result {no tile counts at *no_such_file.tcl}

test tiles-garbled {tile counts cut short are refused} -body {
    groups garbled
} -returnCodes error -match glob -result {the tile counts in * hold no groups}

test tiles-no-groups {tile counts without groups are refused} -body {
    groups no_groups
} -returnCodes error -match glob -result {the tile counts in * hold no groups}

test kit {a made-up kit is refused} -body {
    passive_cells::check_kit nokit
} -returnCodes error -result {kit 'nokit' is not supported: the passive cells are drawn for sky130A only}

# SCHEMATICS
test schematic-resistor {a resistor cell holds its one device, at the sizes of the tile counts} -body {
    passive_cells::schematic res_trim_r2 {resistor 5.73 13.810}
} -result ".subckt res_trim_r2 t1 t2 b\nX1 t1 t2 b sky130_fd_pr__res_xhigh_po w=5.73 l=13.810\n.ends res_trim_r2"

test schematic-capacitor {the top plate comes first} -body {
    passive_cells::schematic cap_cn1 {capacitor 8.36 8.36}
} -result ".subckt cap_cn1 top bottom\nX1 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36\n.ends cap_cn1"

test schematic-guards {a guard piece is its supply alone} -body {
    list [passive_cells::schematic guard_psub_ring {ring psub}] [passive_cells::schematic guard_nwell {segment nwell}]
} -result [list ".subckt guard_psub_ring vss\n.ends guard_psub_ring" ".subckt guard_nwell vdd\n.ends guard_nwell"]

# REFUSED BUILDS WRITE NOTHING
foreach {index cell tiles_name kit pattern} {
    1 res_unit tiles nokit {*kit 'nokit' is not supported*}
    2 res_unit {} sky130A {*res_unit is drawn from the tile counts, and none were given*}
    3 cap_unit no_such_file sky130A {*no tile counts at*}
    4 res_trim_r1 tiles sky130A {*has no trim segment*}
    5 ind_unit tiles sky130A {*no passive cell is named ind_unit*}
    6 guard_psub {} nokit {*kit 'nokit' is not supported*}
} {
    test refused-$index "build of $cell on $kit is refused and writes nothing" -body {
        set folder [file join $scratch refused_$index]
        set path [expr {$tiles_name eq "" ? "" : [file join $cases $tiles_name.tcl]}]
        lassign [build $cell $folder $path $kit] code output
        list $code [string match $pattern $output] [written $folder]
    } -result {1 1 {}}
}

test refused-body {a segment no longer than the heads' overlap is refused} -body {
    set folder [file join $scratch refused_body]
    set path [changed_tiles [file join $scratch short_tiles] R2 trim 0.16]
    lassign [build res_trim_r2 $folder $path] code output
    list $code [string match {*body of l = 0.16 um is too short*} $output] [glob -nocomplain -directory $folder *.gds]
} -result {1 1 {}}

# BUILT CELLS READ BACK
# Magic names a 5.73 um wide res_xhigh_po by its width and gives l alone.
foreach {cell nets count expected} {
    res_unit 3 l {sky130_fd_pr__res_xhigh_po_5p73 {} 14.095}
    res_trim_r2 3 l {sky130_fd_pr__res_xhigh_po_5p73 {} 13.81}
    res_trim_rref 3 l {sky130_fd_pr__res_xhigh_po_5p73 {} 3.915}
    cap_unit 2 {w l} {sky130_fd_pr__cap_mim_m3_1 15.66 15.66}
    cap_compensation 2 {w l} {sky130_fd_pr__cap_mim_m3_1 6.92 6.92}
    cap_cn1 2 {w l} {sky130_fd_pr__cap_mim_m3_1 8.36 8.36}
} {
    test built-$cell "$cell is clean in Magic and extracts at the sizes of the tile counts" -body {
        set folder [file join $scratch built]
        set errors [built $cell $folder $tiles]
        set netlist [extracted::extract_gds [file join $folder $cell.gds] $cell [file join $folder extract]]
        set devices [extracted::read_devices $netlist $cell $nets $count]
        set device [lindex $devices 0]
        set w [expr {[dict exists $device w] ? [dict get $device w] + 0.0 : ""}]
        list $errors [llength $devices] [dict get $device model] $w [expr {[dict get $device l] + 0.0}]
    } -result [list 0 1 {*}$expected]
}

test built-ports {the ports of the resistor and capacitor cells as labelled} -body {
    set folder [file join $scratch built]
    lmap cell {res_unit cap_unit} {
        dict get [extracted::read_subcircuit [file join $folder extract $cell.extracted.spice] $cell] ports
    }
} -result {{t1 t2 b} {top bottom}}

# The two ends of the sizer's range of trim segments, 1.0 and 15.295 um.
foreach {name length} {trim_shortest 1.0 trim_longest 15.295} {
    test built-$name "a trim segment of $length um is clean in Magic and extracts at its length" -body {
        set folder [file join $scratch $name]
        set errors [built res_trim_r2 $folder [changed_tiles [file join $scratch ${name}_tiles] R2 trim $length]]
        set netlist [extracted::extract_gds [file join $folder res_trim_r2.gds] res_trim_r2 [file join $folder extract]]
        set device [lindex [extracted::read_devices $netlist res_trim_r2 3 l] 0]
        list $errors [expr {[dict get $device l] + 0.0}]
    } -result [list 0 $length]
}

# GUARD PIECES
# A tap is a wire to LVS, so each piece, pair and ring must extract as its
# supply port alone.
foreach {cell supply} {
    guard_psub vss guard_psub_corner vss guard_psub_pair vss guard_psub_ring vss
    guard_nwell vdd guard_nwell_corner vdd guard_nwell_pair vdd guard_nwell_ring vdd
} {
    test built-$cell "$cell is clean in Magic and extracts as $supply alone" -body {
        set folder [file join $scratch guards]
        set errors [built $cell $folder]
        set netlist [extracted::extract_gds [file join $folder $cell.gds] $cell [file join $folder extract]]
        set subcircuit [extracted::read_subcircuit $netlist $cell]
        list $errors [dict get $subcircuit ports] [llength [dict get $subcircuit lines]]
    } -result [list 0 $supply 0]
}

test reader-ports-missing {a subcircuit that is not there has no ports} -body {
    extracted::read_subcircuit [file join $root tests cases extracted_good.spice] ring
} -returnCodes error -match glob -result {no subcircuit ring in *}

test reader-resistor-nets {a resistor read as a MOS is refused} -body {
    set folder [file join $scratch built]
    extracted::read_devices [file join $folder extract res_unit.extracted.spice] res_unit
} -returnCodes error -match glob -result {a device needs 4 nets and a model in *}

# UNIT VALUES BY HAND
# The kit's figures at tt and 27 C. R unit: sheet 2000 ohm/sq on the body,
# 2000 x (14.095 - 0.0592) / (5.73 - 0.056) = 4947.41 ohm, and two heads of
# 188.2 / (5.674 + 1.41) = 26.567 ohm at the head law of 27 C (0.999088),
# 53.09 ohm, so 5000.49 ohm. C unit: 2.0 fF/um2 x (15.66 + 0.15)^2 = 499.91 fF.
# Both are read from Magic's extraction with its wiring capacitance, the R
# unit by an operating point at 10 mV, because the body's value moves with
# the voltage across it, and the C unit between its plates at 1 MHz.
proc unit_values {folder} {
    global env tiles
    foreach cell {res_unit cap_unit} {
        built $cell $folder $tiles
        set netlist($cell) [extracted::extract_gds [file join $folder $cell.gds] $cell [file join $folder extract] 1]
    }
    set deck [file join $folder units.sp]
    set channel [open $deck w]
    puts $channel "R and C units as extracted"
    puts $channel ".lib [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice] tt"
    puts $channel ".include $netlist(res_unit)"
    puts $channel ".include $netlist(cap_unit)"
    puts $channel ".temp 27"
    puts $channel "Vr t1 0 0.01"
    puts $channel "Xr t1 0 0 res_unit"
    puts $channel "Vtop top 0 dc 0 ac 1"
    puts $channel "Vbottom bottom 0 0"
    puts $channel "Xc top bottom cap_unit"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let unit_ohm = -0.01/i(vr)"
    puts $channel "print unit_ohm"
    puts $channel "ac lin 1 1e6 1e6"
    puts $channel "let unit_farad = mag(i(vbottom))/(2*pi*1e6)"
    puts $channel "print unit_farad"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set code [catch {exec ngspice -b $deck 2>@1} log]
    if {$code || [regexp -nocase {error|could not find} $log]} {
        error "ngspice failed on the units:\n$log"
    }
    set values {}
    foreach name {unit_ohm unit_farad} {
        if {![regexp "\\m$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no $name in the ngspice output:\n$log"
        }
        lappend values $value
    }
    return $values
}

test unit-values {the extracted R and C units against the kit's figures by hand} -body {
    lassign [unit_values [file join $scratch units]] ohm farad
    puts "R unit extracted: [format %.2f $ohm] ohm against 5000.49 by hand"
    puts "C unit extracted: [format %.2f [expr {$farad * 1e15}]] fF against 499.91 by hand"
    list [expr {abs($ohm / 5000.49 - 1) < 0.005}] [expr {abs($farad / 499.91e-15 - 1) < 0.01}]
} -result {1 1}

file delete -force $scratch
cleanupTests
