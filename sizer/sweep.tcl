namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root sizer]
    package require gmid
    variable workers 4
    variable usage "usage: tclsh sizer/sweep.tcl ?-command COMMAND? ?-build DIR? ?-doc PATH? ?NAME ...?"
    variable running 0
    variable results {}
    variable output
}

# REQUESTS
proc sweep::request {type fo q} {
    return [dict create name ${type}_${fo}_q$q type $type fo $fo q $q]
}

proc sweep::requests {} {
    set requests {}
    foreach fo {31.83e3 100e3 318.3e3 1e6 3.183e6} {
        foreach q {0.5 0.707 1 2} {
            lappend requests [request e $fo $q]
        }
    }
    foreach {fo q} {318.3e3 1 100e3 0.707} {
        foreach type {a b c d e f g h i j k l m} {
            lappend requests [request $type $fo $q]
        }
    }

    # Type e at 318.3e3 and 100e3 comes in both groups; the repeat runs in a
    # folder of its own.
    set seen {}
    set named {}
    foreach request $requests {
        set name [dict get $request name]
        dict incr seen $name
        if {[dict get $seen $name] > 1} {
            dict set request name ${name}_[dict get $seen $name]
        }
        lappend named $request
    }
    return $named
}

proc sweep::select {requests patterns} {
    foreach pattern $patterns {
        set found 0
        foreach request $requests {
            if {[string match $pattern [dict get $request name]]} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "no request matches $pattern"
        }
    }
    set chosen {}
    foreach request $requests {
        foreach pattern $patterns {
            if {[string match $pattern [dict get $request name]]} {
                lappend chosen $request
                break
            }
        }
    }
    return $chosen
}

# FILES
proc sweep::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc sweep::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# JUDGEMENT
# The child's stdout comes through a buffered channel and its stderr does
# not, so the order of lines between the two streams is lost. The verdict is
# the last line of the one stream that ends in one; both ending in one is
# refused, as that breaks the contract whatever the order.
proc sweep::verdict_line {stdout stderr} {
    set ends {}
    foreach text [list $stdout $stderr] {
        set last [lindex [split [string trimright $text] \n] end]
        if {[regexp {^(met|unmet|refused|failed):} $last]} {
            lappend ends $last
        }
    }
    if {[llength $ends] == 0} {
        error "the output does not end in a met, unmet, refused or failed line"
    }
    if {[llength $ends] > 1} {
        error "stdout and stderr both end in a verdict line"
    }
    set line [lindex $ends 0]
    if {![regexp {^\w+: +\S} $line]} {
        error "the verdict line has no text: $line"
    }
    return $line
}

proc sweep::read_design {path} {
    if {![file exists $path]} {
        error "no design.tcl"
    }
    if {[catch {read_text $path} text]} {
        error "design.tcl is unreadable: $text"
    }
    if {[catch {dict size $text}]} {
        error "design.tcl is not a Tcl dict"
    }
    if {[lindex $text 0] ne "generator"} {
        error "design.tcl does not begin with generator"
    }
    set design [dict create]
    foreach key {fo q} {
        if {![dict exists $text predicted tt $key]} {
            error "design.tcl has no predicted tt $key"
        }
        set value [dict get $text predicted tt $key]
        if {![gmid::finite $value]} {
            error "predicted tt $key in design.tcl is not a number: $value"
        }
        dict set design ${key}_tt $value
    }
    if {![dict exists $text unmet]} {
        error "design.tcl has no unmet"
    }
    set unmet [dict get $text unmet]
    if {[catch {dict size $unmet}]} {
        error "unmet in design.tcl is not a dict"
    }
    dict for {name figure} $unmet {
        if {![gmid::finite $figure]} {
            error "unmet $name in design.tcl is not a number: $figure"
        }
    }
    dict set design unmet $unmet
    return $design
}

