source [file join [file dirname [file normalize [info script]]] ac.tcl]

namespace eval allpass {
    variable band 10.0                  ;# flatness from fo / band to band fo
}

# RESPONSE
# Vo1 over its 100 Hz value at the points of the wide sweep and, between its
# ends, of the dense one, in rising frequency
proc allpass::response {folder} {
    set reference [lindex [ac::passband $folder] 0]
    set wide [ac::sweep [file join $folder wide.txt]]
    set dense [ac::sweep [file join $folder dense.txt]]
    set low [lindex [dict get $dense frequencies] 0]
    set high [lindex [dict get $dense frequencies] end]
    set below {}
    set above {}
    foreach frequency [dict get $wide frequencies] value [lindex [dict get $wide responses] 0] {
        if {$frequency < $low} {
            lappend below $frequency [ac::ratio $value $reference]
        } elseif {$frequency > $high} {
            lappend above $frequency [ac::ratio $value $reference]
        }
    }
    set inside {}
    foreach frequency [dict get $dense frequencies] value [lindex [dict get $dense responses] 0] {
        lappend inside $frequency [ac::ratio $value $reference]
    }
    return [concat $below $inside $above]
}

# FLATNESS
# Greatest less least gain in dB over the band around fo, which the points
# must span
proc allpass::flatness {points fo} {
    variable band
    set low [expr {$fo / $band}]
    set high [expr {$fo * $band}]
    set frequencies [dict keys $points]
    if {[lindex $frequencies 0] > $low || [lindex $frequencies end] < $high} {
        error [format "the sweep from %.4g to %.4g Hz does not span %.4g to %.4g Hz" \
            [lindex $frequencies 0] [lindex $frequencies end] $low $high]
    }
    set gains {}
    dict for {frequency value} $points {
        if {$frequency >= $low && $frequency <= $high} {
            set magnitude [::math::complexnumbers::mod $value]
            if {$magnitude == 0} {
                error [format "the gain is zero at %.6g Hz" $frequency]
            }
            lappend gains [expr {20 * log10($magnitude)}]
        }
    }
    if {![llength $gains]} {
        error [format "no point of the sweep lies from %.6g to %.6g Hz" $low $high]
    }
    return [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
}

# PHASE
# The phase of the response at fo in degrees, unwrapped from the first
# point, whose own phase is taken as it stands. Between two points the
# unwrapped phase is interpolated in log frequency, which follows an
# allpass's phase far closer than its complex value does.
proc allpass::phase {points fo} {
    set frequencies [dict keys $points]
    set values [dict values $points]
    if {$fo < [lindex $frequencies 0] || $fo > [lindex $frequencies end]} {
        error [format "%.6g Hz lies outside the sweep" $fo]
    }
    set unwrapped [angle [lindex $values 0]]
    set previous $unwrapped
    set lastFrequency [lindex $frequencies 0]
    if {$fo == $lastFrequency} {
        return $unwrapped
    }
    foreach frequency [lrange $frequencies 1 end] value [lrange $values 1 end] {
        set now [angle $value]
        set step [expr {$now - $previous}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        set next [expr {$unwrapped + $step}]
        if {$frequency >= $fo} {
            set share [expr {log($fo / $lastFrequency) / log($frequency / $lastFrequency)}]
            return [expr {$unwrapped + $share * ($next - $unwrapped)}]
        }
        set unwrapped $next
        set previous $now
        set lastFrequency $frequency
    }
}

proc allpass::angle {value} {
    lassign $value real imaginary
    return [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
}

# FIGURES
proc allpass::figures {folder} {
    set fit [ac::pole_pair $folder]
    set fo [dict get $fit fo]
    set points [response $folder]
    return [dict create fo $fo q [dict get $fit q] flatness [flatness $points $fo] phase [phase $points $fo]]
}

proc allpass::main {folder} {
    set figures [figures $folder]
    puts [format "fo_khz = %.7g" [expr {[dict get $figures fo] / 1e3}]]
    puts [format "q = %.7g" [dict get $figures q]]
    puts [format "flatness_db = %.5g" [dict get $figures flatness]]
    puts [format "phase_deg = %.6g" [dict get $figures phase]]
}

bench::main allpass allpass::main DIR
