package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
source [file join $root tests compare.tcl]
source [file join $root benches ac.tcl]

set pi [expr {acos(-1)}]

# TYPE (E) RESPONSES
# 10 kOhm and 50 pF put the pair at 318.31 kHz with Q = 1. The notch zero
# sits 0.2 % above fo, which leaves Vo1 at fo near 0.004 of its passband
# value, a notch of about 48 dB.
set fo [expr {1.0 / (2 * $pi * 10e3 * 50e-12)}]
set shift 0.002

# Vo1 notch, Vo2 lowpass and Vo3 highpass, at s / omega_o
proc type_e {centre q shift frequency} {
    set w [expr {double($frequency) / $centre}]
    set denominator [list [expr {1 - $w * $w}] [expr {$w / $q}]]
    set zero [expr {(1 + $shift) ** 2}]
    list \
        [::math::complexnumbers::/ [list [expr {$zero - $w * $w}] 0.0] $denominator] \
        [::math::complexnumbers::/ {1.0 0.0} $denominator] \
        [::math::complexnumbers::/ [list [expr {$w * $w}] 0.0] $denominator]
}

proc lowpass {centre q frequency} {
    lindex [type_e $centre $q 0 $frequency] 1
}

proc pole {corner frequency} {
    ::math::complexnumbers::/ {1.0 0.0} [list 1.0 [expr {double($frequency) / $corner}]]
}

# A lag that passes -90 degrees downwards at the first and third of three
# frequencies and upwards at the second
proc swing {crossings size frequency} {
    global pi
    set lead $size
    foreach crossing $crossings {
        set lead [expr {$lead * (1 - double($frequency) / $crossing)}]
    }
    set phase [expr {-$pi / 2 + $lead}]
    list [expr {cos($phase)}] [expr {sin($phase)}]
}

proc grid {start decades perDecade} {
    set frequencies {}
    for {set k 0} {$k <= $decades * $perDecade} {incr k} {
        lappend frequencies [expr {$start * pow(10.0, double($k) / $perDecade)}]
    }
    return $frequencies
}

set dense [grid 1e5 1 1000]

proc values {response frequencies} {
    lmap frequency $frequencies {{*}$response $frequency}
}

# WRDATA FILES
# As ngspice writes them with wr_singlescale and wr_vecnames
proc write_sweep {path frequencies response} {
    set channel [open $path w]
    puts $channel " frequency v(vo1) v(vo1) v(vo2) v(vo2) v(vo3) v(vo3)"
    foreach frequency $frequencies {
        set row [format " %.12e" $frequency]
        foreach value [{*}$response $frequency] {
            append row [format " %.12e %.12e" {*}$value]
        }
        puts $channel $row
    }
    close $channel
}

# wide.txt, dense.txt and passband.txt on the sweeps of benches/ac.sp
proc bench_folder {{response {}} {passband 100.0}} {
    global fo shift
    if {$response eq ""} {
        set response [list type_e $fo 1.0 $shift]
    }
    set folder [scratch]
    write_sweep [file join $folder wide.txt] [grid 1e4 3 50] $response
    write_sweep [file join $folder dense.txt] [grid 1e5 1 1000] $response
    write_sweep [file join $folder passband.txt] $passband $response
    return $folder
}

proc replace_line {path number text} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lset lines [expr {$number - 1}] $text
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# The notch of Vo1 at a frequency against 100 Hz, in dB
proc analytic_notch {frequency} {
    global fo shift
    set e [::math::complexnumbers::/ \
        [lindex [type_e $fo 1.0 $shift $frequency] 0] [lindex [type_e $fo 1.0 $shift 100.0] 0]]
    return [biquad::depth [::math::complexnumbers::mod $e]]
}

# Vo2 at 100 Hz already lags by a small angle, so Vo2 lags it by 90 degrees
# a little above fo, at the root w = f / fo of w^2 - t w - 1 with
# t = tan(lag) / Q.
proc analytic_quadrature {centre q} {
    lassign [lowpass $centre $q 100.0] real imaginary
    set t [expr {-$imaginary / $real / $q}]
    return [expr {$centre * ($t + sqrt($t * $t + 4)) / 2}]
}

