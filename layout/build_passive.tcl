set here [file dirname [file normalize [info script]]]
source [file join $here passive_cells.tcl]
source [file join $here paint_passive.tcl]

proc fail {message} {
    puts stderr "build_passive: $message"
    exit 1
}

if {[llength $argv] ni {2 3}} {
    fail "usage: tclsh layout/build_passive.tcl CELL OUTPUT_FOLDER ?TILES?"
}
lassign $argv cell output tiles

# CHECK BEFORE ANYTHING IS WRITTEN
if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
    fail "PDK_ROOT and PDK must be set"
}
if {[catch {
    passive_cells::check_kit $env(PDK)
    if {[dict exists $passive_cells::guards $cell]} {
        set groups {}
    } elseif {$tiles eq ""} {
        error "$cell is drawn from the tile counts, and none were given"
    } else {
        set groups [passive_cells::read_groups $tiles]
    }
    set description [passive_cells::describe $cell $groups]
    if {[lindex $description 0] eq "resistor"} {
        paint_passive::body [lindex $description 2]
    }
    set schematic [passive_cells::schematic $cell $description]
    set lines [passive_cells::paint_lines $cell $description]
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
puts $channel [list source [file join $here paint_passive.tcl]]
puts $channel [join $lines \n]
puts $channel "select top cell"
puts $channel "drc check"
puts $channel "drc catchup"
puts $channel {set errors [lindex [drc listall count] 1]}
puts $channel {if {$errors eq ""} {set errors 0}}
puts $channel {puts "magic drc errors: $errors"}
puts $channel [list gds write $gds]
puts $channel "quit -noprompt"
close $channel

file delete -force $gds [file join $output $cell.spice]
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
set channel [open [file join $output $cell.spice] w]
puts $channel $schematic
close $channel
puts "$cell: [file tail $gds], Magic DRC errors $errors"
