package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stability.tcl]
source [file join $root tests compare.tcl]
set casesFolder [file join $root tests cases stability]
set pi [expr {acos(-1)}]

proc case {name} {
    global casesFolder
    return [file join $casesFolder $name]
}

proc grid {start decades perDecade} {
    set frequencies {}
    for {set k 0} {$k <= $decades * $perDecade} {incr k} {
        lappend frequencies [expr {$start * pow(10.0, double($k) / $perDecade)}]
    }
    return $frequencies
}

# HAND MARGINS
# The margin whose two-pole loop closes with this Q, from cos pm written as
# 2 Q^2 / (1 + sqrt(1 + 4 Q^4)), which keeps its digits at small Q
proc hand_margin {q} {
    global pi
    set cosine [expr {2 * $q * $q / (1 + sqrt(1 + 4 * $q ** 4))}]
    return [expr {acos($cosine) * 180 / $pi}]
}

proc degree_miss {label measured expected tolerance} {
    if {abs($measured - $expected) > $tolerance} {
        return [list [format "%s %.12g deg against %.12g deg" $label $measured $expected]]
    }
    return {}
}

# IMPEDANCE SWEEPS
# Z of a pole pair at fo with the given Q, lowpass (the peak lies below fo)
# or bandpass (the peak lies at fo), 2 kOhm at its reference
proc impedance {shape fo q frequency} {
    set w [expr {$frequency / $fo}]
    set denominator [list [expr {1 - $w * $w}] [expr {$w / $q}]]
    switch -- $shape {
        lowpass {set numerator {2e3 0.0}}
        bandpass {set numerator [list 0.0 [expr {2e3 * $w / $q}]]}
        pole {return [::math::complexnumbers::/ {2e3 0.0} [list 1.0 [expr {$frequency / $fo}]]]}
    }
    return [::math::complexnumbers::/ $numerator $denominator]
}

# impedance.txt on the sweep of benches/stability.sp, as ngspice writes it
# with wr_singlescale and wr_vecnames
proc impedance_folder {shape fo q} {
    set folder [scratch]
    set channel [open [file join $folder impedance.txt] w]
    puts $channel " frequency v(vo3) v(vo3)"
    foreach frequency [grid 1e6 3 100] {
        puts $channel [format " %.15e %.15e %.15e" $frequency {*}[impedance $shape $fo $q $frequency]]
    }
    close $channel
    return $folder
}

# PEAK
set frequencies {1e6 1e7 1e8 1e9 1e10}

# The real parts alone would pick 4.5 over |3 + 4j| = 5 and |-5j| = 5
test stability-peak-before {the greatest |Z| before a second, smaller peak is taken} -body {
    stability::peak $frequencies {{0.5 0.0} {3.0 4.0} {1.0 1.0} {4.5 0.0} {0.2 0.0}}
} -result 1

test stability-peak-after {the greatest |Z| after a second, smaller peak is taken} -body {
    stability::peak $frequencies {{0.5 0.0} {4.5 0.0} {1.0 1.0} {0.0 -5.0} {0.2 0.0}}
} -result 3

foreach {label values} {
    first {{5.0 0.0} {1.0 0.0} {2.0 0.0} {1.0 0.0} {0.5 0.0}}
    last {{0.5 0.0} {1.0 0.0} {2.0 0.0} {1.0 0.0} {0.0 5.0}}
    zero {{0.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}}
} {
    test stability-peak-$label "an impedance whose greatest |Z| is at the $label point fails" -body {
        stability::peak $frequencies $values
    } -returnCodes error -result {the impedance has no peak inside the sweep from 1e+06 to 1e+10 Hz}
}

# MARGIN
# Q = sqrt(cos pm) / sin pm gives sqrt(2/3) at 60 degrees and 2^(1/4) at
# 45, and cos pm = sqrt(2) - 1 at Q = 1/sqrt(2), (sqrt(5) - 1) / 2 at Q = 1.
foreach {label q margin} [list \
    60 [expr {sqrt(2.0 / 3)}] 60.0 \
    45 [expr {2 ** 0.25}] 45.0 \
    butterworth [expr {sqrt(0.5)}] [expr {acos(sqrt(2) - 1) * 180 / $pi}] \
    unity 1.0 [expr {acos((sqrt(5) - 1) / 2) * 180 / $pi}]] {
    test stability-margin-$label "a Q of [format %.6g $q] gives [format %.6g $margin] degrees" -body {
        degree_miss margin [stability::margin_of $q] $margin 1e-9
    } -result {}
}

test stability-margin-hand {the hand form agrees at 60 and 45 degrees} -body {
    concat [degree_miss 60 [hand_margin [expr {sqrt(2.0 / 3)}]] 60.0 1e-9] \
        [degree_miss 45 [hand_margin [expr {2 ** 0.25}]] 45.0 1e-9]
} -result {}

# Just above zero, where sqrt(1 + 4 Q^4) - 1 cancels
test stability-margin-small {a Q of 0.001 gives a margin just under 90 degrees} -body {
    degree_miss margin [stability::margin_of 0.001] [hand_margin 0.001] 1e-6
} -result {}

