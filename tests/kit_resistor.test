package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer ngspice.tcl]
source [file join $root tests compare.tcl]
set casesFolder [file join $root tests cases]
set operatingDeck [file join $casesFolder kit_resistor_op.sp]
set noiseDeck [file join $casesFolder kit_resistor_noise.sp]

# HAND VALUES
# Body and heads of sky130_fd_pr__res_xhigh_po at w = 0.69 um and l = 10 um,
# from the subcircuit of the kit's continuous model set at 2000 ohm per square.
set width 0.69
set length 10.0
set sheet 2000.0
set boltzmann 1.380649e-23
set head [expr {188.2 / ($width - 0.056 + 1.41)}]
set body [expr {$sheet * ($length - 0.0592) / ($width - 0.056)}]

# RUNS
proc thermal_density {resistance celsius} {
    global boltzmann
    return [expr {sqrt(4 * $boltzmann * ($celsius + 273.15) * $resistance)}]
}

# RESISTANCE AT 27 C
test kit-resistor-1 {the kit resistor reads its hand value at tt and 27 C} -body {
    miss resistance [kit_figure $operatingDeck tt 27 resistance] [expr {$body + 2 * $head}] 0.005
} -result {}

# The low corner scales the sheet by 1700/2000 and the heads by 0.875.
test kit-resistor-2 {the low-resistor corner reads 0.850 of typical} -body {
    set typical [kit_figure $operatingDeck tt 27 resistance]
    set low [kit_figure $operatingDeck ll 27 resistance]
    set expected [expr {($body * 0.85 + 2 * $head * 0.875) / ($body + 2 * $head)}]
    miss "low over typical" [expr {$low / $typical}] $expected 0.002
} -result {}

# TEMPERATURE
# The premise of the pending row kit:res_xhigh_po_tc. The card's tc1 and tc2
# would give 1.178 and 0.784 of the 27 C value. When this test fails, ngspice
# applies them, and the row and bench rt need a second look.
test kit-resistor-3 {the kit resistor reads flat from -40 C to 125 C} -body {
    set reference [kit_figure $operatingDeck tt 27 resistance]
    concat \
        [miss "R(-40 C) over R(27 C)" [expr {[kit_figure $operatingDeck tt -40 resistance] / $reference}] 1.0 0.005] \
        [miss "R(125 C) over R(27 C)" [expr {[kit_figure $operatingDeck tt 125 resistance] / $reference}] 1.0 0.005]
} -result {}

# NOISE
# Only the two heads are plain resistors. The body's value is an expression in
# v(t1,t2), and ngspice gives such a resistor no noise unless its instance sets
# noisy=1, so the noise bench has to add the body's 4kT/R itself.
test kit-resistor-4 {only the heads of the kit resistor are noisy} -body {
    set density [kit_figure $noiseDeck tt 27 density]
    set misses [miss "density" $density [thermal_density [expr {2 * $head}] 27] 0.02]
    if {$density > 0.1 * [thermal_density [expr {$body + 2 * $head}] 27]} {
        lappend misses "density $density is above a tenth of the whole resistor's"
    }
    set misses
} -result {}

# BAD INPUT
test kit-resistor-5 {a run that prints no figure fails} -body {
    kit_figure $operatingDeck tt 27 capacitance
} -returnCodes error -result {no capacitance in the ngspice output of kit_resistor_op.sp}

test kit-resistor-6 {an unknown corner fails} -body {
    kit_figure $operatingDeck nocorner 27 resistance
} -returnCodes error -match glob -result {ngspice failed on kit_resistor_op.sp at nocorner, 27 C*}

test kit-resistor-7 {a missing deck fails} -body {
    kit_figure [file join $casesFolder no_such_deck.sp] tt 27 resistance
} -returnCodes error -match glob -result {no deck at *no_such_deck.sp}

# BODY NOISE
# The R unit at w = 5.73 um and l = 14.095 um.
set unitHead [expr {188.2 / (5.73 - 0.056 + 1.41)}]
set unitBody [expr {$sheet * (14.095 - 0.0592) / (5.73 - 0.056)}]
set unitNoiseDeck [file join $casesFolder kit_resistor_unit_noise.sp]
set line "XR1 in out 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10"

# Body and heads by hand. The body stays flat, the heads follow tc1 = -4.3e-4
# and tc2 = -1.3e-5 from 25 C, and ll scales the sheet by 0.85 and the heads
# by 0.875.
proc whole {body head section celsius} {
    set delta [expr {$celsius - 25.0}]
    set head [expr {$head * (1 - 4.3e-4 * $delta - 1.3e-5 * $delta * $delta)}]
    if {$section eq "ll"} {
        set body [expr {$body * 0.85}]
        set head [expr {$head * 0.875}]
    }
    return [expr {$body + 2 * $head}]
}

