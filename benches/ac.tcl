source [file join [file dirname [file normalize [info script]]] command.tcl]
package require biquad

namespace eval ac {
    variable passband 100               ;# Hz, where the notch is referred
}

# FIGURES
# The sweeps that benches/ac.sp writes into folder. fo and Q come from the
# pole-pair fit of Vo1 and Vo2 over the wide sweep, and the notch is Vo1 at
# the fitted fo over Vo1 at 100 Hz, also given as the complex e. The -90
# degree point of Vo2 and the notch there are printed beside them for
# comparison only.
proc ac::figures {folder} {
    set fit [pole_pair $folder]
    set fo [dict get $fit fo]

    set dense [sweep [file join $folder dense.txt]]
    lassign [passband $folder] vo1Low vo2Low
    lassign [dict get $dense responses] vo1 vo2
    set frequencies [dict get $dense frequencies]

    set e [ratio [at $frequencies $vo1 $fo] $vo1Low]
    set quadrature [quadrature $frequencies $vo2 $vo2Low]
    set atQuadrature [ratio [at $frequencies $vo1 $quadrature] $vo1Low]
    return [dict create fo $fo q [dict get $fit q] e $e notch [biquad::depth [::math::complexnumbers::mod $e]] \
        fo90 $quadrature notch90 [biquad::depth [::math::complexnumbers::mod $atQuadrature]]]
}

# The pole pair fitted to Vo1 and Vo2 of the wide sweep
proc ac::pole_pair {folder} {
    set wide [sweep [file join $folder wide.txt]]
    return [biquad::fit [dict get $wide frequencies] [lrange [dict get $wide responses] 0 1]]
}

# Vo1, Vo2 and Vo3 at 100 Hz
proc ac::passband {folder} {
    variable passband
    set low [sweep [file join $folder passband.txt]]
    if {[llength [dict get $low frequencies]] != 1 || abs([lindex [dict get $low frequencies] 0] - $passband) > 1e-6} {
        error "passband.txt holds no single point at $passband Hz"
    }
    return [lmap values [dict get $low responses] {lindex $values 0}]
}

# A wrdata file of the named vectors, v(vo1), v(vo2) and v(vo3) unless told
proc ac::sweep {path {names {v(vo1) v(vo2) v(vo3)}}} {
    if {![file readable $path]} {
        error "no sweep $path"
    }
    set data [biquad::read_ac $path]
    if {[dict get $data names] ne $names} {
        error "$path holds [dict get $data names], not $names"
    }
    return $data
}

# A complex response at one frequency, interpolated in log frequency
# between the two points of the sweep around it
proc ac::at {frequencies values frequency} {
    if {![gmid::finite $frequency] || $frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error [format "%s Hz lies outside the sweep from %.6g to %.6g Hz" $frequency \
            [lindex $frequencies 0] [lindex $frequencies end]]
    }
    set index 0
    while {[lindex $frequencies $index+1] < $frequency} {
        incr index
    }
    set low [lindex $frequencies $index]
    set high [lindex $frequencies $index+1]
    set share [expr {log($frequency / $low) / log($high / $low)}]
    lassign [lindex $values $index] r0 i0
    lassign [lindex $values $index+1] r1 i1
    return [list [expr {$r0 + $share * ($r1 - $r0)}] [expr {$i0 + $share * ($i1 - $i0)}]]
}

# Vo1 over its passband value
proc ac::ratio {value reference} {
    if {[::math::complexnumbers::mod $reference] == 0} {
        error "Vo1 is zero in the passband"
    }
    return [::math::complexnumbers::/ $value $reference]
}

# The first frequency at which Vo2 lags its passband value by 90 degrees,
# interpolated linearly between the two points around it
proc ac::quadrature {frequencies values reference} {
    set previous {}
    foreach frequency $frequencies value $values {
        lassign [::math::complexnumbers::/ $value $reference] real imaginary
        if {[llength $previous] && $imaginary < 0 && [lindex $previous 1] > 0 && $real <= 0} {
            lassign $previous before was
            return [expr {$before + ($frequency - $before) * $was / ($was - $real)}]
        }
        set previous [list $frequency $real]
    }
    error "Vo2 does not pass -90 degrees within the sweep"
}

proc ac::main {folder} {
    set figures [figures $folder]
    puts [format "fo_khz = %.7g" [expr {[dict get $figures fo] / 1e3}]]
    puts [format "q = %.7g" [dict get $figures q]]
    puts [format "notch_db = %.5g" [dict get $figures notch]]
    puts [format "fo90_khz = %.7g" [expr {[dict get $figures fo90] / 1e3}]]
    puts [format "notch90_db = %.5g" [dict get $figures notch90]]
}

bench::main ac ac::main DIR
