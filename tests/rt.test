package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer ngspice.tcl]
source [file join $root tests compare.tcl]
package require rt
set casesFolder [file join $root tests cases rt]
set pairDeck [file join $casesFolder pair.sp]
set channel [open [file join $casesFolder pair.spice]]
set pairText [read $channel]
close $channel
set continuous [ngspice::library]
set older [file join [file dirname [file dirname $continuous]] ngspice sky130.lib.spice]

# HAND VALUES
# Body and heads of res_xhigh_po from the subcircuit of the continuous model
# set, the R unit at w 5.73 um and l 14.095 um, the narrow one at w 1.0 um
# and l 10 um. Both laws run from tnom 25 C. The body's tc1 is -1.47e-3 -
# 5e-7 * sheet and its tc2 2.7e-6, which gives 1.178 and 0.784 of the 27 C
# body at -40 C and 125 C at 2000 ohm per square, and 0.799 at 125 C at the
# 1700 ohm per square of ll. The heads keep tc1 = -4.3e-4 and tc2 = -1.3e-5.
set sizes {unit {5.73 14.095} narrow {1.0 10.0}}
set corners {tt {2000.0 1.0} ll {1700.0 0.875}}               ;# sheet, head scale

proc law {tc1 tc2 celsius} {
    set delta [expr {$celsius - 25.0}]
    return [expr {1 + $tc1 * $delta + $tc2 * $delta * $delta}]
}

proc body_ratio {sheet celsius} {
    set tc1 [expr {-1.47e-3 - 5e-7 * $sheet}]
    return [expr {[law $tc1 2.7e-6 $celsius] / [law $tc1 2.7e-6 27]}]
}

# Whole resistor at a temperature over its own value at 27 C, with the body
# flat (as ngspice reads the kit device) or on the card's law.
proc whole_ratio {size section celsius flat} {
    global sizes corners
    lassign [dict get $sizes $size] width length
    lassign [dict get $corners $section] sheet headScale
    set body [expr {$sheet * ($length - 0.0592) / ($width - 0.056)}]
    set head [expr {188.2 / ($width - 0.056 + 1.41) * $headScale}]
    set bodyRatio [expr {$flat ? 1.0 : [body_ratio $sheet $celsius]}]
    return [expr {($body * $bodyRatio + 2 * $head * [law -4.3e-4 -1.3e-5 $celsius])
        / ($body + 2 * $head * [law -4.3e-4 -1.3e-5 27])}]
}

# The older ngspice model set puts tc1 = -1.47e-3 and tc2 = 2.7e-6 on the
# body's instance line, where tnom is left at ngspice's 27 C.
proc older_ratio {celsius} {
    set delta [expr {$celsius - 27.0}]
    return [expr {1 - 1.47e-3 * $delta + 2.7e-6 * $delta * $delta}]
}

test rt-1 {the card's body law gives 1.178 and 0.784 at tt and 0.799 at ll, 125 C} -body {
    list [format %.3f [body_ratio 2000.0 -40]] [format %.3f [body_ratio 2000.0 125]] \
        [format %.3f [body_ratio 1700.0 125]]
} -result {1.178 0.784 0.799}

test rt-2 {the sizer's body law is the hand law} -body {
    concat \
        [miss "tt at -40 C" [passives::body_scale nom -40] [body_ratio 2000.0 -40] 1e-12] \
        [miss "ll at 125 C" [passives::body_scale low 125] [body_ratio 1700.0 125] 1e-12]
} -result {}

# RUNS
# Each run holds both resistors as placed and as rewritten to its own
# section and temperature.
set runs {tt -40 tt 27 tt 125 ll 27 ll 125}
set simulationFolder [scratch]
set jobs {}
foreach {section celsius} $runs {
    set folder [file join $simulationFolder $section$celsius]
    file mkdir $folder
    set channel [open [file join $folder rewritten.spice] w]
    puts $channel [rt::rewrite $pairText $section $celsius]
    close $channel
    lappend jobs [list $pairDeck $folder [ngspice::kit_lines $section $celsius]]
}
if {[catch {ngspice::batch $jobs 2} outputs]} {
    set simulationError $outputs
} else {
    set logs {}
    foreach {section celsius} $runs output $outputs {
        dict set logs $section$celsius $output
    }
    file delete -force $simulationFolder
}

proc pair_figure {section celsius name} {
    global logs simulationError
    if {[info exists simulationError]} {
        error $simulationError
    }
    set log [dict get $logs $section$celsius]
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![gmid::finite $value] || $value <= 0} {
        error "no $name in the pair run at $section and $celsius C"
    }
    return $value
}

