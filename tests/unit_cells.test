package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout unit_cells.tcl]
source [file join $root tests extracted.tcl]
set cases [file join $root tests cases]

proc build {device length folder {kit sky130A}} {
    global root
    set code [catch {
        exec env PDK=$kit tclsh [file join $root layout build_unit.tcl] $device $length $folder 2>@1
    } output]
    return [list $code $output]
}

proc written {folder} {
    if {![file exists $folder]} {
        return {}
    }
    return [glob -nocomplain -tails -directory $folder *]
}

# Each run builds into a folder of its own, so two runs can share the machine.
close [file tempfile scratch unit_cells]
file delete $scratch
file mkdir $scratch

# NAMES
test name-1 {cell names carry device and length} {
    list [unit_cells::cell_name nfet 0.5] [unit_cells::cell_name pfet 2] [unit_cells::cell_name nfet 1.0]
} {unit_nfet_l0p5 unit_pfet_l2p0 unit_nfet_l1p0}

test name-2 {all six cells} {
    unit_cells::all_cells
} {unit_nfet_l0p5 unit_nfet_l1p0 unit_nfet_l2p0 unit_pfet_l0p5 unit_pfet_l1p0 unit_pfet_l2p0}

# LENGTH
test length-1 {an unknown length is refused} -body {
    unit_cells::check_length 0.7
} -returnCodes error -result {length 0.7 um has no unit cell: use one of 0.5, 1, 2 (um)}

test length-2 {just under the shortest length is refused} -body {
    unit_cells::check_length 0.499
} -returnCodes error -match glob -result {length 0.499 um has no unit cell*}

test length-3 {just over the longest length is refused} -body {
    unit_cells::check_length 2.001
} -returnCodes error -match glob -result {length 2.001 um has no unit cell*}

test length-4 {the end lengths themselves are taken} {
    list [unit_cells::check_length 0.5] [unit_cells::check_length 2.0]
} {0.5 2}

foreach {index garbled} {1 1.0x 2 {} 3 one 4 0x1 5 -1 6 1e0} {
    test garbled-$index "a garbled length '$garbled' is refused" -body {
        unit_cells::check_length $garbled
    } -returnCodes error -match glob -result "length '$garbled' is not a number*"
}

test device-1 {an unknown device is refused} -body {
    unit_cells::cell_name nmos 1
} -returnCodes error -result {device 'nmos' is unknown: use one of nfet, pfet}

# KIT
test kit-1 {a made-up kit is refused} -body {
    unit_cells::check_kit nokit
} -returnCodes error -result {kit 'nokit' is not supported: the unit cells are drawn for sky130A only}

# REFUSED BUILDS WRITE NOTHING
foreach {index device length kit pattern} {
    1 nfet 0.7 sky130A {*length 0.7 um has no unit cell*}
    2 pfet 1.0x sky130A {*length '1.0x' is not a number*}
    3 nmos 1 sky130A {*device 'nmos' is unknown*}
    4 nfet 1 nokit {*kit 'nokit' is not supported*}
} {
    test refused-$index "build of $device $length on $kit is refused and writes nothing" -body {
        set folder [file join $scratch refused_$index]
        lassign [build $device $length $folder $kit] code output
        list $code [string match $pattern $output] [written $folder]
    } -result {1 1 {}}
}

# BUILT CELLS READ BACK
foreach device $unit_cells::devices {
    foreach length $unit_cells::lengths {
        set cell [unit_cells::cell_name $device $length]
        test built-$cell "$cell has W = $unit_cells::width and L = $length as extracted" -body {
            set folder [file join $scratch built]
            lassign [build $device $length $folder] code output
            if {$code} {
                error $output
            }
            set netlist [extracted::extract_gds [file join $folder $cell.gds] $cell [file join $folder extract]]
            set summary {}
            foreach device_record [extracted::read_devices $netlist $cell] {
                lassign [dict get $device_record nets] drain gate source body
                set role [expr {$gate eq "g" ? "device" : "dummy"}]
                lappend summary [list $role [dict get $device_record model] \
                    [expr {[dict get $device_record w] + 0.0}] [expr {[dict get $device_record l] + 0.0}]]
            }
            lsort $summary
        } -result [lsort [list \
            [list device sky130_fd_pr__${device}_01v8 $unit_cells::width [expr {$length + 0.0}]] \
            [list dummy sky130_fd_pr__${device}_01v8 $unit_cells::width [expr {$length + 0.0}]] \
            [list dummy sky130_fd_pr__${device}_01v8 $unit_cells::width [expr {$length + 0.0}]]]]
    }
}