# status is the exit status or the name of the signal that killed the child.
proc sweep::judge {status stdout stderr out} {
    set failures {}
    set line ""
    set design [dict create fo_tt "" q_tt "" unmet {}]
    set path [file join $out design.tcl]

    # Trace and status
    if {[regexp {while executing|invoked from within} "$stdout\n$stderr"]} {
        lappend failures "a Tcl trace in the output"
    }
    if {$status ni {0 1 2}} {
        lappend failures "exit status $status"
    }
    if {[catch {verdict_line $stdout $stderr} line]} {
        lappend failures $line
        set line ""
    }
    set word [lindex [split $line :] 0]

    # Verdict against status
    switch -- $status {
        0 - 2 {
            set expected [expr {$status == 0 ? "met" : "unmet"}]
            if {$line ne "" && $word ne $expected} {
                lappend failures "status $status but a verdict of $word"
            }
            if {[catch {read_design $path} found]} {
                lappend failures $found
            } else {
                set design $found
                set count [dict size [dict get $design unmet]]
                if {$status == 0 && $count > 0} {
                    lappend failures "status 0 with unmet [join [dict keys [dict get $design unmet]] {, }]"
                } elseif {$status == 2 && $count == 0} {
                    lappend failures "status 2 with nothing unmet"
                }
            }
        }
        1 {
            if {$line ne "" && $word ni {refused failed}} {
                lappend failures "status 1 but a verdict of $word"
            }
            if {[file exists $path]} {
                lappend failures "status 1 with a design.tcl written"
            }
        }
    }
    return [dict merge $design [dict create failure [join $failures {; }] line $line]]
}

# RUNS
proc sweep::start {request folder index} {
    variable running
    variable results
    variable output
    set run [file join $folder [dict get $request name]]
    set out [file join $run out]

    # A design.tcl left from an earlier sweep would pass a run that wrote none.
    file delete -force $run
    file mkdir $run

    # Child
    set arguments [list -fo [dict get $request fo] -q [dict get $request q] \
        -type [dict get $request type] -out $out]
    dict set results $index [dict merge $request [dict create run $run out $out start [clock milliseconds]]]
    set output($index) ""
    incr running
    if {[catch {
        open |[list env OMP_NUM_THREADS=1 {*}[dict get $request command] {*}$arguments \
            < /dev/null 2> [file join $run stderr.txt]] r
    } channel]} {
        ended $index none $channel
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list sweep::collect $channel $index]
}

proc sweep::collect {channel index} {
    variable output
    append output($index) [read $channel]
    if {![eof $channel]} {
        return
    }

    # A close in non-blocking mode returns before the child's exit status.
    fconfigure $channel -blocking 1
    set status 0
    set note ""
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind in {CHILDSTATUS CHILDKILLED CHILDSUSP}} {
            set status $code
        } else {
            set status none
            set note $message
        }
    }
    ended $index $status $note
}

# Keeps and judges the output of one child. An error here would stop the
# event loop's count of running children, so it fails the request instead.
proc sweep::ended {index status note} {
    variable running
    variable results
    variable output
    set result [dict get $results $index]
    set seconds [expr {([clock milliseconds] - [dict get $result start]) / 1000.0}]
    set stdout $output($index)
    unset output($index)
    if {[catch {
        set run [dict get $result run]
        write_text [file join $run stdout.txt] $stdout
        set stderr ""
        if {[file exists [file join $run stderr.txt]]} {
            set stderr [read_text [file join $run stderr.txt]]
        }
        set judged [judge $status $stdout $stderr [dict get $result out]]
    } message]} {
        set judged [dict create fo_tt "" q_tt "" unmet {} line "" failure "sweep: $message"]
    }
    if {$note ne ""} {
        dict set judged failure "[dict get $judged failure]; $note"
    }
    set result [dict merge $result $judged [dict create status $status seconds $seconds]]
    dict set results $index $result

    set verdict ok
    if {[dict get $result failure] ne ""} {
        set verdict "FAILED [dict get $result failure]"
    }
    puts [format "%-18s exit %-7s %7.1f s  %s" [dict get $result name] $status $seconds $verdict]
    incr running -1
}

proc sweep::run {requests folder} {
    variable workers
    variable running
    variable results
    set running 0
    set results {}
    file mkdir $folder
    set index 0
    foreach request $requests {
        while {$running >= $workers} {
            vwait sweep::running
        }
        start $request $folder $index
        incr index
    }
    while {$running > 0} {
        vwait sweep::running
    }
    return [dict values $results]
}

# REPORT
proc sweep::cell {text} {
    return [string map {| \\|} $text]
}

