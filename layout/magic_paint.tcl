namespace eval magic_paint {}

# A script's message on stderr and exit 1.
proc magic_paint::fail {script message} {
    puts stderr "$script: $message"
    exit 1
}

# The kit that PDK names, with PDK_ROOT set beside it.
proc magic_paint::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
        error "PDK_ROOT and PDK must be set"
    }
    return $env(PDK)
}

proc magic_paint::magicrc {} {
    global env
    set kit [kit]
    set path [file join $env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file readable $path]} {
        error "no Magic set-up for $kit at $path"
    }
    return $path
}

# Paints one cell in a batch Magic from the given script lines, checks it with
# Magic's DRC and writes FOLDER/CELL.gds. Returns the DRC count, or fails
# with a message where Magic fails or writes no GDS.
proc magic_paint::run {cell folder magicrc lines} {
    file mkdir $folder
    set gds [file normalize [file join $folder $cell.gds]]
    set script [file join $folder $cell.paint.tcl]
    set channel [open $script w]
    puts $channel [join $lines \n]
    puts $channel "select top cell"
    puts $channel "drc check"
    puts $channel "drc catchup"
    puts $channel {set errors [drc list count total]}
    puts $channel {if {$errors eq ""} {set errors 0}}
    puts $channel {puts "magic drc errors: $errors"}
    puts $channel [list gds write $gds]
    puts $channel "quit -noprompt"
    close $channel

    file delete -force $gds
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script 2>@1} log]} {
        error "magic failed on $cell:\n$log"
    }
    set channel [open [file join $folder $cell.magic.log] w]
    puts $channel $log
    close $channel
    if {![file exists $gds]} {
        error "magic wrote no $gds"
    }
    if {![regexp {magic drc errors: (\d+)} $log -> errors]} {
        error "no DRC count in the Magic log of $cell"
    }
    return $errors
}
