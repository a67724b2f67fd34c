package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests compare.tcl]
source [file join $root benches startup.tcl]

# FLAG
# A block that came up at tt, in A and V, and the sizer's values there.
set running {draw 2.03e-6 intended 2.03e-6 dvcc 15.7e-6 dvcc_intended 15.7e-6 n1 0.899 n2 0.9 n3 0.9 vcm 0.9}
set sized {draw 2.06e-6 dvcc 16.0e-6}

proc flag {args} {
    global running sized
    return [startup::started [dict merge $running $args] $sized]
}

test startup-1 {a block at its intended point reads 1} -body {
    flag
} -result 1

test startup-2 {the draw just inside 5 % of the intended draw reads 1} -body {
    list [flag draw [expr {2.03e-6 * 1.049}]] [flag draw [expr {2.03e-6 * 0.951}]]
} -result {1 1}

test startup-3 {the draw just outside 5 % of the intended draw reads 0} -body {
    list [flag draw [expr {2.03e-6 * 1.051}]] [flag draw [expr {2.03e-6 * 0.949}]]
} -result {0 0}

# The intended point follows the draw, so that only the sizer's half decides.
test startup-4 {the draw at half the sizer's value decides} -body {
    set above [expr {0.5 * 2.06e-6 * 1.01}]
    set below [expr {0.5 * 2.06e-6 * 0.99}]
    list [flag draw $above intended $above] [flag draw $below intended $below]
} -result {1 0}

test startup-5 {the DVCC's draw at half the sizer's value decides} -body {
    set above [expr {0.5 * 16.0e-6 * 1.01}]
    set below [expr {0.5 * 16.0e-6 * 0.99}]
    list [flag dvcc $above dvcc_intended $above] [flag dvcc $below dvcc_intended $below]
} -result {1 0}

test startup-31 {the DVCC's draw just inside 5 % of its intended draw reads 1} -body {
    list [flag dvcc [expr {15.7e-6 * 1.049}]] [flag dvcc [expr {15.7e-6 * 0.951}]]
} -result {1 1}

test startup-32 {the DVCC's draw just outside 5 % of its intended draw reads 0} -body {
    list [flag dvcc [expr {15.7e-6 * 1.051}]] [flag dvcc [expr {15.7e-6 * 0.949}]]
} -result {0 0}

# One tail of two off takes 2 of the DVCC's 16 uA and stays above the half.
test startup-6 {a DVCC with one tail off, and either draw dead with the other running, read 0} -body {
    list [flag dvcc [expr {15.7e-6 * 14 / 16}]] \
        [flag dvcc 1e-10 dvcc_intended 1e-10] [flag draw 1e-10 intended 1e-10]
} -result {0 0 0}

test startup-7 {each node just inside 50 mV of vcm reads 1} -body {
    set flags {}
    foreach node {n1 n2 n3} {
        lappend flags [flag $node 0.949] [flag $node 0.851]
    }
    set flags
} -result {1 1 1 1 1 1}

test startup-8 {each node just outside 50 mV of vcm reads 0} -body {
    set flags {}
    foreach node {n1 n2 n3} {
        lappend flags [flag $node 0.951] [flag $node 0.849]
    }
    set flags
} -result {0 0 0 0 0 0}

# A dead reference can pass the node test and its own 5 %, and the second
# DC solution passes the reference's tests.
test startup-9 {a dead reference and the second DC solution read 0} -body {
    list [flag draw 1.88e-10 intended 1.9e-10 dvcc 4.1e-10 dvcc_intended 4.2e-10 n1 0.899] \
        [flag n1 1.77]
} -result {0 0}

# BAD FIGURES
test startup-10 {a missing figure fails} -body {
    list [catch {startup::started [dict remove $running dvcc] $sized} message] $message \
        [catch {startup::started [dict remove $running dvcc_intended] $sized} message] $message
} -result {1 {no figure dvcc} 1 {no figure dvcc_intended}}

test startup-11 {a garbled figure fails} -body {
    flag n2 0.9V
} -returnCodes error -result {figure n2 is not a number: 0.9V}

test startup-12 {a figure of nan fails} -body {
    flag intended nan
} -returnCodes error -result {figure intended is not a number: nan}

test startup-13 {an empty figure fails} -body {
    flag vcm {}
} -returnCodes error -result {figure vcm is not a number: }

