set here [file dirname [file normalize [info script]]]
source [file join $here unit_cells.tcl]

proc fail {message} {
    puts stderr "build_unit: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh layout/build_unit.tcl nfet|pfet LENGTH OUTPUT_FOLDER"
}
lassign $argv device length output

# CHECK BEFORE ANYTHING IS WRITTEN
if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
    fail "PDK_ROOT and PDK must be set"
}
if {[catch {
    unit_cells::check_kit $env(PDK)
    set cell [unit_cells::cell_name $device $length]
    set length [unit_cells::check_length $length]
} message]} {
    fail $message
}
set magicrc [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
if {![file readable $magicrc]} {
    fail "no Magic set-up for $env(PDK) at $magicrc"
}

# PAINT AND WRITE
file mkdir $output
set gds [file normalize [file join $output $cell.gds]]
set script [file join $output $cell.paint.tcl]
set channel [open $script w]
puts $channel [list source [file join $here paint_unit.tcl]]
puts $channel [list load $cell -force]
puts $channel [list paint_unit::device $device $unit_cells::width $length]
puts $channel "select top cell"
puts $channel "drc check"
puts $channel "drc catchup"
puts $channel {set errors [lindex [drc listall count] 1]}
puts $channel {if {$errors eq ""} {set errors 0}}
puts $channel {puts "magic drc errors: $errors"}
puts $channel [list gds write $gds]
puts $channel "quit -noprompt"
close $channel

file delete -force $gds
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script 2>@1} log]} {
    fail "magic failed on $cell:\n$log"
}
set logfile [open [file join $output $cell.magic.log] w]
puts $logfile $log
close $logfile
if {![file exists $gds]} {
    fail "magic wrote no $gds"
}
if {![regexp {magic drc errors: (\d+)} $log -> errors]} {
    fail "no DRC count in the Magic log of $cell"
}
puts "$cell: [file tail $gds], Magic DRC errors $errors"
