set here [file dirname [file normalize [info script]]]
source [file join $here unit_cells.tcl]
source [file join $here magic_paint.tcl]

proc fail {message} {
    magic_paint::fail build_unit $message
}

if {[llength $argv] != 3} {
    fail "usage: tclsh layout/build_unit.tcl nfet|pfet LENGTH OUTPUT_FOLDER"
}
lassign $argv device length output

# CHECK BEFORE ANYTHING IS WRITTEN
if {[catch {
    unit_cells::check_kit [magic_paint::kit]
    set magicrc [magic_paint::magicrc]
    set cell [unit_cells::cell_name $device $length]
    set length [unit_cells::check_length $length]
} message]} {
    fail $message
}

# PAINT AND WRITE
set lines [list [list source [file join $here paint_unit.tcl]] [list load $cell -force] \
    [list paint_unit::device $device $unit_cells::width $length]]
if {[catch {magic_paint::run $cell $output $magicrc $lines} errors]} {
    fail $errors
}
puts "$cell: $cell.gds, Magic DRC errors $errors"