test startup-14 {a missing sizer's value fails} -body {
    startup::started $running {draw 2.06e-6}
} -returnCodes error -result {no sizer's value dvcc}

test startup-15 {a sizer's value of zero fails} -body {
    list [catch {startup::started $running {draw 0 dvcc 16.0e-6}} message] $message \
        [catch {startup::started $running {draw 2.06e-6 dvcc -16.0e-6}} message] $message
} -result {1 {the sizer's draw is not positive: 0} 1 {the sizer's dvcc is not positive: -16.0e-6}}

test startup-33 {a garbled sizer's value fails} -body {
    startup::started $running {draw 2.06e-6 dvcc 16uA}
} -returnCodes error -result {sizer's value dvcc is not a number: 16uA}

test startup-26 {a figure beyond double range fails} -body {
    flag n1 1e400
} -returnCodes error -result {figure n1 is not a number: 1e400}

# SIZER VALUES
proc sizer_values {text corner} {
    set folder [scratch]
    set path [file join $folder design.tcl]
    try {
        set channel [open $path w]
        puts $channel $text
        close $channel
        return [startup::sizer_values $path $corner]
    } finally {
        file delete -force $folder
    }
}

set design {reference {figures {ss_cold {flat {leg 0.396e-6 ratio 0.79 draw 1.63e-6}}}} dvcc {typical {dvcc_current 16e-6 current 18.06e-6}}}

test startup-34 {the DVCC's value is its draw at tt times the reference's flat ratio} -body {
    set values [sizer_values $design ss_cold]
    list [dict get $values draw] [format %.4g [dict get $values dvcc]]
} -result {1.63e-6 1.264e-05}

test startup-35 {a design without the DVCC's draw or the corner fails} -body {
    list [catch {sizer_values [dict remove $design dvcc] ss_cold} message] $message \
        [catch {sizer_values $design ff_hot} message] $message
} -match glob -result {1 {no dvcc typical dvcc_current in *design.tcl} 1 {no reference figures ff_hot flat draw in *design.tcl}}

test startup-36 {a missing design and one that is no dict fail} -body {
    set folder [scratch]
    file delete $folder
    list [catch {startup::sizer_values [file join $folder design.tcl] tt} message] $message \
        [catch {sizer_values "reference figures tt" tt} message] $message
} -match glob -result {1 {no design at *design.tcl, run make netlist} 1 {the design at *design.tcl is no Tcl dict}}

# SETTLING
# Rows of time and draw. The draw enters the band between 2 and 3 us, and
# the crossing is interpolated.
test startup-16 {the settling time is the last entry into the band} -body {
    set rows {{0 0} {1e-6 1.5e-6} {2e-6 0.9e-6} {3e-6 1.02e-6} {4e-6 1.0e-6}}
    format %.3f [expr {1e6 * [startup::settle $rows 1.0e-6]}]
} -result 2.625

test startup-17 {a draw that ends outside the band never settles} -body {
    startup::settle {{0 0} {1e-6 1.0e-6} {2e-6 0.9e-6}} 1.0e-6
} -result {}

test startup-27 {a draw that never leaves the band settles at the first row} -body {
    startup::settle {{0 1.0e-6} {1e-6 1.01e-6} {2e-6 0.99e-6}} 1.0e-6
} -result 0

# RAMP DATA
proc ramp_rows {text} {
    set folder [scratch]
    set path [file join $folder ramp.txt]
    try {
        set channel [open $path w]
        puts $channel "time i(vref)\n$text"
        close $channel
        return [startup::rows $path 2]
    } finally {
        file delete -force $folder
    }
}

test startup-18 {ramp data reads as rows of numbers} -body {
    ramp_rows " 0.0e+00  1.2e-30\n 5.0e-08  4.1e-08"
} -result {{0.0e+00 1.2e-30} {5.0e-08 4.1e-08}}

test startup-19 {a ramp line without its last column fails} -body {
    ramp_rows " 0.0e+00  1.2e-30\n 5.0e-08"
} -returnCodes error -match glob -result {unparsed ramp data in *ramp.txt:  5.0e-08}

test startup-20 {a ramp line with a garbled value fails} -body {
    ramp_rows " 0.0e+00  1.2e-30\n 5.0e-08  nan"
} -returnCodes error -match glob -result {unparsed ramp data in *ramp.txt:  5.0e-08  nan}

test startup-28 {a ramp line with a column too many fails} -body {
    ramp_rows " 0.0e+00  1.2e-30\n 5.0e-08  4.1e-08  0.9"
} -returnCodes error -match glob -result {unparsed ramp data in *ramp.txt:  5.0e-08  4.1e-08  0.9}

test startup-30 {ramp data without its header line fails} -body {
    set folder [scratch]
    set path [file join $folder ramp.txt]
    try {
        set channel [open $path w]
        puts $channel " 0.0e+00  1.2e-30\n 5.0e-08  4.1e-08\n 1.0e-07  4.2e-08"
        close $channel
        startup::rows $path 2
    } finally {
        file delete -force $folder
    }
} -returnCodes error -match glob -result {no header line in *ramp.txt}

test startup-29 {ramp data of a single row fails} -body {
    ramp_rows " 0.0e+00  1.2e-30"
} -returnCodes error -match glob -result {no ramp data in *ramp.txt}

# PLANTED FAULT
# The bench runs in a copy of the project, outside the sign-off, so the
# header and the netlist are written here as the sign-off would.
set corners {tt {tt 27} ss_cold {ss -40}}

# Everything but the build and the history
proc project_copy {} {
    global root
    set folder [scratch]
    foreach entry [glob -directory $root -tails * .?*] {
        if {$entry ni {build .git ..}} {
            file copy [file join $root $entry] $folder
        }
    }
    return $folder
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Starts the bench of a built copy at a corner. changes sets or empties
# SIGNOFF_ variables.
proc bench_start {project corner {changes {}}} {
    global corners
    lassign [dict get $corners $corner] section temperature
    set folder [file join $project build startup $corner]
    file mkdir $folder
    write_text [file join $folder header.spice] [join [concat [ngspice::kit_lines $section $temperature] {{.param vdd=1.8}}] \n]
    set cells {}
    foreach cell {dvcc bias_reference biquad_passives} {
        set channel [open [file join $project build product $cell.spice]]
        append cells [read $channel] \n
        close $channel
    }
    write_text [file join $folder cells.spice] $cells
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    set settings [dict merge [dict create SIGNOFF_CORNER $corner SIGNOFF_DIR $folder \
        SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] \
        SPICE_USERINIT_DIR $folder] $changes]
    set assignments {}
    dict for {name value} $settings {
        lappend assignments $name=$value
    }
    return [open |[list env {*}$assignments tclsh [file join $project benches startup.tcl] 2>@1] r]
}

# The output of a started bench, or an error with it
proc bench_output {channel} {
    set output [read $channel]
    if {[catch {close $channel}]} {
        error $output
    }
    return $output
}

proc bench {project corner {changes {}}} {
    return [bench_output [bench_start $project $corner $changes]]
}

# The flag at each corner, the corners run at once
proc started_at {project args} {
    set channels {}
    foreach corner $args {
        dict set channels $corner [bench_start $project $corner]
    }
    set flags {}
    dict for {corner channel} $channels {
        set output [bench_output $channel]
        if {![regexp -line {^started = ([01])$} $output -> flag]} {
            error "no started flag in the bench's output at $corner: $output"
        }
        dict set flags $corner $flag
    }
    return $flags
}

set project [project_copy]

test startup-21 {the product starts at tt} -body {
    exec make -C $project netlist 2>@1
    started_at $project tt
} -result {tt 1}

# The sizer's block current less the reference's draw is the DVCC's own
test startup-37 {the product's DVCC value is the block's current less the reference's draw} -body {
    set channel [open [file join $project build product design.tcl]]
    set product [read $channel]
    close $channel
    set misses {}
    foreach corner {tt ss_cold ff_hot} {
        set values [startup::sizer_values [file join $project build product design.tcl] $corner]
        set dvcc [expr {[dict get $product reference block $corner flat] - [dict get $product reference figures $corner flat draw]}]
        lappend misses {*}[miss "DVCC at $corner" [dict get $values dvcc] $dvcc 1e-9]
    }
    return $misses
} -result {}

test startup-38 {at tt the DVCC ends the ramp within 5 % of the sizer's value} -body {
    set channel [open [file join $project build startup tt startup.txt]]
    set figures [read $channel]
    close $channel
    miss DVCC [dict get $figures dvcc] [dict get $figures sizer_dvcc] 0.05
} -result {}

test startup-22 {the bench fails without a header} -body {
    bench $project tt {SIGNOFF_HEADER {}}
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

test startup-23 {the bench fails when ngspice finds no block} -body {
    set empty [file join $project build empty.spice]
    write_text $empty "* no cells"
    bench $project tt [list SIGNOFF_NETLIST $empty]
} -returnCodes error -match glob -result {*ngspice failed on plain.sp at tt*}

test startup-24 {the patched sizer writes the reference without its start-up leg} -body {
    exec patch -p1 -d $project -i [file join $root tests cases faults no_startup_leg.patch] 2>@1
    exec make -C $project netlist 2>@1
    set channel [open [file join $project build product bias_reference.spice]]
    set text [read $channel]
    close $channel
    list [regexp -line {^Xcore_m1_1 } $text] [regexp -line {^Xstartup_} $text]
} -result {1 0}

test startup-25 {without its start-up leg the reference stays dead at tt or ss_cold} -body {
    set flags [started_at $project tt ss_cold]
    puts "without the start-up leg: $flags"
    if {0 ni [dict values $flags]} {
        return "started at both: $flags"
    }
} -result {}

file delete -force $project
cleanupTests
