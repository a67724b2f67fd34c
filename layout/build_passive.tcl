set here [file dirname [file normalize [info script]]]
source [file join $here passive_cells.tcl]
source [file join $here paint_passive.tcl]
source [file join $here magic_paint.tcl]

proc fail {message} {
    magic_paint::fail build_passive $message
}

if {[llength $argv] ni {2 3}} {
    fail "usage: tclsh layout/build_passive.tcl CELL OUTPUT_FOLDER ?TILES?"
}
lassign $argv cell output tiles

# CHECK BEFORE ANYTHING IS WRITTEN
if {[catch {
    passive_cells::check_kit [magic_paint::kit]
    set magicrc [magic_paint::magicrc]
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

# PAINT AND WRITE
file delete -force [file join $output $cell.spice]
set lines [concat [list [list source [file join $here paint_unit.tcl]] \
    [list source [file join $here paint_passive.tcl]]] $lines]
if {[catch {magic_paint::run $cell $output $magicrc $lines} errors]} {
    fail $errors
}
set channel [open [file join $output $cell.spice] w]
puts $channel $schematic
close $channel
puts "$cell: $cell.gds, Magic DRC errors $errors"
