lappend auto_path [file dirname [file normalize [info script]]]
package provide ngspice 1.0

namespace eval ngspice {
    variable running 0
    variable peak 0
    variable finished {}
    variable output
}

# The kit's continuous model set, or the model-set file given.
proc ngspice::library {{library ""}} {
    global env
    if {$library eq ""} {
        foreach variable {PDK_ROOT PDK} {
            if {![info exists env($variable)] || $env($variable) eq ""} {
                error "$variable is not set"
            }
        }
        set library [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    }
    if {![file exists $library]} {
        error "no kit library at $library"
    }
    return $library
}

proc ngspice::kit_lines {section temperature {library ""}} {
    return [list ".lib [library $library] $section" ".temp $temperature"]
}

proc ngspice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc did not give the number of cores: $count"
    }
    return $count
}

# Writes a copy of the deck with the extra lines below its title line, and a
# start-up file. That file is the only one ngspice reads, so that nothing in
# HOME changes a run.
proc ngspice::prepare {deck folder lines} {
    if {![file exists $deck]} {
        error "no deck at $deck"
    }
    set channel [open $deck]
    set text [split [read $channel] \n]
    close $channel
    set text [linsert $text 1 {*}$lines]

    file mkdir $folder
    set name [file tail $deck]
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel [join $text \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    return $name
}

# ngspice often exits with status 0 after an error, so the log is searched too.
proc ngspice::judge {log name where failed} {
    set output ""
    if {[file exists $log]} {
        set channel [open $log]
        set output [read $channel]
        close $channel
    } else {
        set failed 1
    }
    if {[regexp -line -nocase {^.*\m(error|fatal|aborted)\M.*$} $output line]
            || [regexp -line {^.*Timestep too small.*$} $output line]} {
        set failed 1
    } else {
        set line [lindex [split [string trim $output] \n] end]
    }
    if {$failed} {
        error "ngspice failed on $name$where: [string trim $line] (see $log)"
    }
    return $output
}

# The output comes through the pipe and goes to the log once the run has ended.
proc ngspice::collect {channel index log} {
    variable running
    variable finished
    variable output
    append output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set file [open $log w]
    puts -nonewline $file $output($index)
    close $file
    unset output($index)
    dict set finished $index $failed
    incr running -1
}

# Runs each job {deck folder lines} in its own folder, as many at once as
# workers allows, and returns the logs in the order of the jobs. A failed run
# fails the batch once every run has ended.
proc ngspice::batch {jobs {workers 0}} {
    variable running
    variable peak
    variable finished
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {$workers < 1} {
        set workers [cores]
    }

    set names {}
    set logs {}
    foreach job $jobs {
        if {[llength $job] != 3} {
            error "a job is {deck folder lines}, not: $job"
        }
        lassign $job deck folder lines
        set folder [file normalize $folder]
        set name [prepare $deck $folder $lines]
        lappend names $name
        lappend logs [file join $folder [file rootname $name].log]
    }

    set running 0
    set peak 0
    set finished {}
    set here [pwd]
    set index 0
    foreach name $names log $logs {
        while {$running >= $workers} {
            vwait ngspice::running
        }
        set folder [file dirname $log]
        cd $folder
        try {
            set channel [open |[list env SPICE_USERINIT_DIR=$folder OMP_NUM_THREADS=1 \
                ngspice -b $name 2>@1] r]
        } finally {
            cd $here
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ngspice::collect $channel $index $log]
        incr running
        set peak [expr {max($peak, $running)}]
        incr index
    }
    while {$running > 0} {
        vwait ngspice::running
    }

    set outputs {}
    set problems {}
    set index 0
    foreach name $names log $logs {
        set failed [dict get $finished $index]
        incr index
        if {[catch {judge $log $name "" $failed} output]} {
            lappend problems $output
        } else {
            lappend outputs $output
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $outputs
}

# Runs one deck against the kit, or the model-set file given, at a corner and
# temperature, and returns the log.
proc ngspice::run {deck folder section temperature {lines {}} {library ""}} {
    return [execute $deck $folder [concat [kit_lines $section $temperature $library] $lines] \
        " at $section, $temperature C"]
}

# Runs one deck with the extra lines below its title in a folder of its own,
# and returns the log. where ends the message of a failure.
proc ngspice::execute {deck folder lines where} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![file exists $deck]} {
        error "no deck at $deck"
    }
    set folder [file normalize $folder]
    set name [prepare $deck $folder $lines]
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
    return [judge $log $name $where $failed]
}

# RES_XHIGH_PO INSTANCES
# The lines of a netlist as pairs {line instance}. The instance is empty for
# every line but a res_xhigh_po instance, where it is a dict of the name, the
# outer nodes, w, l, the resistor corner of the section, the body's value at
# 27 C, the parsed text and where (line number and text, for errors). An
# instance must be one line with numeric w and l and m or mult of 1.
proc ngspice::res_xhigh_po_lines {text section} {
    package require passives
    set model sky130_fd_pr__res_xhigh_po
    set pairs {}
    set open ""
    set number 0
    set found 0
    foreach line [split $text \n] {
        incr number
        set clean [string trim [regsub {\s[;$].*} $line {}]]
        if {$open ne ""} {
            if {[string match +* $clean]} {
                error "continuation at line $number of the $model $open"
            }
            if {$clean ne "" && ![string match {\**} $clean]} {
                set open ""
            }
        }

        # The kit's fixed-width wrappers would pass unseen and keep a flat body.
        if {[regexp -nocase "^x\\S*\\s.*\\m(${model}_\\w+)" $clean -> variant]} {
            error "$variant at line $number: $clean has no body handling, place $model with its w instead"
        }
        if {![regexp -nocase "^x\\S*\\s.*\\m$model\\M" $clean]} {
            lappend pairs $line {}
            continue
        }
        set where "at line $number: $clean"
        set clean [regsub -all {\s*=\s*} $clean =]
        if {![regexp -nocase "^(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+\\S+\\s+$model\\M(.*)\$" $clean \
                -> name first second parameters]} {
            error "unparsed $model $where"
        }

        # Parameters
        set values {}
        foreach {-> key value} [regexp -all -inline {([^\s=]+)=(\S*)} $parameters] {
            dict set values [string tolower $key] $value
        }
        foreach key {m mult} {
            if {[dict exists $values $key] && (![string is double -strict [dict get $values $key]]
                    || [dict get $values $key] != 1)} {
                error "$key=[dict get $values $key] instead of 1 $where"
            }
        }
        foreach key {w l} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "no numeric $key $where"
            }
        }

        # Body value
        if {[catch {passives::corner_of $section} corner]} {
            error "$corner, $where"
        }
        set resistorCorner [lindex $corner 0]
        set width [dict get $values w]
        set length [dict get $values l]
        set bodyLength [expr {$length - [dict get $passives::card lengthShrink]}]
        # Below w 0.69 the kit narrows the body further for current crowding.
        set effective [expr {$width - [dict get $passives::card widthShrink] - 0.0672 * max(0.69 - $width, 0)}]
        if {$effective <= 0 || $bodyLength <= 0} {
            error "no body for w=$width and l=$length $where"
        }
        set body [expr {[dict get $passives::sheet $resistorCorner] * $bodyLength / $effective}]

        lappend pairs $line [dict create name $name first $first second $second width $width length $length \
            corner $resistorCorner body $body text $clean where $where]
        set found 1
        set open $where
    }

    # A text without resistors still needs a kit section.
    if {!$found} {
        passives::corner_of $section
    }
    return $pairs
}

# BODY NOISE
# The res_xhigh_po body is an expression in v(t1,t2), so ngspice gives it no
# noise. After each instance line a plain resistor of the body's value is
# placed across a 0 V source, and an F source of gain 1 puts that current
# between the instance's outer terminals. Note that this current also flows
# through the heads, so the body's noise voltage comes out (body + heads) /
# body too high, and the whole density reads 0.6 % high at w 0.69 and 1.1 %
# high for the R unit.
proc ngspice::body_noise {text section} {
    set lines {}
    foreach {line instance} [res_xhigh_po_lines $text $section] {
        lappend lines $line
        if {$instance eq ""} {
            continue
        }
        set node [dict get $instance name]_body
        lappend lines "R$node $node 0 [format %.10g [dict get $instance body]]" "V$node $node 0 0" \
            "F$node [dict get $instance first] [dict get $instance second] V$node 1"
    }
    return [join $lines \n]
}