proc complex_miss {label measured expected tolerance} {
    set error [::math::complexnumbers::mod [::math::complexnumbers::- $measured $expected]]
    set size [::math::complexnumbers::mod $expected]
    if {$error > $tolerance * $size} {
        return [list [format "%s %s against %s, off by %.3f %%" $label $measured $expected [expr {100 * $error / $size}]]]
    }
    return {}
}

proc depth_miss {label measured expected} {
    if {abs($measured - $expected) > 0.05} {
        return [list [format "%s %.3f dB against %.3f dB" $label $measured $expected]]
    }
    return {}
}

# FIGURES
test ac-figures-1 "a type (e) sweep gives fo, Q, the notch and the -90 degree point" -setup {
    set folder [bench_folder]
} -body {
    set figures [ac::figures $folder]
    set expected [::math::complexnumbers::/ \
        [lindex [type_e $fo 1.0 $shift $fo] 0] [lindex [type_e $fo 1.0 $shift 100.0] 0]]
    set quadrature [analytic_quadrature $fo 1.0]
    concat \
        [miss fo [dict get $figures fo] $fo 1e-4] \
        [miss Q [dict get $figures q] 1.0 1e-4] \
        [complex_miss e [dict get $figures e] $expected 0.005] \
        [depth_miss notch [dict get $figures notch] [analytic_notch $fo]] \
        [miss fo90 [dict get $figures fo90] $quadrature 5e-4] \
        [depth_miss notch90 [dict get $figures notch90] [analytic_notch $quadrature]]
} -cleanup {
    file delete -force $folder
} -result {}

test ac-figures-passband-near "a passband point 0.5 uHz off 100 Hz is taken" -setup {
    set folder [bench_folder {} 100.0000005]
} -body {
    depth_miss notch [dict get [ac::figures $folder] notch] [analytic_notch $fo]
} -cleanup {
    file delete -force $folder
} -result {}

