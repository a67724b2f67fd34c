# Builds a cell that the tiler lays out from the tile counts and the sizer's
# subcircuit: writes FOLDER/CELL.gds and nothing else. It refuses a kit that
# is not sky130A, missing or garbled tile counts or subcircuit, and a plan
# that cannot be drawn, and then writes nothing.
#
#   tclsh layout/build_tiled.tcl CELL FOLDER TILES SUBCIRCUIT

set here [file dirname [file normalize [info script]]]
source [file join $here tiler.tcl]
source [file join $here passive_cells.tcl]
source [file join $here magic_paint.tcl]

proc fail {message} {
    magic_paint::fail build_tiled $message
}

# The Magic lines of a plan's steps.
proc magic_lines {steps} {
    set lines {}
    foreach step $steps {
        set rest [lrange $step 1 end]
        switch -- [lindex $step 0] {
            leaf {
                lappend lines [list load [lindex $rest 0] -force] [lrange $rest 1 end]
            }
            load {
                lappend lines [list load [lindex $rest 0] -force]
            }
            place {
                # a turned piece goes by its lower left corner, as paint_passive places it
                lassign $rest cell x y turn
                if {$turn ne "" && $turn} {
                    lappend lines [list getcell $cell 90 parent ${x}um ${y}um]
                } else {
                    lappend lines [list getcell $cell child 0 0 parent ${x}um ${y}um]
                }
            }
            rect {
                lappend lines [list paint_unit::rect {*}$rest]
            }
            pin {
                lappend lines [list paint_unit::pin {*}$rest]
            }
            label {
                lassign $rest name layer x0 y0 x1 y1
                lappend lines [list box values ${x0}um ${y0}um ${x1}um ${y1}um] [list label $name c $layer]
            }
            default {
                error "the plan holds a step that is none of the tiler's: $step"
            }
        }
    }
    return $lines
}

if {[llength $argv] != 4} {
    fail "usage: tclsh layout/build_tiled.tcl CELL OUTPUT_FOLDER TILES SUBCIRCUIT"
}
lassign $argv cell output tiles subcircuit

# CHECK BEFORE ANYTHING IS WRITTEN
if {[catch {
    passive_cells::check_kit [magic_paint::kit]
    set magicrc [magic_paint::magicrc]
    if {[info commands tiler::$cell] eq ""} {
        error "the tiler lays out no cell named $cell"
    }
    set groups [passive_cells::read_groups $tiles]
    set lines [magic_lines [tiler::$cell $groups $subcircuit]]
} message]} {
    fail $message
}

# PAINT AND WRITE
set lines [concat [list [list source [file join $here paint_unit.tcl]] \
    [list source [file join $here paint_passive.tcl]]] $lines [list [list load $cell]]]
if {[catch {magic_paint::run $cell $output $magicrc $lines} errors]} {
    fail $errors
}
puts "$cell: $cell.gds, Magic DRC errors $errors"
