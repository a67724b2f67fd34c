source [file join [file dirname [file normalize [info script]]] command.tcl]
source [file join $bench::root benches ac.tcl]

namespace eval stability {
    variable window 2.0                 ;# fit band around the peak, as a factor
}

# IMPEDANCE
# The wrdata file of v(vo3) under 1 A, as frequencies and complex Ohm
proc stability::impedance {path} {
    set data [ac::sweep $path v(vo3)]
    return [list [dict get $data frequencies] [lindex [dict get $data responses] 0]]
}

# The greatest |Z| of the sweep, which must lie inside it, as its index
proc stability::peak {frequencies values} {
    set best -1
    set greatest 0.0
    set index 0
    foreach value $values {
        set magnitude [::math::complexnumbers::mod $value]
        if {$magnitude > $greatest} {
            set greatest $magnitude
            set best $index
        }
        incr index
    }
    if {$best <= 0 || $best >= [llength $values] - 1} {
        error [format "the impedance has no peak inside the sweep from %.4g to %.4g Hz" \
            [lindex $frequencies 0] [lindex $frequencies end]]
    }
    return $best
}

# MARGIN
# The phase margin of a two-pole loop whose closed loop has this Q, from
# Q = sqrt(cos pm) / sin pm
proc stability::margin_of {q} {
    if {![gmid::finite $q] || $q <= 0} {
        error "a closed-loop Q is a positive number, not: $q"
    }
    set cosine [expr {(sqrt(1 + 4 * $q ** 4) - 1) / (2 * $q * $q)}]
    return [expr {acos($cosine) * 180 / acos(-1)}]
}

# FIGURES
# The peak of |Z| and the pole pair fitted to Z within a factor of the
# window around it, with the margin that its Q gives.
proc stability::figures {folder} {
    variable window
    lassign [impedance [file join $folder impedance.txt]] frequencies values
    set index [peak $frequencies $values]
    set at [lindex $frequencies $index]
    set kept {}
    set band {}
    foreach frequency $frequencies value $values {
        if {$frequency >= $at / $window && $frequency <= $at * $window} {
            lappend kept $frequency
            lappend band $value
        }
    }
    set fit [biquad::fit $kept [list $band] 0.01 $window]
    return [dict create peak_frequency $at peak [::math::complexnumbers::mod [lindex $values $index]] \
        fo [dict get $fit fo] q [dict get $fit q] margin [margin_of [dict get $fit q]]]
}

proc stability::main {folder} {
    set figures [figures $folder]
    puts [format "z_peak_mhz = %.5g" [expr {[dict get $figures peak_frequency] / 1e6}]]
    puts [format "z_peak_kohm = %.5g" [expr {[dict get $figures peak] / 1e3}]]
    puts [format "loop_q = %.5g" [dict get $figures q]]
    puts [format "margin_deg = %.4g" [dict get $figures margin]]
}

bench::main stability stability::main DIR
