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
proc run_deck {deck corner temperature name} {
    close [file tempfile folder kit_resistor]
    file delete $folder
    try {
        set log [ngspice::run $deck $folder $corner $temperature]
    } finally {
        file delete -force $folder
    }
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]
            || ![string is double -strict $value] || $value <= 0} {
        error "no $name in the ngspice output of [file tail $deck]"
    }
    return $value
}

proc thermal_density {resistance celsius} {
    global boltzmann
    return [expr {sqrt(4 * $boltzmann * ($celsius + 273.15) * $resistance)}]
}

# RESISTANCE AT 27 C
test kit-resistor-1 {the kit resistor reads its hand value at tt and 27 C} -body {
    miss resistance [run_deck $operatingDeck tt 27 resistance] [expr {$body + 2 * $head}] 0.005
} -result {}

# The low corner scales the sheet by 1700/2000 and the heads by 0.875.
test kit-resistor-2 {the low-resistor corner reads 0.850 of typical} -body {
    set typical [run_deck $operatingDeck tt 27 resistance]
    set low [run_deck $operatingDeck ll 27 resistance]
    set expected [expr {($body * 0.85 + 2 * $head * 0.875) / ($body + 2 * $head)}]
    miss "low over typical" [expr {$low / $typical}] $expected 0.002
} -result {}

# TEMPERATURE
# The premise of the pending row kit:res_xhigh_po_tc. The card's tc1 and tc2
# would give 1.178 and 0.784 of the 27 C value. When this test fails, ngspice
# applies them, and the row and bench rt need a second look.
test kit-resistor-3 {the kit resistor reads flat from -40 C to 125 C} -body {
    set reference [run_deck $operatingDeck tt 27 resistance]
    concat \
        [miss "R(-40 C) over R(27 C)" [expr {[run_deck $operatingDeck tt -40 resistance] / $reference}] 1.0 0.005] \
        [miss "R(125 C) over R(27 C)" [expr {[run_deck $operatingDeck tt 125 resistance] / $reference}] 1.0 0.005]
} -result {}

# NOISE
# Only the two heads are plain resistors. The body's value is an expression in
# v(t1,t2), and ngspice gives such a resistor no noise unless its instance sets
# noisy=1, so the noise bench has to add the body's 4kT/R itself.
test kit-resistor-4 {only the heads of the kit resistor are noisy} -body {
    set density [run_deck $noiseDeck tt 27 density]
    set misses [miss "density" $density [thermal_density [expr {2 * $head}] 27] 0.02]
    if {$density > 0.1 * [thermal_density [expr {$body + 2 * $head}] 27]} {
        lappend misses "density $density is above a tenth of the whole resistor's"
    }
    set misses
} -result {}

# BAD INPUT
test kit-resistor-5 {a run that prints no figure fails} -body {
    run_deck $operatingDeck tt 27 capacitance
} -returnCodes error -result {no capacitance in the ngspice output of kit_resistor_op.sp}

test kit-resistor-6 {an unknown corner fails} -body {
    run_deck $operatingDeck nocorner 27 resistance
} -returnCodes error -match glob -result {ngspice failed on kit_resistor_op.sp at nocorner, 27 C*}

test kit-resistor-7 {a missing deck fails} -body {
    run_deck [file join $casesFolder no_such_deck.sp] tt 27 resistance
} -returnCodes error -match glob -result {no deck at *no_such_deck.sp}

cleanupTests