foreach {label passband} {off 100.000002 low 99.999998 kilohertz 1000.0 pair {100.0 200.0}} {
    test ac-figures-passband-$label "a passband file at $passband Hz fails" -setup {
        set folder [bench_folder {} $passband]
    } -body {
        ac::figures $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -result {passband.txt holds no single point at 100 Hz}
}

foreach name {wide dense passband} {
    test ac-figures-missing-$name "a folder without $name.txt fails" -setup {
        set folder [bench_folder]
        file delete [file join $folder $name.txt]
    } -body {
        ac::figures $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result "no sweep *$name.txt"
}

foreach {label header message} {
    names " frequency v(vo1) v(vo1) v(vo2) v(vo2) v(out) v(out)"
        {*dense.txt holds v(vo1) v(vo2) v(out), not v(vo1) v(vo2) v(vo3)}
    order " frequency v(vo2) v(vo2) v(vo1) v(vo1) v(vo3) v(vo3)"
        {*dense.txt holds v(vo2) v(vo1) v(vo3), not v(vo1) v(vo2) v(vo3)}
    scale " time v(vo1) v(vo1) v(vo2) v(vo2) v(vo3) v(vo3)" {no ac header in *dense.txt: *}
    unpaired " frequency v(vo1) v(vo2) v(vo3) v(vo1) v(vo2) v(vo3)" {ac header of *dense.txt does not pair *}
} {
    test ac-figures-header-$label "a dense sweep with a header of $label fails" -setup {
        set folder [bench_folder]
        replace_line [file join $folder dense.txt] 1 $header
    } -body {
        ac::figures $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result $message
}

foreach {label row message} {
    nan " 1.0e+05 1.0e+00 nan 1.0e+00 0.0e+00 0.0e+00 0.0e+00" {line 3 of *dense.txt: 'nan' is not a number}
    unit " 1.0e+05 1.0e+00 0.0e+00 1.0e+00 0.0e+00 0.0e+00 0.0V" {line 3 of *dense.txt: '0.0V' is not a number}
    short " 1.0e+05 1.0e+00 0.0e+00 1.0e+00 0.0e+00 0.0e+00" {line 3 of *dense.txt has 6 fields, not 7}
} {
    test ac-figures-row-$label "a dense sweep with a row of $label fails" -setup {
        set folder [bench_folder]
        replace_line [file join $folder dense.txt] 3 $row
    } -body {
        ac::figures $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result $message
}

test ac-figures-fo-outside "a pair at 1.5 MHz lies outside the dense sweep and fails" -setup {
    set folder [bench_folder [list type_e 1.5e6 1.0 $shift]]
    set frequency 0
} -body {
    list [catch {ac::figures $folder} message] \
        [regexp {^(\S+) Hz lies outside the sweep from 100000 to 1e\+06 Hz$} $message -> frequency] \
        [miss fo $frequency 1.5e6 1e-4]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

# Type (e) with a single pole for Vo2
proc single_pole {frequency} {
    global fo shift
    set values [type_e $fo 1.0 $shift $frequency]
    lset values 1 [pole 1e5 $frequency]
    return $values
}

# Only the dense sweep and the passband take the single pole, so that the fit
# of the wide sweep still finds its pair.
test ac-figures-no-quadrature "a dense Vo2 that never lags 90 degrees fails" -setup {
    set folder [bench_folder]
    write_sweep [file join $folder dense.txt] [grid 1e5 1 1000] single_pole
    write_sweep [file join $folder passband.txt] 100.0 single_pole
} -body {
    ac::figures $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {Vo2 does not pass -90 degrees within the sweep}

# SWEEP
test ac-sweep-1 "a dense sweep reads as three outputs over 1001 points" -setup {
    set folder [bench_folder]
} -body {
    set data [ac::sweep [file join $folder dense.txt]]
    list [dict get $data names] [llength [dict get $data frequencies]] \
        [lmap values [dict get $data responses] {llength $values}]
} -cleanup {
    file delete -force $folder
} -result {{v(vo1) v(vo2) v(vo3)} 1001 {1001 1001 1001}}

# AT
set points {1e5 4e5 1.6e6}
set readings {{1.0 2.0} {3.0 -2.0} {5.0 0.0}}

proc rounded {value} {
    lmap part $value {expr {round($part * 1e4) / 1e4}}
}

test ac-at-1 "a point halfway in log frequency reads the mean of its neighbours" -body {
    list [rounded [ac::at $points $readings 2e5]] [rounded [ac::at $points $readings 8e5]]
} -result {{2.0 0.0} {4.0 -1.0}}

test ac-at-share "a point a quarter of the way in log frequency reads a quarter of the step" -body {
    rounded [ac::at $points $readings [expr {1e5 * sqrt(2)}]]
} -result {1.5 1.0}

test ac-at-inside "points 1 ppm inside either end read the end values" -body {
    list [rounded [ac::at $points $readings [expr {1e5 * (1 + 1e-6)}]]] \
        [rounded [ac::at $points $readings [expr {1.6e6 * (1 - 1e-6)}]]]
} -result {{1.0 2.0} {5.0 0.0}}

foreach {label title frequency} [list \
    below "1 ppm below the sweep" [expr {1e5 * (1 - 1e-6)}] \
    above "1 ppm above the sweep" [expr {1.6e6 * (1 + 1e-6)}] \
    garbled "with a suffix" 2e5x \
    nan "of nan" nan] {
    test ac-at-$label "a frequency $title fails" -body {
        ac::at $points $readings $frequency
    } -returnCodes error -result "$frequency Hz lies outside the sweep from 100000 to 1.6e+06 Hz"
}

test ac-at-ends "the first and last points of the sweep read their own values" -body {
    list [rounded [ac::at $points $readings 1e5]] [rounded [ac::at $points $readings 1.6e6]]
} -result {{1.0 2.0} {5.0 0.0}}

# RATIO
test ac-ratio-1 "a value over its passband value" -body {
    rounded [ac::ratio {0.0 1.0} {0.0 -2.0}]
} -result {-0.5 0.0}

test ac-ratio-zero "a passband value of zero fails" -body {
    ac::ratio {1.0 0.0} {0.0 0.0}
} -returnCodes error -result {Vo1 is zero in the passband}

# QUADRATURE
test ac-quadrature-1 "a lowpass lags 90 degrees at fo, inverted or not" -body {
    set values [values [list lowpass $fo 1.0] $dense]
    set inverted [lmap value $values {::math::complexnumbers::- {0.0 0.0} $value}]
    concat \
        [miss fo90 [ac::quadrature $dense $values {1.0 0.0}] $fo 5e-4] \
        [miss "inverted fo90" [ac::quadrature $dense $inverted {-1.0 0.0}] $fo 5e-4]
} -result {}

# A real pole at 5 MHz moves the point to fo / sqrt(1 + fo / (Q 5 MHz))
test ac-quadrature-pole "a real pole above the pair lowers the -90 degree point" -body {
    set values [lmap frequency $dense {
        ::math::complexnumbers::* [lowpass $fo 1.0 $frequency] [pole 5e6 $frequency]
    }]
    miss fo90 [ac::quadrature $dense $values {1.0 0.0}] [expr {$fo / sqrt(1 + $fo / 5e6)}] 5e-4
} -result {}

# The first crossing is the shallower of the two in the first sweep and the
# steeper in the second.
test ac-quadrature-first "of two -90 degree points the first is taken, steep or shallow" -body {
    set misses {}
    foreach crossings {{200e3 220e3 600e3} {250e3 580e3 600e3}} {
        set values [values [list swing $crossings 0.5] $dense]
        set wanted [lindex $crossings 0]
        lappend misses {*}[miss "fo90 of $crossings" [ac::quadrature $dense $values {1.0 0.0}] $wanted 5e-4]
    }
    set misses
} -result {}

test ac-quadrature-inside "a pair 0.1 % inside either end of the sweep is found" -body {
    concat \
        [miss low [ac::quadrature $dense [values {lowpass 100.1e3 1.0} $dense] {1.0 0.0}] 100.1e3 5e-4] \
        [miss high [ac::quadrature $dense [values {lowpass 999e3 1.0} $dense] {1.0 0.0}] 999e3 5e-4]
} -result {}

foreach {label centre} {below 99.9e3 above 1.001e6} {
    test ac-quadrature-$label "a pair 0.1 % $label the sweep is not found" -body {
        ac::quadrature $dense [values [list lowpass $centre 1.0] $dense] {1.0 0.0}
    } -returnCodes error -result {Vo2 does not pass -90 degrees within the sweep}
}

test ac-quadrature-single-pole "a single pole never lags 90 degrees" -body {
    ac::quadrature $dense [values {pole 1e5} $dense] {1.0 0.0}
} -returnCodes error -result {Vo2 does not pass -90 degrees within the sweep}

# MAIN
test ac-main-1 "main prints the five figures as name = number" -setup {
    set folder [bench_folder]
} -body {
    ac::main $folder
} -cleanup {
    file delete -force $folder
} -match regexp -output {^fo_khz = 318\.3\d*\nq = (1|1\.000000\d*|0\.999999\d*)\nnotch_db = 4[78]\.\d+\nfo90_khz = 318\.3\d*\nnotch90_db = 4[89]\.\d+\n$}

test ac-script "run as a script, the bench prints the figures of SIGNOFF_DIR" -setup {
    set folder [bench_folder]
} -body {
    lassign [bench_script ac SIGNOFF_DIR=$folder] status output
    list $status [lmap line [split $output \n] {lindex $line 0}]
} -cleanup {
    file delete -force $folder
} -result {0 {fo_khz q notch_db fo90_khz notch90_db}}

test ac-script-unset "run as a script without SIGNOFF_DIR, the bench fails" -body {
    bench_script ac -u SIGNOFF_DIR
} -result {1 {ac: SIGNOFF_DIR is not set}}

test ac-script-empty "run as a script on an empty folder, the bench fails" -setup {
    set folder [scratch]
} -body {
    bench_script ac SIGNOFF_DIR=$folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {ac: no sweep *wide.txt}}

cleanupTests