test stability-margin-large {a Q of 100 gives a margin just over 0 degrees} -body {
    degree_miss margin [stability::margin_of 100] [hand_margin 100] 1e-9
} -result {}

foreach {label q} {zero 0 negative -0.8 garbled 0.8x empty {} nan nan hexadecimal 0x1} {
    test stability-margin-$label "a Q of '$q' fails" -body {
        stability::margin_of $q
    } -returnCodes error -result "a closed-loop Q is a positive number, not: $q"
}

# IMPEDANCE FILE
test stability-impedance-1 {impedance.txt reads as frequencies and complex Ohm} -body {
    lassign [stability::impedance [case impedance.txt]] frequencies values
    list [llength $frequencies] [lindex $values 2] [stability::peak $frequencies $values]
} -result {5 {-2.0e+02 -2.5e+03} 2}

test stability-impedance-missing {a missing impedance file fails} -body {
    stability::impedance [case no_such_impedance.txt]
} -returnCodes error -match glob -result {no sweep *no_such_impedance.txt}

test stability-impedance-column {an impedance file of v(vo2) fails} -body {
    stability::impedance [case wrong_column.txt]
} -returnCodes error -match glob -result {*wrong_column.txt holds v(vo2), not v(vo3)}

test stability-impedance-two {an impedance file of v(vo3) and v(vo1) fails} -body {
    stability::impedance [case two_columns.txt]
} -returnCodes error -match glob -result {*two_columns.txt holds v(vo3) v(vo1), not v(vo3)}

test stability-impedance-garbled {an impedance file with a garbled number fails} -body {
    stability::impedance [case garbled.txt]
} -returnCodes error -match glob -result {line 4 of *garbled.txt: '-2.5k' is not a number}

# FIGURES
# The peak must be the greatest |Z| written and lie within half a step of
# the sweep (a factor 10^(1/200)) of the analytic peak.
proc figure_misses {figures shape fo q peakFrequency} {
    set written [lmap frequency [grid 1e6 3 100] {
        ::math::complexnumbers::mod [impedance $shape $fo $q $frequency]
    }]
    set misses [concat \
        [miss fo [dict get $figures fo] $fo 1e-9] \
        [miss Q [dict get $figures q] $q 1e-9] \
        [degree_miss margin [dict get $figures margin] [hand_margin $q] 1e-9] \
        [miss peak [dict get $figures peak] [tcl::mathfunc::max {*}$written] 1e-12]]
    if {abs(log10([dict get $figures peak_frequency] / $peakFrequency)) > 0.5 / 100} {
        lappend misses [format "peak at %.6g Hz against %.6g Hz" [dict get $figures peak_frequency] $peakFrequency]
    }
    return $misses
}

test stability-figures-lowpass {a lowpass Z at 40 MHz and Q 1.5 gives its fo, Q and margin} -setup {
    set folder [impedance_folder lowpass 40e6 1.5]
} -body {
    figure_misses [stability::figures $folder] lowpass 40e6 1.5 [expr {40e6 * sqrt(1 - 1 / (2 * 1.5 ** 2))}]
} -cleanup {
    file delete -force $folder
} -result {}

test stability-figures-bandpass {a bandpass Z at 25 MHz and Q 0.6 gives its fo, Q and margin} -setup {
    set folder [impedance_folder bandpass 25e6 0.6]
} -body {
    figure_misses [stability::figures $folder] bandpass 25e6 0.6 25e6
} -cleanup {
    file delete -force $folder
} -result {}

test stability-figures-no-peak {a Z that only falls has no peak and fails} -setup {
    set folder [impedance_folder pole 20e6 1.0]
} -body {
    stability::figures $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {the impedance has no peak inside the sweep from 1e+06 to 1e+09 Hz}

test stability-figures-missing {a folder without impedance.txt fails} -setup {
    set folder [scratch]
} -body {
    stability::figures $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no sweep *impedance.txt}

# MAIN
test stability-main-1 {main prints the peak, Q and margin} -setup {
    set folder [impedance_folder bandpass 25e6 0.6]
} -body {
    stability::main $folder
} -cleanup {
    file delete -force $folder
} -match regexp -output {^z_peak_mhz = 25\.119\nz_peak_kohm = 2\nloop_q = 0\.6\nmargin_deg = 71\.18\n$}

# SCRIPT
test stability-script "run as a script, the bench prints the figures of SIGNOFF_DIR" -setup {
    set folder [impedance_folder bandpass 25e6 0.6]
} -body {
    lassign [bench_script stability SIGNOFF_DIR=$folder] status output
    list $status [lmap line [split $output \n] {lindex $line 0}]
} -cleanup {
    file delete -force $folder
} -result {0 {z_peak_mhz z_peak_kohm loop_q margin_deg}}

test stability-script-unset "run as a script without SIGNOFF_DIR, the bench fails" -body {
    bench_script stability -u SIGNOFF_DIR
} -result {1 {stability: SIGNOFF_DIR is not set}}

test stability-script-empty "run as a script on an empty folder, the bench fails" -setup {
    set folder [scratch]
} -body {
    bench_script stability SIGNOFF_DIR=$folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {stability: no sweep *impedance.txt}}

cleanupTests
