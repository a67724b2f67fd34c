package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rt.tcl]
source [file join $root tests compare.tcl]
set casesFolder [file join $root tests cases rt_bench]
set rewrittenNetlist [file join $casesFolder rewritten.spice]

proc header {path section temperature {library ""}} {
    return [bench::write_text $path [join [concat [ngspice::kit_lines $section $temperature $library] \
        [list ".param vdd=1.8"]] \n]]
}

# HAND VALUES
# The R unit (w 5.73 um, l 14.095 um) with its body flat, as ngspice reads
# it, and the heads on their own law from tnom 25 C.
proc flat_unit {section celsius} {
    lassign [dict get {tt {2000.0 1.0} ll {1700.0 0.875}} $section] sheet headScale
    set body [expr {$sheet * (14.095 - 0.0592) / (5.73 - 0.056)}]
    set delta [expr {$celsius - 25.0}]
    set head [expr {188.2 / (5.73 - 0.056 + 1.41) * $headScale * (1 - 4.3e-4 * $delta - 1.3e-5 * $delta * $delta)}]
    return [expr {$body + 2 * $head}]
}

# RUNS
# The product point is sized into a folder of its own and its four netlists
# are joined into one file, as the bench receives it. The bench then runs at
# tt and at ll, both at 125 C.
set work [scratch]
set product [file join $work product]
set netlist [file join $work dvcc_biquad_flat.spice]
set simulated 0
set setupError ""

proc corner_runs {} {
    global root product netlist work design figures
    # status 2 names the unmet x_port rule
    if {[catch {exec tclsh [file join $root sizer size.tcl] -fo 318.3e3 -q 1 -type e -out $product 2>@1} output options]
            && [lindex [dict get $options -errorcode] 2] != 2} {
        error "the sizer failed: $output"
    }
    set design [bench::read_text [file join $product design.tcl] design]
    bench::write_text $netlist [join [lmap name {dvcc bias_reference biquad_passives dvcc_biquad} {
        bench::read_text [file join $product $name.spice] netlist
    }] \n]
    set figures {}
    foreach section {tt ll} {
        set path [header [file join $work ${section}_hot.spice] $section 125]
        dict set figures $section [rt_bench::run [file join $work ${section}_hot] $path $netlist 125]
    }
}

proc setup_ok {} {
    global setupError simulated
    if {!$simulated} {
        set simulated 1
        if {[catch corner_runs message]} {
            set setupError $message
        }
    }
    if {$setupError ne ""} {
        error "the corner runs did not run: $setupError"
    }
}

# HOT CURRENT AND FO
proc corner_misses {section} {
    global design figures
    setup_ok
    set predicted [dict get $design predicted ${section}_hot]
    concat \
        [miss "idd (uA) at $section, 125 C" [dict get $figures $section idd] [expr {1e6 * [dict get $predicted current]}] 0.03] \
        [miss "fo (Hz) at $section, 125 C" [dict get $figures $section fo] [dict get $predicted fo] 0.02]
}

test rt-bench-tt-hot {current within 3 % and fo within 2 % of the sizer at tt and 125 C} -body {
    corner_misses tt
} -result {}

test rt-bench-ll-hot {current within 3 % and fo within 2 % of the sizer at ll and 125 C} -body {
    corner_misses ll
} -result {}

test rt-bench-ll-hot-limit {the current at ll and 125 C stays below 40 uA} -body {
    setup_ok
    set current [dict get $figures ll idd]
    if {$current >= 40} {
        return [format "idd %.4g uA at ll, 125 C" $current]
    }
} -result {}

# OLDER MODEL SET
# The lone R unit runs before the block, so the refused run leaves no ac or
# supply folder behind.
test rt-bench-older-set {a header with the kit's older model set is refused before any block deck} -body {
    setup_ok
    set older [file join $env(PDK_ROOT) $env(PDK) libs.tech ngspice sky130.lib.spice]
    set folder [file join $work older]
    set path [header [file join $work older.spice] tt 125 $older]
    set problems {}
    if {![catch {rt_bench::run $folder $path $netlist 125} message]} {
        lappend problems "the run passed"
    } elseif {![string match {the lone R unit reads * ohm at tt and 125 C where the flat body gives *, so the R(T) rewrite would apply a second body law} $message]} {
        lappend problems "failed otherwise: $message"
    }
    foreach deck {ac supply} {
        if {[file exists [file join $folder $deck]]} {
            lappend problems "the $deck deck ran"
        }
    }
    set problems
} -result {}

# LONE READING
foreach celsius {125 -40} {
    foreach {name factor} {high 1.0049 low 0.9951} {
        test rt-bench-reading-inside-$name$celsius "a reading $factor times the flat unit at tt, $celsius C passes" -body {
            set flat [flat_unit tt $celsius]
            miss "flat unit" [rt::judge_reading [expr {$flat * $factor}] tt $celsius] $flat 1e-9
        } -result {}
    }
    foreach {name factor} {high 1.0051 low 0.9949} {
        test rt-bench-reading-outside-$name$celsius "a reading $factor times the flat unit at tt, $celsius C fails" -body {
            rt::judge_reading [expr {[flat_unit tt $celsius] * $factor}] tt $celsius
        } -returnCodes error -match glob -result "the lone R unit reads * ohm at tt and $celsius C where the flat body gives *, so the R(T) rewrite would apply a second body law"
    }
}