proc sweep::report {results invocation when cores} {
    # Header
    set lines [list "# Sweep of sizer requests" ""]
    set by "`$invocation`"
    if {$invocation eq "tclsh sizer/sweep.tcl"} {
        set by "`make sweep` (`$invocation`)"
    }
    lappend lines "Generated by $by on $when UTC, on a machine where `nproc` gives $cores, four requests at a time." ""
    lappend lines "Each row is one request of `tclsh sizer/size.tcl`: the type, fo and Q asked for, the exit\
        status, fo and Q as the design predicts them at tt, the unmet rows and rules with their figures,\
        the message of a refusal or a failure, and the wall time of the run." ""

    # Table
    lappend lines "| Type | fo request (Hz) | Q request | Status | fo at tt (kHz) | Q at tt | Unmet | Message | Time (s) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    set failed {}
    foreach result $results {
        set fo ""
        set q ""
        if {[dict get $result fo_tt] ne ""} {
            set fo [format %.4g [expr {[dict get $result fo_tt] / 1e3}]]
            set q [format %.4g [dict get $result q_tt]]
        }
        set unmet {}
        dict for {name figure} [dict get $result unmet] {
            lappend unmet [format "%s = %.4g" $name $figure]
        }
        set message ""
        if {[dict get $result status] eq "1"} {
            set message [dict get $result line]
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %.1f |" \
            [dict get $result type] [dict get $result fo] [dict get $result q] \
            [dict get $result status] $fo $q [cell [join $unmet {, }]] [cell $message] [dict get $result seconds]]
        if {[dict get $result failure] ne ""} {
            lappend failed "- [dict get $result name]: [dict get $result failure]"
        }
    }

    # Failures
    if {[llength $failed]} {
        lappend lines "" "These requests failed:" "" {*}$failed
    }
    return [join $lines \n]\n
}

proc sweep::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc did not give the number of cores: $count"
    }
    return $count
}

# COMMAND LINE
# The doc copy is made by default only for the whole list on the sizer, so
# that a trial on a few requests or a stand-in does not replace it.
proc sweep::settings {arguments} {
    variable root
    variable usage
    set settings [dict create command [list tclsh [file join $root sizer size.tcl]] \
        build [file join $root build sweep] patterns {}]
    set doc [file join $root doc sweep.md]
    set docGiven 0
    set commandGiven 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            -command - -build - -doc {
                if {![llength $arguments]} {
                    error "$word needs a value\n$usage"
                }
                set arguments [lassign $arguments value]
                switch -- $word {
                    -command {
                        if {[catch {llength $value} count] || $count == 0} {
                            error "-command needs a command as a Tcl list\n$usage"
                        }
                        dict set settings command $value
                        set commandGiven 1
                    }
                    -build {
                        dict set settings build [file normalize $value]
                    }
                    -doc {
                        set doc [file normalize $value]
                        set docGiven 1
                    }
                }
            }
            -* {
                error "unknown option $word\n$usage"
            }
            default {
                dict lappend settings patterns $word
            }
        }
    }
    if {!$docGiven && ($commandGiven || [llength [dict get $settings patterns]])} {
        set doc ""
    }
    dict set settings doc $doc
    return $settings
}

proc sweep::main {arguments} {
    # Requests
    set settings [settings $arguments]
    set requests [requests]
    if {[llength [dict get $settings patterns]]} {
        set requests [select $requests [dict get $settings patterns]]
    }
    set requests [lmap request $requests {
        dict merge $request [dict create command [dict get $settings command]]
    }]
    set cores [cores]
    set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]

    set results [run $requests [dict get $settings build]]

    # Report and doc copy
    set invocation [list tclsh sizer/sweep.tcl {*}$arguments]
    set text [report $results $invocation $when $cores]
    set path [file join [dict get $settings build] sweep.md]
    write_text $path $text
    set failed 0
    foreach result $results {
        if {[dict get $result failure] ne ""} {
            incr failed
        }
    }
    if {$failed == 0 && [dict get $settings doc] ne ""} {
        file mkdir [file dirname [dict get $settings doc]]
        file copy -force $path [dict get $settings doc]
    }
    puts "$failed of [llength $results] requests failed"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} status]} {
        puts stderr "sweep: $status"
        exit 1
    }
    exit $status
}