proc noisy_run {deck section temperature name} {
    set folder [scratch]
    set copy [file join $folder [file tail $deck]]
    try {
        set channel [open $deck]
        set text [read $channel]
        close $channel
        set channel [open $copy w]
        puts -nonewline $channel [ngspice::body_noise $text $section]
        close $channel
        return [kit_figure $copy $section $temperature $name]
    } finally {
        file delete -force $folder
    }
}

proc whole_misses {deck body head} {
    set misses {}
    foreach {section celsius} {tt 27 tt 125 ll 27} {
        set density [noisy_run $deck $section $celsius density]
        set expected [thermal_density [whole $body $head $section $celsius] $celsius]
        lappend misses {*}[miss "density at $section, $celsius C" $density $expected 0.05]
    }
    return $misses
}

test kit-resistor-8 {with its body source the w 0.69 resistor reads its whole 4kT/R} -body {
    whole_misses $noiseDeck $body $head
} -result {}

test kit-resistor-9 {with its body source the R unit reads its whole 4kT/R} -body {
    whole_misses $unitNoiseDeck $unitBody $unitHead
} -result {}

test kit-resistor-10 {the body source leaves the operating point alone} -body {
    miss resistance [noisy_run $operatingDeck tt 27 resistance] [kit_figure $operatingDeck tt 27 resistance] 1e-6
} -result {}

test kit-resistor-11 {a resistor inside a subcircuit gets its body source there} -body {
    set deck [file join $casesFolder kit_resistor_subckt_noise.sp]
    miss density [noisy_run $deck tt 27 density] [thermal_density [whole $body $head tt 27] 27] 0.05
} -result {}

# A clash would stop ngspice with a device that already exists, and a lost
# source would take the density down by a factor of 1.41.
test kit-resistor-12 {two resistors in one scope get a body source each} -body {
    set deck [file join $casesFolder kit_resistor_pair_noise.sp]
    miss density [noisy_run $deck tt 27 density] [thermal_density [expr {2 * [whole $body $head tt 27]}] 27] 0.05
} -result {}

test kit-resistor-13 {a text without res_xhigh_po comes back unchanged} -body {
    set text "rc\nV1 in 0 dc 0 ac 1\nR1 in out 10k\nC1 out 0 1p\n* sky130_fd_pr__res_xhigh_po\n.end\n"
    expr {[ngspice::body_noise $text tt] eq $text}
} -result 1

# BODY NOISE, BAD INPUT
test kit-resistor-14 {a resistor without w fails} -body {
    ngspice::body_noise "title\n[string map {w=0.69 {}} $line]" tt
} -returnCodes error -result {no numeric w at line 2: XR1 in out 0 sky130_fd_pr__res_xhigh_po  l=10}

test kit-resistor-15 {a resistor without l fails} -body {
    ngspice::body_noise "title\n[string map {l=10 {}} $line]" tt
} -returnCodes error -result {no numeric l at line 2: XR1 in out 0 sky130_fd_pr__res_xhigh_po w=0.69}

test kit-resistor-16 {a resistor with a parameter for w fails} -body {
    ngspice::body_noise "title\n[string map {w=0.69 {w = {width}}} $line]" tt
} -returnCodes error -result {no numeric w at line 2: XR1 in out 0 sky130_fd_pr__res_xhigh_po w = {width} l=10}

test kit-resistor-17 {a resistor with m=2 fails} -body {
    ngspice::body_noise "title\n$line m=2" tt
} -returnCodes error -result {m=2 instead of 1 at line 2: XR1 in out 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10 m=2}

test kit-resistor-18 {a resistor with mult=4 fails} -body {
    ngspice::body_noise "title\n$line mult=4" tt
} -returnCodes error -result {mult=4 instead of 1 at line 2: XR1 in out 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10 mult=4}

test kit-resistor-19 {a continuation after a resistor fails} -body {
    ngspice::body_noise "title\n$line\n+ m=1" tt
} -returnCodes error -result {continuation at line 3 of the sky130_fd_pr__res_xhigh_po at line 2: XR1 in out 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10}

test kit-resistor-20 {an unknown kit section fails} -body {
    ngspice::body_noise "title\n$line" nokit
} -returnCodes error -result {unknown kit section nokit, the sections are tt, ss, ff, sf, fs, ll, hl, lh, hh, at line 2: XR1 in out 0 sky130_fd_pr__res_xhigh_po w=0.69 l=10}

cleanupTests
