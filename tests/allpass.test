package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches allpass.tcl]
source [file join $root tests compare.tcl]
set pi [expr {acos(-1)}]

proc grid {start decades perDecade} {
    set frequencies {}
    for {set k 0} {$k <= $decades * $perDecade} {incr k} {
        lappend frequencies [expr {$start * pow(10.0, double($k) / $perDecade)}]
    }
    return $frequencies
}

proc complex_miss {label measured expected tolerance} {
    set error [::math::complexnumbers::mod [::math::complexnumbers::- $measured $expected]]
    set size [::math::complexnumbers::mod $expected]
    if {$error > $tolerance * $size} {
        return [list [format "%s {%s} against {%s}, off by %.3g of its size" $label $measured $expected [expr {$error / $size}]]]
    }
    return {}
}

proc degree_miss {label measured expected tolerance} {
    if {abs($measured - $expected) > $tolerance} {
        return [list [format "%s %.12g deg against %.12g deg" $label $measured $expected]]
    }
    return {}
}

# RESPONSES
# (1 - s/(wo Q) + s^2/wo^2) / (1 + s/(wo Q) + s^2/wo^2) and the lowpass and
# highpass of the same pair, at s / wo
proc allpass_value {fo q frequency} {
    set w [expr {double($frequency) / $fo}]
    ::math::complexnumbers::/ [list [expr {1 - $w * $w}] [expr {-$w / $q}]] [list [expr {1 - $w * $w}] [expr {$w / $q}]]
}

# The phase that the allpass runs through from 0 at DC, in degrees
proc allpass_phase {fo q frequency} {
    global pi
    set w [expr {double($frequency) / $fo}]
    return [expr {-2 * atan2($w / $q, 1 - $w * $w) * 180 / $pi}]
}

# Vo1 an inverting allpass, Vo2 a lowpass and Vo3 a highpass of the same
# pair. Each gain is real, because the pole-pair fit takes real coefficients.
proc outputs {fo q frequency} {
    set w [expr {double($frequency) / $fo}]
    set denominator [list [expr {1 - $w * $w}] [expr {$w / $q}]]
    list [::math::complexnumbers::* {-1.5 0.0} [allpass_value $fo $q $frequency]] \
        [::math::complexnumbers::/ {0.8 0.0} $denominator] \
        [::math::complexnumbers::/ [list [expr {-$w * $w}] 0.0] $denominator]
}

proc allpass_points {fo q frequencies} {
    set points {}
    foreach frequency $frequencies {
        lappend points $frequency [allpass_value $fo $q $frequency]
    }
    return $points
}

# WRDATA FILES
# wide.txt, dense.txt and passband.txt on the sweeps of benches/allpass.sp,
# as ngspice writes them with wr_singlescale and wr_vecnames
proc write_sweep {path frequencies fo q} {
    set channel [open $path w]
    puts $channel " frequency v(vo1) v(vo1) v(vo2) v(vo2) v(vo3) v(vo3)"
    foreach frequency $frequencies {
        set line [format " %.15e" $frequency]
        foreach value [outputs $fo $q $frequency] {
            append line [format " %.15e %.15e" {*}$value]
        }
        puts $channel $line
    }
    close $channel
}

proc allpass_folder {fo q} {
    set folder [scratch]
    write_sweep [file join $folder wide.txt] [grid 1e4 3 50] $fo $q
    write_sweep [file join $folder dense.txt] [grid 1e5 1 1000] $fo $q
    write_sweep [file join $folder passband.txt] 100.0 $fo $q
    return $folder
}

# FLATNESS
# The band runs from 10 kHz to 1 MHz around 100 kHz
set fo 1e5
set low [expr {$fo / 10.0}]
set high [expr {$fo * 10.0}]

test allpass-flatness-greatest-first {the greatest gain before the least gives their difference} -body {
    set points [list 1e3 {1.0 0.0} 2e4 {0.0 1.2} 1e5 {-1.0 0.0} 3e5 {0.54 -0.72} 2e6 {1.0 0.0}]
    miss flatness [allpass::flatness $points $fo] [expr {20 * log10(1.2 / 0.9)}] 1e-9
} -result {}

test allpass-flatness-least-first {the least gain before the greatest gives their difference} -body {
    set points [list 1e3 {1.0 0.0} 2e4 {0.0 -0.9} 1e5 {-1.0 0.0} 3e5 {0.72 0.96} 2e6 {1.0 0.0}]
    miss flatness [allpass::flatness $points $fo] [expr {20 * log10(1.2 / 0.9)}] 1e-9
} -result {}