test rt-bench-reading-ll {the flat unit at ll and 125 C is the hand value} -body {
    set flat [flat_unit ll 125]
    miss "flat unit" [rt::judge_reading $flat ll 125] $flat 1e-9
} -result {}

foreach {name reading} {text abc empty {} nan nan zero 0 negative -4991.4} {
    test rt-bench-reading-$name "a reading of '$reading' fails" -body {
        rt::judge_reading $reading tt 125
    } -returnCodes error -result "the lone R unit reads no resistance: $reading"
}

test rt-bench-reading-section {an unknown section fails} -body {
    rt::judge_reading 4991.4 nokit 125
} -returnCodes error -result {unknown kit section nokit, the sections are tt, ss, ff, sf, fs, ll, hl, lh, hh}

# BAD INPUT
set typicalHeader [header [file join $work typical_hot.spice] tt 125]

test rt-bench-rewritten {a netlist that is already rewritten is refused before any block deck} -body {
    set folder [file join $work rewritten]
    list [catch {rt_bench::run $folder $typicalHeader $rewrittenNetlist 125} message] $message \
        [file exists [file join $folder ac]]
} -result {1 {the text is already rewritten to R(T)} 0}

# Each is refused before any deck runs
foreach {name netlistName temperature message} {
    included included.spice 125 {the netlist reads another file, whose resistors would pass unseen: .include "biquad_passives.spice"}
    no-resistor no_resistor.spice 125 {the netlist holds no res_xhigh_po}
    temperature unit.spice 27 {the header runs at 125 C, not 27 C}
} {
    test rt-bench-refused-$name "the bench refuses: $message" -body {
        set folder [file join $work refused_$name]
        list [catch {rt_bench::run $folder $typicalHeader [file join $casesFolder $netlistName] $temperature} message] \
            $message [file exists [file join $folder lone]]
    } -result [list 1 $message 0]
}

foreach {name lines message} {
    none {} {the header holds 0 .temp lines, not one}
    two {".temp 27" ".temp 125"} {the header holds 2 .temp lines, not one}
    text {".temp hot"} {the header's temperature is not a number: hot}
} {
    test rt-bench-header-temperature-$name "a header with $name .temp fails" -body {
        bench::temperature [join [concat {"* header"} $lines] \n]
    } -returnCodes error -result $message
}

test rt-bench-header-temperature-one {the header's one .temp line is read} -body {
    bench::temperature [join [ngspice::kit_lines tt -40] \n]
} -result -40

# COMMAND
# Every SIGNOFF_ variable of the bench is cleared first, so that the caller's
# environment cannot set one.
proc command {settings} {
    global root
    set cleared {}
    foreach name {DIR HEADER NETLIST TEMP} {
        lappend cleared -u SIGNOFF_$name
    }
    set assignments {}
    dict for {name value} $settings {
        lappend assignments SIGNOFF_$name=$value
    }
    set status 0
    if {[catch {exec env {*}$cleared {*}$assignments tclsh [file join $root benches rt.tcl] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "tclsh benches/rt.tcl did not run: $output"
        }
        set status [lindex $code 2]
        set output [regsub {\n?child process exited abnormally$} $output {}]
    }
    return [list $status [string trim $output]]
}

set settings [dict create DIR [file join $work command] HEADER $typicalHeader NETLIST $rewrittenNetlist TEMP 125]

foreach name {DIR HEADER NETLIST TEMP} {
    test rt-bench-unset-[string tolower $name] "the command fails without SIGNOFF_$name" -body {
        command [dict remove $settings $name]
    } -result [list 1 "rt: SIGNOFF_$name is not set"]
}

test rt-bench-empty-temp {the command fails with an empty SIGNOFF_TEMP} -body {
    command [dict replace $settings TEMP ""]
} -result {1 {rt: SIGNOFF_TEMP is not set}}

set missingHeader [file join $casesFolder no_such_header.spice]
test rt-bench-missing-header {the command fails on a missing header} -body {
    command [dict replace $settings HEADER $missingHeader]
} -result [list 1 "rt: no header at $missingHeader"]

set missingNetlist [file join $casesFolder no_such_netlist.spice]
test rt-bench-missing-netlist {the command fails on a missing netlist} -body {
    command [dict replace $settings NETLIST $missingNetlist]
} -result [list 1 "rt: no netlist at $missingNetlist"]

# SUMMARY
if {$simulated && [catch {
    setup_ok
    foreach section {tt ll} {
        set measured [dict get $figures $section]
        set predicted [dict get $design predicted ${section}_hot]
        puts [format "rt bench at %s, 125 C: idd %.3f uA against the sizer's %.3f, fo %.3f kHz against %.3f, Q %.4f, notch %.2f dB" \
            $section [dict get $measured idd] [expr {1e6 * [dict get $predicted current]}] \
            [expr {[dict get $measured fo] / 1e3}] [expr {[dict get $predicted fo] / 1e3}] \
            [dict get $measured q] [dict get $measured notch]]
    }
} message]} {
    puts "no summary of the corner runs: $message"
}

file delete -force $work
cleanupTests