# MODEL BINS
# One operating point of all six schematics at tt, so that a size without a
# model bin shows up here. The pfet gates go to 0 V because a pfet_01v8 is still
# below threshold at 0.9 V.
proc unit_currents {} {
    global root env scratch
    set folder [file join $scratch bins]
    file mkdir $folder
    set deck [file join $folder bins.sp]
    set channel [open $deck w]
    puts $channel "unit cells at one operating point"
    puts $channel ".lib [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice] tt"
    foreach cell [unit_cells::all_cells] {
        puts $channel ".include [file join $root cells $cell.spice]"
    }
    puts $channel "Vdd vdd 0 1.8"
    puts $channel "Vmid mid 0 0.9"
    foreach cell [unit_cells::all_cells] {
        if {[string match unit_nfet* $cell]} {
            puts $channel "V$cell mid d_$cell 0"
            puts $channel "X$cell d_$cell mid 0 0 $cell"
        } else {
            puts $channel "V$cell d_$cell mid 0"
            puts $channel "X$cell d_$cell 0 vdd vdd $cell"
        }
    }
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    foreach cell [unit_cells::all_cells] {
        puts $channel "print i(v$cell)"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    set code [catch {exec ngspice -b $deck 2>@1} log]
    if {$code || [regexp -nocase {error|could not find} $log]} {
        error "ngspice failed on the unit cells:\n$log"
    }
    set currents {}
    foreach cell [unit_cells::all_cells] {
        if {![regexp "i\\(v$cell\\) = (\\S+)" $log -> current] || ![string is double -strict $current]} {
            error "no current of $cell in the ngspice output"
        }
        dict set currents $cell $current
    }
    return $currents
}

test bins-1 {every unit conducts, and current falls with length} -body {
    set currents [unit_currents]
    set order {}
    foreach device {nfet pfet} {
        set previous Inf
        foreach length $unit_cells::lengths {
            set current [dict get $currents [unit_cells::cell_name $device $length]]
            lappend order [expr {$current > 1e-6 && $current < $previous}]
            set previous $current
        }
    }
    set order
} -result {1 1 1 1 1 1}

# EXTRACTED NETLIST READER
test reader-1 {two devices, one continued over two lines} {
    set devices [extracted::read_devices [file join $cases extracted_good.spice] pair]
    list [llength $devices] [dict get [lindex $devices 0] l] [dict get [lindex $devices 1] nets]
} {2 0.5 {s b b b}}

test reader-2 {a missing netlist is an error} -body {
    extracted::read_devices [file join $cases no_such_file.spice] pair
} -returnCodes error -match glob -result {no extracted netlist at *}

test reader-3 {a garbled value is an error} -body {
    extracted::read_devices [file join $cases extracted_garbled_value.spice] pair
} -returnCodes error -match glob -result {garbled value w=4u*}

test reader-4 {a device without l= is an error} -body {
    extracted::read_devices [file join $cases extracted_no_length.spice] pair
} -returnCodes error -match glob -result {no l= on a device*}

test reader-5 {an empty subcircuit is an error} -body {
    extracted::read_devices [file join $cases extracted_empty.spice] pair
} -returnCodes error -match glob -result {subcircuit pair * holds no device}

test reader-6 {a missing subcircuit is an error} -body {
    extracted::read_devices [file join $cases extracted_good.spice] other
} -returnCodes error -match glob -result {no subcircuit other in *}

test reader-7 {a line that is no MOS device is an error} -body {
    extracted::read_devices [file join $cases extracted_unparsed.spice] pair
} -returnCodes error -match glob -result {unparsed line in *C1 d b 1f}

file delete -force $scratch
cleanupTests