# Points 1 ppm outside the band carry a gain of 100, and the band itself
# spans 1 to 1.1.
test allpass-flatness-outside {a large gain just outside the band is not taken} -body {
    set points [list [expr {$low * (1 - 1e-6)}] {100.0 0.0} $low {1.0 0.0} $fo {0.0 1.1} \
        $high {1.0 0.0} [expr {$high * (1 + 1e-6)}] {0.0 100.0}]
    miss flatness [allpass::flatness $points $fo] [expr {20 * log10(1.1)}] 1e-9
} -result {}

test allpass-flatness-edges {points exactly at fo / 10 and 10 fo are taken} -body {
    set points [list [expr {$low / 2}] {1.0 0.0} $low {0.0 0.9} $fo {1.0 0.0} $high {-1.2 0.0} [expr {$high * 2}] {1.0 0.0}]
    miss flatness [allpass::flatness $points $fo] [expr {20 * log10(1.2 / 0.9)}] 1e-9
} -result {}

foreach {label frequency} [list low [expr {$low * (1 + 1e-6)}] high [expr {$high * (1 - 1e-6)}]] {
    test allpass-flatness-inside-$label "a large gain just inside the $label end is taken" -body {
        set points [lsort -real -stride 2 [list $low {1.0 0.0} $fo {0.0 1.1} $high {1.0 0.0} $frequency {100.0 0.0}]]
        miss flatness [allpass::flatness $points $fo] 40.0 1e-9
    } -result {}
}

foreach {label points} [list \
    low [list [expr {$low * (1 + 1e-6)}] {1.0 0.0} $fo {1.0 0.0} [expr {$high * 2}] {1.0 0.0}] \
    high [list [expr {$low / 2}] {1.0 0.0} $fo {1.0 0.0} [expr {$high * (1 - 1e-6)}] {1.0 0.0}]] {
    test allpass-flatness-short-$label "points 1 ppm short of the $label end of the band fail" -body {
        allpass::flatness $points $fo
    } -returnCodes error -match glob -result {the sweep from * to * Hz does not span 1e+04 to 1e+06 Hz}
}

# The check holds no gain to compare here, so it must fail rather than
# give 0 dB.
test allpass-flatness-empty {points around the band but none inside fail} -body {
    allpass::flatness [list [expr {$low / 2}] {1.0 0.0} [expr {$high * 2}] {1.0 0.0}] $fo
} -returnCodes error -result {no point of the sweep lies from 10000 to 1e+06 Hz}

test allpass-flatness-zero {a zero gain inside the band fails} -body {
    allpass::flatness [list $low {1.0 0.0} $fo {0.0 0.0} $high {1.0 0.0}] $fo
} -returnCodes error -result {the gain is zero at 100000 Hz}

# PHASE
set dense [grid 1e5 1 1000]

proc wraps {points} {
    set angles [lmap {frequency value} $points {allpass::angle $value}]
    list [expr {[tcl::mathfunc::max {*}$angles] > 179}] [expr {[tcl::mathfunc::min {*}$angles] < -179}]
}

test allpass-phase-wraps {the dense sweep of an allpass wraps through +-180 degrees} -body {
    wraps [allpass_points 318.31e3 1.0 $dense]
} -result {1 1}

foreach {label centre q} {product 318.31e3 1.0 high 450.16e3 1.414 low 150e3 0.7} {
    test allpass-phase-$label "an allpass at [expr {$centre / 1e3}] kHz and Q $q is -180 degrees at fo" -body {
        degree_miss phase [allpass::phase [allpass_points $centre $q $dense] $centre] -180.0 1e-6
    } -result {}
}

test allpass-phase-on-point {an fo on a point of the sweep reads that point} -body {
    set centre [lindex $dense 500]
    degree_miss phase [allpass::phase [allpass_points $centre 1.0 $dense] $centre] -180.0 1e-9
} -result {}

# Two sections pass -180 degrees at 150 kHz and -360 degrees near 300 kHz
test allpass-phase-two-sections {a second section unwraps past -360 degrees} -body {
    set points {}
    foreach frequency $dense {
        lappend points $frequency [::math::complexnumbers::* \
            [allpass_value 150e3 0.8 $frequency] [allpass_value 300e3 1.2 $frequency]]
    }
    set misses {}
    foreach frequency {150e3 300e3 700e3} {
        set expected [expr {[allpass_phase 150e3 0.8 $frequency] + [allpass_phase 300e3 1.2 $frequency]}]
        lappend misses {*}[degree_miss "phase at $frequency" [allpass::phase $points $frequency] $expected 1e-5]
    }
    set misses
} -result {}

test allpass-phase-ends {an fo at either end of the sweep reads the end point} -body {
    set points [allpass_points 318.31e3 1.0 $dense]
    concat \
        [degree_miss first [allpass::phase $points 1e5] [allpass_phase 318.31e3 1.0 1e5] 1e-9] \
        [degree_miss last [allpass::phase $points [lindex $dense end]] [allpass_phase 318.31e3 1.0 1e6] 1e-9]
} -result {}