# Placed and rewritten over the placed resistor at 27 C
proc ratio_misses {size section celsius} {
    set reference [pair_figure $section 27 plain_$size]
    concat \
        [miss "placed $size at $section, $celsius C" [expr {[pair_figure $section $celsius plain_$size] / $reference}] \
            [whole_ratio $size $section $celsius 1] 0.005] \
        [miss "rewritten $size at $section, $celsius C" [expr {[pair_figure $section $celsius $size] / $reference}] \
            [whole_ratio $size $section $celsius 0] 0.01]
}

# R(T) OF THE REWRITE
foreach {section celsius} {tt -40 tt 125 ll 125} {
    foreach size {unit narrow} {
        test rt-$size-$section$celsius "the $size rewritten to $section, $celsius C follows the card, the placed one stays flat" -body {
            ratio_misses $size $section $celsius
        } -result {}
    }
}

test rt-3 {a rewrite to 27 C leaves the text and the value alone} -body {
    concat \
        [expr {[rt::rewrite $pairText tt 27] eq $pairText ? {} : "the text changed"}] \
        [miss unit [pair_figure tt 27 unit] [pair_figure tt 27 plain_unit] 1e-6] \
        [miss narrow [pair_figure tt 27 narrow] [pair_figure tt 27 plain_narrow] 1e-6]
} -result {}

# FLAT CHECK
test rt-flat-1 {the continuous model set reads flat} -body {
    set ratios [rt::check_flat $continuous 2]
    concat \
        [miss "R(-40 C) over R(27 C)" [dict get $ratios -40] [whole_ratio unit tt -40 1] 0.005] \
        [miss "R(125 C) over R(27 C)" [dict get $ratios 125] [whole_ratio unit tt 125 1] 0.005]
} -result {}

test rt-flat-2 {the older ngspice model set is refused with the ratios it read} -body {
    if {![catch {rt::check_flat $older 2} message]} {
        error "the older model set passed the flat check"
    }
    set misses {}
    foreach celsius {-40 125} {
        if {![regexp "R\\($celsius C\\) over R\\(27 C\\) reads (\\S+) " $message -> ratio]} {
            lappend misses "no ratio at $celsius C in: $message"
            continue
        }
        lappend misses {*}[miss "R($celsius C) over R(27 C)" $ratio [older_ratio $celsius] 0.005]
    }
    set misses
} -result {}

# Around the 0.5 % limit, on the flat ratios of the R unit at tt
foreach {name celsius factor code} {
    inside-high -40 1.0049 0 outside-high -40 1.0051 1 inside-low 125 0.9951 0 outside-low 125 0.9949 1
} {
    test rt-flat-judge-$name "a ratio $factor times the flat one at $celsius C" -body {
        set flat [whole_ratio unit tt $celsius 1]
        catch {rt::judge lib.spice [dict create 27 1.0 $celsius [expr {$flat * $factor}]] \
            [dict create 27 1.0 $celsius $flat]}
    } -result $code
}

test rt-flat-3 {a missing model set fails} -body {
    rt::check_flat [file join $casesFolder no_such.lib.spice]
} -returnCodes error -match glob -result {no kit library at *no_such.lib.spice}

# The failed check keeps its folder for the logs, which the test removes.
test rt-flat-4 {a model set that stops ngspice fails} -body {
    list [catch {rt::check_flat [file join $casesFolder no_resistor.lib.spice] 2} message] \
        [string match {the flat check of *no_resistor.lib.spice did not run: ngspice failed on flat.sp: *unknown subckt*} $message]
} -cleanup {
    if {[regexp {\(see (\S+)/t-40/flat\.log\)} $message -> folder]} {
        file delete -force $folder
    }
} -result {1 1}

# APPLY
# A stand-in check counts the calls, so that no run is needed.
proc with_check {result script} {
    global calls
    set calls 0
    set rt::checked {}
    rename rt::check_flat rt::kit_check_flat
    proc rt::check_flat {library {workers 0}} "incr ::calls\n$result"
    try {
        uplevel 1 $script
    } finally {
        rename rt::check_flat {}
        rename rt::kit_check_flat rt::check_flat
        set rt::checked {}
    }
}

test rt-apply-1 {apply checks a model set once and rewrites} -body {
    with_check {return {}} {
        set first [rt::apply $pairText tt 125 $continuous]
        set second [rt::apply $pairText ll -40 $continuous]
    }
    list $calls [expr {$first eq [rt::rewrite $pairText tt 125]}] [expr {$second eq [rt::rewrite $pairText ll -40]}]
} -result {1 1 1}

