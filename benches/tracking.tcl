source [file join [file dirname [file normalize [info script]]] ac.tcl]

namespace eval tracking {
    variable patterns {type_e vin3 vin4}
    variable columns {v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload1) i(vload2) i(vload3)}
    variable low 1e3                    ;# Hz, where the X-port error is read
    variable separation 1e-6            ;# least |det| over the product of the row lengths
}

# PATTERNS
# One wrdata file of benches/tracking.sp as a dict of frequencies and of
# each column's complex values
proc tracking::pattern {path} {
    variable columns
    set data [ac::sweep $path $columns]
    set pattern [dict create frequencies [dict get $data frequencies]]
    foreach name $columns values [dict get $data responses] {
        dict set pattern $name $values
    }
    return $pattern
}

# The three patterns of one sweep, which must share their frequencies
proc tracking::patterns {folder suffix} {
    variable patterns
    set read {}
    foreach name $patterns {
        dict set read $name [pattern [file join $folder $name$suffix.txt]]
    }
    set frequencies [dict get $read type_e frequencies]
    foreach name $patterns {
        foreach frequency [dict get $read $name frequencies] first $frequencies {
            if {$frequency eq "" || $first eq "" || abs($frequency - $first) > 1e-9 * $first} {
                error "the sweep of $name$suffix.txt does not have the frequencies of type_e$suffix.txt"
            }
        }
    }
    return $read
}

# BRANCH CURRENTS
# Currents that leave the block at one point of a pattern, each into the
# elements of its node outside the DVCC: R2 and the load at n3 (the X
# current), R1, C1 and the load at n2 (Z1), C2 and the load at n1 (Z2).
proc tracking::branches {pattern index} {
    variable columns
    set value [dict create]
    foreach name $columns {
        dict set value $name [lindex [dict get $pattern $name] $index]
    }
    set add ::math::complexnumbers::+
    return [dict create \
        v1 [dict get $value v(vo1)] v2 [dict get $value v(vo2)] v3 [dict get $value v(vo3)] \
        v4 [dict get $value v(vin4)] r2 [dict get $value i(vin4)] \
        x [$add [dict get $value i(vin4)] [dict get $value i(vload3)]] \
        z1 [$add [$add [dict get $value i(vin1)] [dict get $value i(vin2)]] [dict get $value i(vload2)]] \
        z2 [$add [dict get $value i(vin3)] [dict get $value i(vload1)]]]
}

# X PORT
# alpha1, alpha2 and Zx from Vo3 = a1 Vo2 - a2 Vo1 - Zx Ix over the three
# patterns, solved by Cramer's rule with Ix scaled by R2. Fails where the
# patterns do not separate the three.
proc tracking::x_port {points r2} {
    variable separation
    set rows {}
    set right {}
    foreach point $points {
        lappend rows [list [dict get $point v2] \
            [::math::complexnumbers::* {-1.0 0.0} [dict get $point v1]] \
            [::math::complexnumbers::* [list [expr {-$r2}] 0.0] [dict get $point x]]]
        lappend right [dict get $point v3]
    }
    set determinant [determinant $rows]
    set scale 1.0
    foreach row $rows {
        set squares [lmap entry $row {expr {[::math::complexnumbers::mod $entry] ** 2}}]
        set scale [expr {$scale * sqrt([tcl::mathop::+ {*}$squares])}]
    }
    if {$scale == 0 || [::math::complexnumbers::mod $determinant] < $separation * $scale} {
        error "the three patterns do not separate alpha1, alpha2 and Zx"
    }
    set solution {}
    foreach column {0 1 2} {
        set replaced [lmap row $rows value $right {lreplace $row $column $column $value}]
        lappend solution [::math::complexnumbers::/ [determinant $replaced] $determinant]
    }
    lassign $solution a1 a2 zx
    return [dict create a1 $a1 a2 $a2 zx [::math::complexnumbers::* [list $r2 0.0] $zx]]
}