foreach {label frequency} [list below [expr {1e5 * (1 - 1e-6)}] above [expr {1e6 * (1 + 1e-6)}]] {
    test allpass-phase-$label "an fo 1 ppm $label the sweep fails" -body {
        allpass::phase [allpass_points 318.31e3 1.0 $dense] $frequency
    } -returnCodes error -result "[format %.6g $frequency] Hz lies outside the sweep"
}

# RESPONSE
test allpass-response-merge {the wide and dense sweeps merge in rising order, the dense band once} -setup {
    set folder [allpass_folder 318.31e3 1.0]
} -body {
    set frequencies [lmap {frequency value} [allpass::response $folder] {set frequency}]
    set rising 1
    foreach before [lrange $frequencies 0 end-1] after [lrange $frequencies 1 end] {
        if {$after <= $before} {
            set rising 0
        }
    }
    set band [llength [lmap frequency $frequencies {
        if {$frequency < 1e5 || $frequency > 1e6} continue
        set frequency
    }]]
    list [llength $frequencies] $rising $band [format %g [lindex $frequencies 0]] [format %g [lindex $frequencies end]]
} -cleanup {
    file delete -force $folder
} -result {1101 1 1001 10000 1e+07}

# Vo1 over its 100 Hz value, both read from the files
test allpass-response-values {each point is Vo1 over its 100 Hz value} -setup {
    set folder [allpass_folder 318.31e3 1.0]
} -body {
    set points [allpass::response $folder]
    set reference [allpass_value 318.31e3 1.0 100.0]
    set misses {}
    foreach index {0 49 50 600 1050 1051 1100} {
        set frequency [lindex [dict keys $points] $index]
        set expected [::math::complexnumbers::/ [allpass_value 318.31e3 1.0 $frequency] $reference]
        lappend misses {*}[complex_miss "point $index" [dict get $points $frequency] $expected 1e-12]
    }
    set misses
} -cleanup {
    file delete -force $folder
} -result {}

foreach name {wide dense passband} {
    test allpass-response-missing-$name "a folder without $name.txt fails" -setup {
        set folder [allpass_folder 318.31e3 1.0]
        file delete [file join $folder $name.txt]
    } -body {
        allpass::response $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result "no sweep *$name.txt"
}

# FIGURES
# The response is referred to Vo1 at 100 Hz, where the allpass already lags
# by 0.018 degrees, so the phase at fo reads that much above -180.
test allpass-figures-1 {an ideal allpass gives its fo and Q, no ripple and -180 degrees} -setup {
    set folder [allpass_folder 450.16e3 1.414]
} -body {
    set figures [allpass::figures $folder]
    set misses [concat \
        [miss fo [dict get $figures fo] 450.16e3 1e-6] \
        [miss Q [dict get $figures q] 1.414 1e-6] \
        [degree_miss phase [dict get $figures phase] [expr {-180.0 - [allpass_phase 450.16e3 1.414 100.0]}] 1e-5]]
    if {abs([dict get $figures flatness]) > 1e-9} {
        lappend misses "flatness [dict get $figures flatness] dB"
    }
    set misses
} -cleanup {
    file delete -force $folder
} -result {}

foreach {label centre} {high 1.2e6 low 90e3} {
    test allpass-figures-band-$label "a pair at [expr {$centre / 1e3}] kHz leaves the band unspanned and fails" -setup {
        set folder [allpass_folder $centre 1.0]
    } -body {
        allpass::figures $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {the sweep from 1e+04 to 1e+07 Hz does not span * Hz}
}

# MAIN
test allpass-main-1 {main prints fo, Q, the flatness and the phase} -setup {
    set folder [allpass_folder 450.16e3 1.414]
} -body {
    allpass::main $folder
} -cleanup {
    file delete -force $folder
} -match regexp -output {^fo_khz = 450\.16\nq = 1\.414\nflatness_db = (0|\d(\.\d+)?e-1\d)\nphase_deg = -179\.982\n$}

# SCRIPT
test allpass-script "run as a script, the bench prints the figures of SIGNOFF_DIR" -setup {
    set folder [allpass_folder 450.16e3 1.414]
} -body {
    lassign [bench_script allpass SIGNOFF_DIR=$folder] status output
    list $status [lmap line [split $output \n] {lindex $line 0}]
} -cleanup {
    file delete -force $folder
} -result {0 {fo_khz q flatness_db phase_deg}}

test allpass-script-unset "run as a script without SIGNOFF_DIR, the bench fails" -body {
    bench_script allpass -u SIGNOFF_DIR
} -result {1 {allpass: SIGNOFF_DIR is not set}}

test allpass-script-empty "run as a script on an empty folder, the bench fails" -setup {
    set folder [scratch]
} -body {
    bench_script allpass SIGNOFF_DIR=$folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {allpass: no sweep *wide.txt}}

cleanupTests
