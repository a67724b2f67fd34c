namespace eval ngspice {}

proc ngspice::library {} {
    global env
    foreach variable {PDK_ROOT PDK} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            error "$variable is not set"
        }
    }
    set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    if {![file exists $library]} {
        error "no kit library at $library"
    }
    return $library
}

# Runs a copy of the deck in its own folder, with the kit section, the
# temperature and any extra lines put below the title line. Returns the log.
# The start-up file in the folder is the only one read, so that nothing in HOME
# changes a run.
proc ngspice::run {deck folder section temperature {lines {}}} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![file exists $deck]} {
        error "no deck at $deck"
    }
    set library [library]

    set channel [open $deck]
    set text [split [read $channel] \n]
    close $channel
    set text [linsert $text 1 ".lib $library $section" ".temp $temperature" {*}$lines]

    file mkdir $folder
    set folder [file normalize $folder]
    set name [file tail $deck]
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel [join $text \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set log [file join $folder [file rootname $name].log]
    set here [pwd]
    cd $folder
    try {
        set failed [catch {
            exec env SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 ngspice -b $name >& $log
        }]
    } finally {
        cd $here
    }

    set output ""
    if {[file exists $log]} {
        set channel [open $log]
        set output [read $channel]
        close $channel
    }
    if {[regexp -line -nocase {^.*\m(error|fatal|aborted)\M.*$} $output line]
            || [regexp -line {^.*Timestep too small.*$} $output line]} {
        set failed 1
    } else {
        set line [lindex [split [string trim $output] \n] end]
    }
    if {$failed} {
        error "ngspice failed on $name at $section, $temperature C: [string trim $line] (see $log)"
    }
    return $output
}
