# A test body returns the list of misses, so an empty result is a pass and a
# failure prints the figures that missed.
proc miss {label measured expected tolerance} {
    set error [expr {abs($measured - $expected) / abs($expected)}]
    if {$error > $tolerance} {
        return [list [format "%s %.6g against %.6g (%.3f %%)" $label $measured $expected [expr {100 * $error}]]]
    }
    return {}
}

# A bench script of benches/ run as the sign-off runs it, with the
# environment changed by env's arguments, as {status output}
proc bench_script {name args} {
    global root
    set status 0
    if {[catch {exec env {*}$args [info nameofexecutable] [file join $root benches $name.tcl] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# An empty folder of its own under TMPDIR.
proc scratch {} {
    close [file tempfile folder test]
    file delete $folder
    file mkdir $folder
    return $folder
}

# One positive figure "name = value" that a kit deck prints at a section and
# temperature, run in a folder of its own. Needs sizer/ngspice.tcl.
proc kit_figure {deck section temperature name} {
    set folder [scratch]
    try {
        set log [ngspice::run $deck $folder $section $temperature]
    } finally {
        file delete -force $folder
    }
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]
            || ![string is double -strict $value] || $value <= 0} {
        error "no $name in the ngspice output of [file tail $deck]"
    }
    return $value
}
