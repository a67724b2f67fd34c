# Checks that every array of devices in a built layout sits inside a closed
# guard ring on its supply. Magic reads the GDS back, flattens the cell and
# runs layout/guard_rings.tcl on it. Exits 1 on any fault, and on a layout or
# a run that cannot be read.
#
#   tclsh layout/guard_check.tcl GDS CELL ?FOLDER?

set here [file dirname [file normalize [info script]]]
source [file join $here magic_paint.tcl]

proc fail {message} {
    magic_paint::fail guard_check $message
}

if {[llength $argv] ni {2 3}} {
    fail "usage: tclsh layout/guard_check.tcl GDS CELL ?FOLDER?"
}
lassign $argv gds cell folder
if {$folder eq ""} {
    set folder [file join build guard $cell]
}
if {![file readable $gds]} {
    fail "no layout at $gds"
}
if {[catch {magic_paint::magicrc} magicrc]} {
    fail $magicrc
}

# MAGIC RUN
file mkdir $folder
set flat [file normalize [file join $folder guard_flat.mag]]
file delete -force $flat
set script [file join $folder guard_check.magic.tcl]
set channel [open $script w]
puts $channel [list source [file join $here guard_rings.tcl]]
puts $channel [string map [list @GDS@ [list [file normalize $gds]] @CELL@ [list $cell] @FLAT@ [list $flat]] {
# A search for a supply's name stops at its first label, because tracing the
# whole of vss through a flat layout takes seconds a probe.
foreach supply [dict values $guard_rings::supply] {
    getnode abort $supply
}
proc probe {x y layer} {
    select clear
    box values ${x}um ${y}um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select area $layer
    return [getnode]
}
if {[catch {
    gds read @GDS@
    if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
        error "the layout holds no cell @CELL@"
    }
    load @CELL@
    select top cell
    flatten guard_flat
    load guard_flat
    file delete -force @FLAT@
    save [file rootname @FLAT@]
    lassign [guard_rings::check [guard_rings::read_mag @FLAT@] probe] failures lines
    foreach line $lines {
        puts "GUARD: $line"
    }
    puts "GUARD END $failures"
} message]} {
    puts "GUARD ERROR [string map {\n { }} $message]"
}
quit -noprompt
}]
close $channel

set code [catch {exec magic -dnull -noconsole -rcfile $magicrc $script 2>@1} log]
set channel [open [file join $folder guard_check.log] w]
puts $channel $log
close $channel
if {[regexp -line {^GUARD ERROR (.*)$} $log -> message]} {
    fail "$cell in $gds: $message"
}
if {![regexp -line {^GUARD END (\d+)$} $log -> failures]} {
    fail "the Magic run on $cell ended without a verdict (log in $folder)"
}
foreach {-> line} [regexp -all -line -inline {^GUARD: (.*)$} $log] {
    puts "$cell: $line"
}
if {$failures} {
    puts "$cell: guard rings FAIL, $failures fault(s)"
    exit 1
}
puts "$cell: guard rings PASS"
