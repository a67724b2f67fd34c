# Reads the kit devices of one subcircuit from a netlist that Magic's ext2spice wrote.

source [file join [file dirname [file dirname [file normalize [info script]]]] layout spice.tcl]

namespace eval extracted {}

proc extracted::read_devices {path cell {nets 4} {required {w l}}} {
    set subcircuit [read_subcircuit $path $cell]
    set devices {}
    foreach line [dict get $subcircuit lines] {
        lappend devices [parse_device $line $path $nets $required]
    }
    if {![llength $devices]} {
        error "subcircuit $cell in $path holds no device"
    }
    return $devices
}

proc extracted::read_subcircuit {path cell} {
    return [spice::read_subcircuit $path $cell "extracted netlist"]
}

# A device line is X<name>, its nets, the model and key=value pairs. A MOS
# has four nets, a resistor three and a capacitor two.
proc extracted::parse_device {line path {nets 4} {required {w l}}} {
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
            if {![string is double -strict $value]} {
                error "garbled value $word in $path: $line"
            }
            dict set parameters [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != $nets + 1} {
        error "a device needs $nets nets and a model in $path: $line"
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            error "no $key= on a device in $path: $line"
        }
    }
    set device [dict create name [lindex $words 0] \
        nets [lrange $positional 0 end-1] model [lindex $positional end]]
    foreach key {w l} {
        if {[dict exists $parameters $key]} {
            dict set device $key [dict get $parameters $key]
        }
    }
    return $device
}

# Runs Magic's extraction on one GDS cell inside folder, which takes the .ext files.
# With parasitics set, the netlist keeps every wiring capacitance, as the
# sign-off's extraction does, and is no longer a netlist for LVS.
proc extracted::extract_gds {gds cell folder {parasitics 0}} {
    global env
    set magicrc [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
    file mkdir $folder
    set script [file join $folder extract_$cell.tcl]
    set channel [open $script w]
    puts $channel [list gds read [file normalize $gds]]
    puts $channel [list load $cell]
    puts $channel "extract all"
    if {$parasitics} {
        puts $channel "ext2spice cthresh 0"
        puts $channel "ext2spice subcircuit top on"
    } else {
        puts $channel "ext2spice lvs"
    }
    puts $channel [list ext2spice -o $cell.extracted.spice]
    puts $channel "quit -noprompt"
    close $channel
    set here [pwd]
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc [file tail $script] 2>@1} log]
    cd $here
    set netlist [file join $folder $cell.extracted.spice]
    if {$code || ![file exists $netlist]} {
        error "Magic extraction of $cell failed:\n$log"
    }
    return $netlist
}