proc tracking::determinant {rows} {
    set times ::math::complexnumbers::*
    lassign $rows first second third
    set sum {0.0 0.0}
    foreach {i j k sign} {0 1 2 1 1 2 0 1 2 0 1 1 0 2 1 -1 1 0 2 -1 2 1 0 -1} {
        set term [$times [$times [lindex $first $i] [lindex $second $j]] [lindex $third $k]]
        set sum [::math::complexnumbers::+ $sum [$times [list $sign 0.0] $term]]
    }
    return $sum
}

# FIGURES
# alpha, beta and Zx at every point of the patterns' sweep, then
# interpolated at the fitted fo. beta comes from type (e) alone. R2 is read
# through vin4 in type (e) at fo, and the X-port error is Re(Zx) at 1 kHz
# over it.
proc tracking::figures {folder} {
    variable patterns
    variable low
    set fo [dict get [ac::pole_pair $folder] fo]

    set sweep [patterns $folder ""]
    set frequencies [dict get $sweep type_e frequencies]
    set series [dict create r2 {} beta1 {} beta2 {}]
    set sweepPoints {}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set points [lmap name $patterns {branches [dict get $sweep $name] $index}]
        lappend sweepPoints $points
        set typeE [lindex $points 0]
        dict lappend series r2 [::math::complexnumbers::/ \
            [::math::complexnumbers::- [dict get $typeE v3] [dict get $typeE v4]] [dict get $typeE r2]]
        dict lappend series beta1 [ratio [dict get $typeE z1] [dict get $typeE x]]
        dict lappend series beta2 [ratio [dict get $typeE z2] [dict get $typeE x]]
    }
    set atFo [dict create]
    foreach name {r2 beta1 beta2} {
        dict set atFo $name [ac::at $frequencies [dict get $series $name] $fo]
    }
    set r2 [lindex [dict get $atFo r2] 0]
    if {$r2 <= 0} {
        error "R2 reads [format %.4g $r2] Ohm through vin4"
    }

    set series [dict create a1 {} a2 {} zx {}]
    foreach points $sweepPoints {
        set port [x_port $points $r2]
        foreach name {a1 a2 zx} {
            dict lappend series $name [dict get $port $name]
        }
    }
    foreach name {a1 a2 zx} {
        dict set atFo $name [ac::at $frequencies [dict get $series $name] $fo]
    }

    set sweep [patterns $folder _1k]
    set frequencies [dict get $sweep type_e frequencies]
    if {[llength $frequencies] != 1 || abs([lindex $frequencies 0] - $low) > 1e-6} {
        error "type_e_1k.txt holds no single point at $low Hz"
    }
    set atLow [x_port [lmap name $patterns {branches [dict get $sweep $name] 0}] $r2]
    return [dict create fo $fo r2 $r2 at_fo $atFo at_low $atLow]
}

proc tracking::ratio {value reference} {
    if {[::math::complexnumbers::mod $reference] == 0} {
        error "the X current is zero"
    }
    return [::math::complexnumbers::/ $value $reference]
}

# |1 - a| in %
proc tracking::error_pct {value} {
    return [expr {100 * [::math::complexnumbers::mod [::math::complexnumbers::- {1.0 0.0} $value]]}]
}

proc tracking::main {folder} {
    set figures [figures $folder]
    set atFo [dict get $figures at_fo]
    set r2 [dict get $figures r2]
    foreach {name key} {alpha1 a1 alpha2 a2 beta1 beta1 beta2 beta2} {
        puts [format "%s_err_pct = %.5g" $name [error_pct [dict get $atFo $key]]]
    }
    lassign [dict get $atFo zx] real imaginary
    puts [format "zx_fo_re_ohm = %.6g" $real]
    puts [format "zx_fo_im_ohm = %.6g" $imaginary]
    puts [format "zx_fo_pct = %.5g" [expr {100 * hypot($real, $imaginary) / $r2}]]
    puts [format "x_error_pct = %.5g" [expr {100 * [lindex [dict get $figures at_low zx] 0] / $r2}]]
    puts [format "r2_kohm = %.6g" [expr {$r2 / 1e3}]]
}

bench::main tracking tracking::main DIR