test rt-apply-2 {apply passes a refusal on and checks again next time} -body {
    with_check {error refused} {
        set codes [list [catch {rt::apply $pairText tt 125 $older}] [catch {rt::apply $pairText tt 125 $older}]]
    }
    list $calls {*}$codes
} -result {2 1 1}

test rt-apply-3 {apply refuses a bad line before any check} -body {
    with_check {return {}} {
        set code [catch {rt::apply "title\n[string map {w=1.0 {}} $pairText]" tt 125 $continuous}]
    }
    list $calls $code
} -result {0 1}

# BAD INPUT
set line "XR1 r1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095"

test rt-bad-1 {a resistor with a length that is not a number fails} -body {
    rt::rewrite "title\n[string map {l=14.095 l=abc} $line]" tt 125
} -returnCodes error -result {no numeric l at line 2: XR1 r1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=abc}

test rt-bad-2 {a resistor without w fails} -body {
    rt::rewrite "title\n[string map {w=5.73 {}} $line]" tt 125
} -returnCodes error -result {no numeric w at line 2: XR1 r1 0 0 sky130_fd_pr__res_xhigh_po  l=14.095}

test rt-bad-3 {a resistor with m=2 fails} -body {
    rt::rewrite "title\n$line m=2" tt 125
} -returnCodes error -result {m=2 instead of 1 at line 2: XR1 r1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095 m=2}

test rt-bad-4 {a continuation after a resistor fails} -body {
    rt::rewrite "title\n$line\n+ mult=1" tt 125
} -returnCodes error -result {continuation at line 3 of the sky130_fd_pr__res_xhigh_po at line 2: XR1 r1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095}

test rt-bad-5 {a resistor with too few nodes fails} -body {
    rt::rewrite "title\nXR1 r1 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095" tt 125
} -returnCodes error -result {unparsed sky130_fd_pr__res_xhigh_po at line 2: XR1 r1 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095}

test rt-bad-6 {a fixed-width wrapper of the kit fails} -body {
    rt::rewrite "title\nXR1 r1 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=14.095" tt 125
} -returnCodes error -match glob -result {sky130_fd_pr__res_xhigh_po_5p73 at line 2: *}

test rt-bad-7 {a section that is not a kit section fails on the line} -body {
    rt::rewrite "title\n$line" nokit 125
} -returnCodes error -result {unknown kit section nokit, the sections are tt, ss, ff, sf, fs, ll, hl, lh, hh, at line 2: XR1 r1 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=14.095}

test rt-bad-8 {a section that is not a kit section fails without a resistor too} -body {
    rt::rewrite "title\n.end" nokit 125
} -returnCodes error -result {unknown kit section nokit, the sections are tt, ss, ff, sf, fs, ll, hl, lh, hh}

test rt-bad-9 {a temperature that is not a number fails} -body {
    rt::rewrite "title\n$line" tt hot
} -returnCodes error -result {a temperature is a number of degrees C, not: hot}

test rt-twice-1 {a rewritten text is refused, so the law is not applied twice} -body {
    rt::rewrite [rt::rewrite "title\n$line" tt 125] ll 125
} -returnCodes error -result {the text is already rewritten to R(T)}

test rt-twice-2 {a text at 27 C has no marker and can be rewritten} -body {
    set once [rt::rewrite "title\n$line" tt 27]
    list [expr {$once eq "title\n$line"}] [regexp {l=11\.0} [rt::rewrite $once tt 125]]
} -result {1 1}

test rt-twice-3 {a text rewritten to a cold corner is refused too} -body {
    rt::rewrite [rt::rewrite "title\n$line" tt -40] tt 125
} -returnCodes error -result {the text is already rewritten to R(T)}

# LINES OF THE REWRITE
# Only the body scales, 14.095 less the kit's 0.0592 um of length shrink.
set hotLength [expr {0.0592 + (14.095 - 0.0592) * [body_ratio 2000.0 125]}]

test rt-line-1 {a rewrite to 27 C leaves a commented line with spaced parameters as written} -body {
    set text "title\nXR1 r1 0 0 sky130_fd_pr__res_xhigh_po w = 5.73 l = 14.095 ; R unit"
    expr {[rt::rewrite $text tt 27] eq $text}
} -result 1

test rt-line-2 {the rewritten length scales the body alone} -body {
    regexp {\sl=(\S+)} [rt::rewrite "title\n$line" tt 125] -> length
    miss length $length $hotLength 1e-6
} -result {}

test rt-line-3 {a length written as L= is rewritten too} -body {
    regexp -nocase {\sl=(\S+)} [rt::rewrite "title\n[string map {w= W= l= L=} $line]" tt 125] -> length
    miss length $length $hotLength 1e-6
} -result {}

cleanupTests
