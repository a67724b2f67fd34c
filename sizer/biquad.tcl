package require gmid
package require math::complexnumbers
package require math::linearalgebra
package require math::polynomials

namespace eval biquad {
    variable pi [expr {acos(-1)}]
    variable parts {R1 R2 C1 C2}
    variable factors {a1 a2 b1 b2}
    variable inputs {vin1 vin2 vin3 vin4}
    variable outputs {vo1 vo2 vo3}
    variable elements {C1 C2 G1 G2 a1 a2 b1 b2}
    variable terms {Zx Cn1 Cn2 Cn3 Gn1 Gn2 Gn3}

    # THIRTEEN TYPES
    # Section 2 of "Voltage-Mode Universal Biquadratic Filter Using Single
    # DVCC". A condition is {text left right}, two expressions in R1, R2, C1,
    # C2, G1 and G2 that must be equal.
    variable types {
        a {signals vin1 conditions {} responses {vo1 lowpass vo3 bandpass}}
        b {signals vin2 conditions {} responses {vo1 bandpass vo3 highpass}}
        c {signals vin3 conditions {{R2 = R1} {$R2} {$R1}} responses {vo1 highpass vo2 bandpass}}
        d {signals vin4 conditions {{C2 = C1} {$C2} {$C1}} responses {vo2 bandpass vo3 lowpass}}
        e {signals {vin1 vin3} conditions {{R2 = R1} {$R2} {$R1}}
            responses {vo1 notch vo2 lowpass vo3 highpass}}
        f {signals {vin1 vin3} conditions {{2 C2 G2 = C1 G2 + 2 C2 G1} {2 * $C2 * $G2} {$C1 * $G2 + 2 * $C2 * $G1}}
            responses {vo1 allpass vo3 highpass}}
        g {signals {vin1 vin4} conditions {{R2 = R1} {$R2} {$R1}} responses {vo1 bandpass vo2 lowpass}}
        h {signals {vin2 vin3} conditions {{C2 = C1} {$C2} {$C1}} responses {vo2 highpass vo3 bandpass}}
        i {signals {vin2 vin4} conditions {{C2 = C1} {$C2} {$C1}}
            responses {vo1 lowpass vo2 highpass vo3 notch}}
        j {signals {vin2 vin4} conditions {{2 C2 G2 = 2 C1 G2 + C2 G1} {2 * $C2 * $G2} {2 * $C1 * $G2 + $C2 * $G1}}
            responses {vo1 lowpass vo3 allpass}}
        k {signals {vin3 vin4} conditions {} responses {vo2 bandpass}}
        l {signals {vin1 vin3 vin4} conditions {{C2 = C1} {$C2} {$C1} {R2 = 2 R1} {$R2} {2 * $R1}}
            responses {vo1 highpass vo2 lowpass}}
        m {signals {vin2 vin3 vin4} conditions {{R2 = R1} {$R2} {$R1} {C2 = 0.5 C1} {$C2} {0.5 * $C1}}
            responses {vo2 highpass vo3 lowpass}}
    }
}

# DESIGN VALUES
# Numbers are read with gmid::finite, which takes plain decimal text only, so
# that hexadecimal, padded or suffixed values are refused.

proc biquad::checked {design} {
    foreach name {R1 R2 C1 C2 G1 G2 a1 a2 b1 b2} {
        if {![dict exists $design $name]} {
            error "not a design made by biquad::design: no $name"
        }
    }
    return $design
}

# Takes name value pairs of R1, R2, C1, C2 (ohm, farad) and the tracking
# factors a1, a2, b1, b2, which default to 1.
proc biquad::design {args} {
    variable parts
    variable factors
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    if {[llength $args] % 2} {
        error "design values come in name value pairs: $args"
    }
    set design [dict create a1 1.0 a2 1.0 b1 1.0 b2 1.0]
    set given {}
    foreach {name value} $args {
        if {$name ni [concat $parts $factors]} {
            error "unknown design value $name, the values are [join [concat $parts $factors] {, }]"
        }
        if {$name in $given} {
            error "$name is given twice"
        }
        lappend given $name
        if {![gmid::finite $value]} {
            error "$name is not a number: $value"
        }
        if {$value <= 0} {
            error "$name must be positive, got $value"
        }
        dict set design $name [expr {double($value)}]
    }
    foreach name $parts {
        if {![dict exists $design $name]} {
            error "missing value $name"
        }
    }
    dict set design G1 [expr {1.0 / [dict get $design R1]}]
    dict set design G2 [expr {1.0 / [dict get $design R2]}]
    return $design
}

proc biquad::signals {signals} {
    variable inputs
    if {![llength $signals]} {
        error "no input carries the signal"
    }
    foreach input $signals {
        if {$input ni $inputs} {
            error "unknown input $input, the inputs are [join $inputs {, }]"
        }
    }
    if {[llength [lsort -unique $signals]] != [llength $signals]} {
        error "an input is named twice: $signals"
    }
    return $signals
}

# POLYNOMIALS
# Coefficients run from s^0 upwards, padded to s^2.
proc biquad::poly {coefficients} {
    return [::math::polynomials::polynomial $coefficients]
}

proc biquad::coefficients {polynomial} {
    set list [::math::polynomials::allCoeffsPolyn $polynomial]
    while {[llength $list] < 3} {
        lappend list 0.0
    }
    return $list
}

proc biquad::minus {first second} {
    return [::math::polynomials::subPolyn $first $second]
}

proc biquad::times {first second} {
    return [::math::polynomials::multPolyn $first $second]
}

# TRANSFER FUNCTIONS
# Equation (3) as printed.
proc biquad::denominator {design} {
    checked $design
    dict with design {}
    return [list \
        [expr {$G1 * $G2 * $a2 * $b2}] \
        [expr {$C1 * $G2 * $a2 * $b2 + $C2 * $G1 - $C2 * $G2 * $a1 * $b1}] \
        [expr {$C1 * $C2}]]
}

# Nodal equations of the connection with the port relations of equation (2):
#   n1: s C2 (V1 - Vin3) = b2 Ix
#   n2: (G1 + s C1) V2 - G1 Vin1 - s C1 Vin2 = b1 Ix
#   n3: V3 = a1 V2 - a2 V1, Ix = G2 (V3 - Vin4)
# solved by Cramer's rule. Returns the denominator and a numerator per output.
proc biquad::transfer {design signals} {
    set signals [signals $signals]
    checked $design
    dict with design {}
    foreach input {vin1 vin2 vin3 vin4} {
        set weight($input) [expr {$input in $signals ? 1.0 : 0.0}]
    }

    set n1V1 [poly [list [expr {$a2 * $b2 * $G2}] $C2]]
    set n1V2 [poly [list [expr {-$a1 * $b2 * $G2}]]]
    set n2V1 [poly [list [expr {$a2 * $b1 * $G2}]]]
    set n2V2 [poly [list [expr {$G1 - $a1 * $b1 * $G2}] $C1]]
    set n1Source [poly [list [expr {-$b2 * $G2 * $weight(vin4)}] [expr {$C2 * $weight(vin3)}]]]
    set n2Source [poly [list [expr {$G1 * $weight(vin1) - $b1 * $G2 * $weight(vin4)}] \
        [expr {$C1 * $weight(vin2)}]]]

    set determinant [minus [times $n1V1 $n2V2] [times $n1V2 $n2V1]]
    set vo1 [minus [times $n1Source $n2V2] [times $n1V2 $n2Source]]
    set vo2 [minus [times $n1V1 $n2Source] [times $n2V1 $n1Source]]
    set vo3 [minus [times [poly $a1] $vo2] [times [poly $a2] $vo1]]

    return [dict create \
        denominator [coefficients $determinant] \
        vo1 [coefficients $vo1] \
        vo2 [coefficients $vo2] \
        vo3 [coefficients $vo3]]
}

# OMEGA_O AND Q
# Equation (4), refused where the s term of equation (3) is not positive.
proc biquad::pair {design} {
    variable pi
    checked $design
    dict with design {}
    set range [format "values out of range: R1 = %g, R2 = %g, C1 = %g, C2 = %g give no finite omega_o and Q" \
        $R1 $R2 $C1 $C2]
    if {[catch {expr {$C1 * $G2 * $a2 * $b2 + $C2 * $G1 - $C2 * $G2 * $a1 * $b1}} damping]} {
        error $range
    }
    if {$damping <= 0} {
        error [format "no stable pole pair: C1 G2 a2 b2 + C2 G1 - C2 G2 a1 b1 is %.4g S F, not positive" $damping]
    }
    if {[catch {
        set omega [expr {sqrt($G1 * $G2 * $a2 * $b2 / ($C1 * $C2))}]
        set q [expr {sqrt($C1 * $C2 * $G1 * $G2 * $a2 * $b2) / $damping}]
    }] || ![gmid::finite $omega] || ![gmid::finite $q] || $omega == 0 || $q == 0} {
        error $range
    }
    return [dict create omega $omega fo [expr {$omega / (2 * $pi)}] q $q]
}

# COMPLEX VALUES
proc biquad::evaluate {coefficients s} {
    set value [::math::complexnumbers::complex 0.0 0.0]
    foreach coefficient [lreverse $coefficients] {
        set value [::math::complexnumbers::+ \
            [::math::complexnumbers::* $value $s] \
            [::math::complexnumbers::complex $coefficient 0.0]]
    }
    return $value
}

proc biquad::response {numerator denominator frequency} {
    variable pi
    set s [::math::complexnumbers::complex 0.0 [expr {2 * $pi * $frequency}]]
    return [::math::complexnumbers::/ [evaluate $numerator $s] [evaluate $denominator $s]]
}

# Both roots of c0 + c1 s + c2 s^2. The smaller root comes from c0 over the
# larger, so that a root near zero keeps its digits.
proc biquad::roots {coefficients} {
    lassign $coefficients c0 c1 c2
    if {$c2 == 0} {
        error "not a second-order polynomial: $coefficients"
    }
    set root [::math::complexnumbers::sqrt [::math::complexnumbers::complex \
        [expr {$c1 * $c1 - 4 * $c2 * $c0}] 0.0]]
    set sign [expr {$c1 < 0 ? -1.0 : 1.0}]
    set q [::math::complexnumbers::* \
        [::math::complexnumbers::complex -0.5 0.0] \
        [::math::complexnumbers::+ [::math::complexnumbers::complex $c1 0.0] \
            [::math::complexnumbers::* [::math::complexnumbers::complex $sign 0.0] $root]]]
    set first [::math::complexnumbers::/ $q [::math::complexnumbers::complex $c2 0.0]]
    if {[::math::complexnumbers::mod $q] == 0} {
        return [list $first $first]
    }
    set second [::math::complexnumbers::/ [::math::complexnumbers::complex $c0 0.0] $q]
    return [list $first $second]
}

proc biquad::pair_from_poles {poles} {
    variable pi
    if {[llength $poles] != 2} {
        error "a pole pair needs two poles, not: $poles"
    }
    lassign $poles first second
    lassign $first real1 imaginary1
    lassign $second real2 imaginary2
    set product [expr {$real1 * $real2 - $imaginary1 * $imaginary2}]
    set sum [expr {$real1 + $real2}]
    if {$product <= 0 || $sum >= 0} {
        error "poles $poles are not a stable pair"
    }
    set omega [expr {sqrt($product)}]
    if {abs($imaginary1 + $imaginary2) > 1e-6 * $omega} {
        error "poles $poles are not a conjugate pair"
    }
    return [dict create omega $omega fo [expr {$omega / (2 * $pi)}] q [expr {-$omega / $sum}]]
}

# RESPONSES
# Coefficients scaled to s / omega_o over the s^2 term of the denominator, so
# that a tolerance means the same at every frequency and impedance level.
proc biquad::normalised {numerator denominator} {
    lassign $denominator d0 d1 d2
    set omega [expr {sqrt($d0 / $d2)}]
    set scaled {}
    foreach coefficient $numerator power {0 1 2} {
        lappend scaled [expr {$coefficient * pow($omega, $power) / ($d2 * $omega * $omega)}]
    }
    return [list $scaled [expr {$d1 * $omega / $d0}]]
}

proc biquad::classify {numerator denominator {tolerance 1e-9}} {
    lassign [normalised $numerator $denominator] scaled damping
    lassign $scaled m0 m1 m2
    set largest [expr {max(abs($m0), abs($m1), abs($m2))}]
    if {$largest == 0} {
        return zero
    }
    set floor [expr {$tolerance * $largest}]
    set present {}
    foreach value $scaled {
        lappend present [expr {abs($value) > $floor}]
    }
    switch -- [join $present {}] {
        100 {return lowpass}
        010 {return bandpass}
        001 {return highpass}
        101 {
            if {abs($m0 - $m2) <= $floor} {
                return notch
            }
        }
        111 {
            if {abs($m0 - $m2) <= $floor && abs($m1 + $m0 * $damping) <= $floor} {
                return allpass
            }
        }
    }
    return other
}

# The gain that names each response: at DC for lowpass, notch and allpass, at
# high frequency for highpass, and at omega_o for bandpass. Any other
# numerator is given as |H(j omega_o)|.
proc biquad::gain {kind numerator denominator} {
    variable pi
    lassign $numerator n0 n1 n2
    lassign $denominator d0 d1 d2
    switch -- $kind {
        lowpass - notch - allpass {return [expr {$n0 / $d0}]}
        highpass {return [expr {$n2 / $d2}]}
        bandpass {return [expr {$n1 / $d1}]}
        other {
            set frequency [expr {sqrt($d0 / $d2) / (2 * $pi)}]
            return [::math::complexnumbers::mod [response $numerator $denominator $frequency]]
        }
    }
    error "unknown response $kind"
}

# TYPES
proc biquad::type {name} {
    variable types
    if {![dict exists $types $name]} {
        error "unknown type $name, the types are a to m"
    }
    return [dict get $types $name]
}

proc biquad::check_type {name design {tolerance 1e-9}} {
    set conditions [dict get [type $name] conditions]
    if {![gmid::finite $tolerance] || $tolerance < 0} {
        error "a tolerance is a number of 0 or more, not: $tolerance"
    }
    checked $design
    dict with design {}
    foreach {text left right} $conditions {
        set left [expr $left]
        set right [expr $right]
        if {abs($left - $right) > $tolerance * max(abs($left), abs($right))} {
            error [format "type (%s) needs %s, and R1 = %.6g, R2 = %.6g, C1 = %.6g, C2 = %.6g do not give it" \
                $name $text $R1 $R2 $C1 $C2]
        }
    }
    return $name
}

# The transfer functions of a type, with the response of each output: the
# kind the type names there, or other.
proc biquad::type_transfer {name design {tolerance 1e-9}} {
    variable outputs
    check_type $name $design $tolerance
    pair $design
    set type [type $name]
    set transfer [transfer $design [dict get $type signals]]
    foreach output $outputs {
        set kind other
        if {[dict exists $type responses $output]} {
            set kind [dict get $type responses $output]
        }
        dict set transfer kinds $output $kind
    }
    return $transfer
}

# SELF-CHECK
# Section 4 of the reference paper, and the product point.
proc biquad::self_check {} {
    set points {
        {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12} 318.31e3 1.0
        {R1 10e3 R2 5e3 C1 50e-12 C2 50e-12} 450.16e3 1.414
        {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12} 318.31e3 1.0
    }
    foreach {values fo q} $points {
        set pair [pair [design $values]]
        if {abs([dict get $pair fo] - $fo) > 1e-4 * $fo || abs([dict get $pair q] - $q) > 1e-3 * $q} {
            error [format "the equation layer gives %.6g Hz and Q %.5g for %s, not %.6g Hz and %.5g" \
                [dict get $pair fo] [dict get $pair q] $values $fo $q]
        }
    }
    return ok
}

# SENSITIVITIES
# Equation (5) as printed, which leaves the tracking factors out of each
# ratio, so it is exact only where they are 1. omega_o does not depend on a1
# and b1 (equation (4)), which the paper does not list.
proc biquad::sensitivities {design} {
    checked $design
    dict with design {}
    set damping [expr {$C1 * $G2 + $C2 * $G1 - $C2 * $G2}]
    if {$damping <= 0} {
        error [format "no stable pole pair: C1 G2 + C2 G1 - C2 G2 is %.4g S F, not positive" $damping]
    }
    set low [expr {($C2 * $G1 - $C1 * $G2 - $C2 * $G2) / (2 * $damping)}]
    set tracking [expr {$C2 * $G2 / $damping}]
    return [dict create \
        omega {C1 -0.5 C2 -0.5 G1 0.5 G2 0.5 a1 0.0 a2 0.5 b1 0.0 b2 0.5} \
        q [dict create \
            C1 $low \
            C2 [expr {($C1 * $G2 + $C2 * $G2 - $C2 * $G1) / (2 * $damping)}] \
            G1 [expr {($C1 * $G2 - $C2 * $G1 - $C2 * $G2) / (2 * $damping)}] \
            G2 [expr {($C2 * $G1 + $C2 * $G2 - $C1 * $G2) / (2 * $damping)}] \
            a1 $tracking \
            a2 $low \
            b1 $tracking \
            b2 $low]]
}

# The design with one of C1, C2, G1, G2, a1, a2, b1, b2 multiplied by factor.
# A conductance moves its resistor by the inverse factor.
proc biquad::perturbed {design element factor} {
    variable elements
    checked $design
    if {$element ni $elements} {
        error "unknown element $element, the elements are [join $elements {, }]"
    }
    if {![gmid::finite $factor] || $factor <= 0} {
        error "a factor is a positive number, not: $factor"
    }
    dict set design $element [expr {[dict get $design $element] * $factor}]
    switch -- $element {
        G1 {dict set design R1 [expr {1.0 / [dict get $design G1]}]}
        G2 {dict set design R2 [expr {1.0 / [dict get $design G2]}]}
    }
    return $design
}

# omega_o and Q from the nodal determinant, not from equation (4).
proc biquad::nodal_pair {design} {
    variable pi
    lassign [dict get [transfer $design vin1] denominator] d0 d1 d2
    if {$d0 <= 0 || $d1 <= 0 || $d2 <= 0} {
        error [format "no stable pole pair: the nodal determinant is %.4g + %.4g s + %.4g s^2" $d0 $d1 $d2]
    }
    set omega [expr {sqrt($d0 / $d2)}]
    return [dict create omega $omega fo [expr {$omega / (2 * $pi)}] q [expr {sqrt($d0 * $d2) / $d1}]]
}

# Central differences of omega_o and Q of the nodal determinant, each element
# moved by the factors 1 + step and 1 - step.
proc biquad::difference_sensitivities {design {step 1e-4}} {
    variable elements
    checked $design
    if {![gmid::finite $step] || $step <= 0 || $step >= 0.5} {
        error "a step is a number over 0 and under 0.5, not: $step"
    }
    set centre [nodal_pair $design]
    set result [dict create omega {} q {}]
    foreach element $elements {
        set up [nodal_pair [perturbed $design $element [expr {1 + $step}]]]
        set down [nodal_pair [perturbed $design $element [expr {1 - $step}]]]
        foreach key {omega q} {
            dict set result $key $element [expr {
                ([dict get $up $key] - [dict get $down $key]) / (2 * $step * [dict get $centre $key])}]
        }
    }
    return $result
}

# NOTCH
# Terms of the notch budget beside the tracking factors and R1 / R2: Zx as
# {real imaginary} in ohm at omega_o of equation (4), and the capacitance
# (farad) and conductance (siemens) from n1, n2 and n3 to ground. Every term
# must be named, so that a budget cannot leave one out unseen.
proc biquad::terms {values} {
    variable terms
    if {[llength $values] % 2} {
        error "notch terms come in name value pairs: $values"
    }
    set checked [dict create]
    foreach {name value} $values {
        if {$name ni $terms} {
            error "unknown notch term $name, the terms are [join $terms {, }]"
        }
        if {[dict exists $checked $name]} {
            error "notch term $name is given twice"
        }
        set parts [expr {$name eq "Zx" ? 2 : 1}]
        if {[llength $value] != $parts} {
            error "notch term $name needs $parts number[expr {$parts > 1 ? {s, real and imaginary} : {}}], not: $value"
        }
        foreach part $value {
            if {![gmid::finite $part]} {
                error "notch term $name is not a number: $value"
            }
            if {$part < 0} {
                error "notch term $name must not be negative, got $value"
            }
        }
        dict set checked $name [lmap part $value {expr {double($part)}}]
    }
    foreach name $terms {
        if {![dict exists $checked $name]} {
            error "missing notch term $name"
        }
    }
    return $checked
}

# Nodal equations with the terms. Zx is a resistor and an inductor in series
# with X, which give the stated Zx at omega_o of equation (4).
#   n1: s C2 (V1 - Vin3) + Yn1 V1 = b2 Ix
#   n2: (G1 + s C1) V2 - G1 Vin1 - s C1 Vin2 + Yn2 V2 = b1 Ix
#   n3: V3 = a1 V2 - a2 V1 - Zx Ix,  Ix = G2 (V3 - Vin4) + Yn3 V3
# Ix is eliminated with P = 1 + Zx (G2 + Yn3). Returns Vo1, Vo2 and Vo3 at
# one frequency (hertz, 0 for DC) as complex values.
proc biquad::loaded {design terms signals frequency} {
    variable pi
    set signals [signals $signals]
    checked $design
    set terms [terms $terms]
    if {![gmid::finite $frequency] || $frequency < 0} {
        error "a frequency is a number of 0 or more, not: $frequency"
    }
    foreach input {vin1 vin2 vin3 vin4} {
        set weight($input) [expr {$input in $signals ? 1.0 : 0.0}]
    }
    dict with design {}
    lassign [dict get $terms Zx] rx xx
    set inductance [expr {$xx / [dict get [pair $design] omega]}]
    set omega [expr {2 * $pi * $frequency}]

    set s [list 0.0 $omega]
    set zx [list $rx [expr {$omega * $inductance}]]
    foreach node {1 2 3} {
        set y$node [list [lindex [dict get $terms Gn$node] 0] [expr {$omega * [lindex [dict get $terms Cn$node] 0]}]]
    }
    set total [cadd [list $G2 0.0] $y3]
    set p [cadd {1.0 0.0} [cmul $zx $total]]
    set k [cdiv $total $p]
    set f [cdiv [list $G2 0.0] $p]

    set sc1 [cmul $s [list $C1 0.0]]
    set sc2 [cmul $s [list $C2 0.0]]
    set a11 [cadd [cadd $sc2 $y1] [cscale $k [expr {$b2 * $a2}]]]
    set a12 [cscale $k [expr {-$b2 * $a1}]]
    set a21 [cscale $k [expr {$b1 * $a2}]]
    set a22 [csub [cadd [list $G1 0.0] [cadd $sc1 $y2]] [cscale $k [expr {$b1 * $a1}]]]
    set right1 [csub [cscale $sc2 $weight(vin3)] [cscale $f [expr {$b2 * $weight(vin4)}]]]
    set right2 [csub [cadd [list [expr {$G1 * $weight(vin1)}] 0.0] [cscale $sc1 $weight(vin2)]] \
        [cscale $f [expr {$b1 * $weight(vin4)}]]]

    set determinant [csub [cmul $a11 $a22] [cmul $a12 $a21]]
    if {[::math::complexnumbers::mod $determinant] == 0} {
        error "the loaded network is singular at $frequency Hz"
    }
    set v1 [cdiv [csub [cmul $right1 $a22] [cmul $a12 $right2]] $determinant]
    set v2 [cdiv [csub [cmul $a11 $right2] [cmul $a21 $right1]] $determinant]
    set internal [csub [cscale $v2 $a1] [cscale $v1 $a2]]
    set v3 [cdiv [cadd $internal [cscale $zx [expr {$G2 * $weight(vin4)}]]] $p]
    return [list $v1 $v2 $v3]
}

interp alias {} biquad::cadd {} ::math::complexnumbers::+
interp alias {} biquad::csub {} ::math::complexnumbers::-
interp alias {} biquad::cmul {} ::math::complexnumbers::*
interp alias {} biquad::cdiv {} ::math::complexnumbers::/

proc biquad::cscale {x factor} {
    return [::math::complexnumbers::* $x [list $factor 0.0]]
}

# Depth of the notch at Vo1 in type (e): the DC gain over |Vo1| at fo of the
# loaded network's pole pair, in dB. e is Vo1 at fo over the DC gain. The
# pair is read from the network's own poles, as .pz would give them, and not
# by a fit: where Zx is large the DVCC's own poles come within a decade of fo
# and bend a fit of the pair (doc/sizer.md). A notch deeper than round-off
# can show is given as 300 dB.
proc biquad::notch {design terms} {
    checked $design
    set terms [terms $terms]
    set poles [loaded_poles $design $terms]
    set passband [lindex [loaded $design $terms {vin1 vin3} 0] 0]
    set atFo [lindex [loaded $design $terms {vin1 vin3} [dict get $poles fo]] 0]
    set e [cdiv $atFo $passband]
    return [dict create \
        depth [depth [::math::complexnumbers::mod $e]] \
        e $e \
        fo [dict get $poles fo] \
        q [dict get $poles q] \
        others [dict get $poles others]]
}

# LOADED POLES
# The determinant of the loaded network's nodal equations times P. Its
# k^2 terms cancel, because b2 a2 times b1 a1 is also b2 a1 times b1 a2, so
#   P det = P A C + (G2 + Yn3) (b2 a2 C - b1 a1 A)
# with A = s C2 + Yn1 and C = G1 + s C1 + Yn2. Coefficients from s^0 up,
# of degree 2 to 4.
proc biquad::characteristic {design terms} {
    checked $design
    set terms [terms $terms]
    dict with design {}
    lassign [dict get $terms Zx] rx xx
    set inductance [expr {$xx / [dict get [pair $design] omega]}]
    set a [poly [list [dict get $terms Gn1] [expr {$C2 + [dict get $terms Cn1]}]]]
    set c [poly [list [expr {$G1 + [dict get $terms Gn2]}] [expr {$C1 + [dict get $terms Cn2]}]]]
    set total [poly [list [expr {$G2 + [dict get $terms Gn3]}] [dict get $terms Cn3]]]
    set p [::math::polynomials::addPolyn [poly {1.0}] [times [poly [list $rx $inductance]] $total]]
    set coupling [minus \
        [times [poly [list [expr {$b2 * $a2}]]] $c] \
        [times [poly [list [expr {$b1 * $a1}]]] $a]]
    return [::math::polynomials::allCoeffsPolyn \
        [::math::polynomials::addPolyn [times $p [times $a $c]] [times $total $coupling]]]
}

# The pole pair of the loaded network and its other poles. Bairstow's
# iteration starts from the pair of equation (4) but may settle on another
# quadratic factor, so every root is handed to leading_pair, which takes the
# two least as it does for the poles of .pz.
proc biquad::loaded_poles {design terms {window 2.0}} {
    set start [pair $design]
    set omega [dict get $start omega]
    set scaled {}
    set power 0
    foreach coefficient [characteristic $design $terms] {
        lappend scaled [expr {$coefficient * pow($omega, $power)}]
        incr power
    }
    lassign [quadratic_factor $scaled [expr {1.0 / [dict get $start q]}] 1.0] damping product rest
    set poles [roots [list $product $damping 1.0]]
    if {[llength $rest] == 2} {
        lappend poles [list [expr {-[lindex $rest 0] / [lindex $rest 1]}] 0.0]
    } elseif {[llength $rest] == 3} {
        lappend poles {*}[roots $rest]
    }
    return [leading_pair [lmap pole $poles {cscale $pole $omega}] $window]
}

# The two poles (rad/s, as {real imaginary}) of least magnitude and the
# others in hertz. Every other pole must be stable and lie at least a factor
# of window above the pair, else no pair leads the response and the notch
# has no fo to be read at.
proc biquad::leading_pair {poles {window 2.0}} {
    variable pi
    if {[llength $poles] < 2} {
        return -code error -errorcode {BIQUAD NOTCH} "a pole pair needs two poles, not: $poles"
    }
    set sorted [lsort -real -index 0 [lmap pole $poles {list [::math::complexnumbers::mod $pole] $pole}]]
    set pair [lmap entry [lrange $sorted 0 1] {lindex $entry 1}]
    if {[catch {pair_from_poles $pair} found]} {
        return -code error -errorcode {BIQUAD NOTCH} "the leading poles are no stable pair: $found"
    }
    set largest [lindex $sorted 1 0]
    set others {}
    foreach entry [lrange $sorted 2 end] {
        lassign $entry magnitude pole
        lassign $pole real imaginary
        set hertz [list [expr {$real / (2 * $pi)}] [expr {$imaginary / (2 * $pi)}]]
        if {$real >= 0} {
            return -code error -errorcode {BIQUAD NOTCH} [format \
                "the network has an unstable pole at %.4g %+.4g j Hz" {*}$hertz]
        }
        if {$magnitude < $window * $largest} {
            return -code error -errorcode {BIQUAD NOTCH} [format \
                "no pole pair leads the network: a pole at %.4g %+.4g j Hz lies within a factor %g of the pair at %.4g Hz" \
                {*}$hertz $window [dict get $found fo]]
        }
        lappend others $hertz
    }
    return [dict merge $found [dict create others $others]]
}

# Bairstow's iteration for a factor x^2 + u x + v of a polynomial
# (coefficients from x^0 up) from a start near it. Returns u, v and the
# quotient. The polynomial is divided from its highest power down, so a
# leading coefficient near zero (a pole far out) does no harm.
proc biquad::quadratic_factor {coefficients u v} {
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree == 2} {
        lassign $coefficients c0 c1 c2
        return [list [expr {$c1 / $c2}] [expr {$c0 / $c2}] [list 1.0]]
    }
    for {set step 0} {$step < 100} {incr step} {
        set b [lrepeat [expr {$degree + 3}] 0.0]
        set c [lrepeat [expr {$degree + 3}] 0.0]
        for {set k $degree} {$k >= 0} {incr k -1} {
            lset b $k [expr {[lindex $coefficients $k] - $u * [lindex $b [expr {$k + 1}]] - $v * [lindex $b [expr {$k + 2}]]}]
            lset c $k [expr {[lindex $b $k] - $u * [lindex $c [expr {$k + 1}]] - $v * [lindex $c [expr {$k + 2}]]}]
        }
        lassign $b b0 b1
        lassign $c c0 c1 c2 c3
        set determinant [expr {$c2 * $c2 - $c1 * $c3}]
        if {$determinant == 0} {
            break
        }
        set du [expr {($b1 * $c2 - $b0 * $c3) / $determinant}]
        set dv [expr {($b0 * $c2 - $b1 * $c1) / $determinant}]
        set u [expr {$u + $du}]
        set v [expr {$v + $dv}]
        if {abs($du) + abs($dv) <= 1e-14 * (1.0 + abs($u) + abs($v))} {
            return [list $u $v [lrange $b 2 $degree]]
        }
    }
    return -code error -errorcode {BIQUAD NOTCH} \
        "the loaded network's pole pair was not found: Bairstow's iteration did not settle"
}

# fo / 10 to 10 fo at 50 points per decade, the sweep of the notch decks.
proc biquad::notch_frequencies {fo} {
    set frequencies {}
    for {set point -50} {$point <= 50} {incr point} {
        lappend frequencies [expr {$fo * pow(10.0, $point / 50.0)}]
    }
    return $frequencies
}

# The loaded network over a list of frequencies: three lists, Vo1, Vo2 and Vo3.
proc biquad::loaded_sweep {design terms signals frequencies} {
    set vo1 {}
    set vo2 {}
    set vo3 {}
    foreach frequency $frequencies {
        lassign [loaded $design $terms $signals $frequency] value1 value2 value3
        lappend vo1 $value1
        lappend vo2 $value2
        lappend vo3 $value3
    }
    return [list $vo1 $vo2 $vo3]
}

proc biquad::depth {ratio} {
    if {![gmid::finite $ratio] || $ratio < 0} {
        error "a notch ratio is a number of 0 or more, not: $ratio"
    }
    if {$ratio < 1e-15} {
        return 300.0
    }
    return [expr {-20 * log10($ratio)}]
}

# NGSPICE OUTPUT
# Every pole line of a .pz run, as {real imaginary} in rad/s. With count
# any, two or more are taken.
proc biquad::read_poles {text {count 2}} {
    set poles {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match pole(* $line]} {
            continue
        }
        if {![regexp {^pole\(\d+\) = (\S+),(\S+)$} $line -> real imaginary]
                || ![gmid::finite $real] || ![gmid::finite $imaginary]} {
            error "unparsable pole line: $line"
        }
        lappend poles [list $real $imaginary]
    }
    if {$count eq "any"} {
        if {[llength $poles] < 2} {
            error "expected two poles or more, found [llength $poles]"
        }
    } elseif {[llength $poles] != $count} {
        error "expected $count poles, found [llength $poles]"
    }
    return $poles
}

# Reads a wrdata file of complex vectors written with wr_singlescale and
# wr_vecnames: frequency, then the real and imaginary part of each vector.
proc biquad::read_ac {path} {
    lassign [gmid::read_wrdata $path] header rows
    if {[lindex $header 0] ne "frequency" || [llength $header] < 3 || [llength $header] % 2 == 0} {
        error "no ac header in $path: $header"
    }
    set names {}
    foreach {real imaginary} [lrange $header 1 end] {
        if {$real ne $imaginary} {
            error "ac header of $path does not pair real and imaginary parts: $header"
        }
        lappend names $real
    }
    if {![llength $rows]} {
        error "no ac points in $path"
    }

    set frequencies {}
    set responses [lrepeat [llength $names] {}]
    foreach row $rows {
        lappend frequencies [lindex $row 0]
        set index 0
        foreach {real imaginary} [lrange $row 1 end] {
            lset responses $index [concat [lindex $responses $index] [list [list $real $imaginary]]]
            incr index
        }
    }
    return [dict create names $names frequencies $frequencies responses $responses]
}

# POLE-PAIR FIT
# Fits N(s) / (s^2 + a1 s + a0), one denominator for every output, by linear
# least squares on N - H D = H s^2 (Levy), then reweighted by 1 / |D| from the
# last solution (Sanathanan and Koerner) a fixed number of times. s is scaled
# to the centre of the points and each output to its largest magnitude, which
# keeps the normal equations well enough conditioned to solve directly.
proc biquad::fit_once {frequencies responses} {
    variable pi
    set reference [expr {2 * $pi * sqrt([lindex $frequencies 0] * [lindex $frequencies end])}]
    set outputs [llength $responses]
    set unknowns [expr {2 + 3 * $outputs}]

    set scales {}
    foreach values $responses {
        set largest 0.0
        foreach value $values {
            set largest [expr {max($largest, [::math::complexnumbers::mod $value])}]
        }
        if {$largest == 0} {
            error "an output is zero at every point of the fit"
        }
        lappend scales $largest
    }

    set weights [lrepeat [llength $frequencies] 1.0]
    for {set pass 0} {$pass < 4} {incr pass} {
        set normal [lrepeat $unknowns [lrepeat $unknowns 0.0]]
        set right [lrepeat $unknowns 0.0]
        set output 0
        foreach values $responses scale $scales {
            set column [expr {2 + 3 * $output}]
            foreach frequency $frequencies value $values weight $weights {
                set x [expr {2 * $pi * $frequency / $reference}]
                set hr [expr {[lindex $value 0] / $scale}]
                set hi [expr {[lindex $value 1] / $scale}]
                set rows [list \
                    [list 0 [expr {-$weight * $hr}] 1 [expr {$weight * $x * $hi}] \
                        $column $weight [expr {$column + 2}] [expr {-$weight * $x * $x}]] \
                    [expr {-$weight * $x * $x * $hr}] \
                    [list 0 [expr {-$weight * $hi}] 1 [expr {-$weight * $x * $hr}] \
                        [expr {$column + 1}] [expr {$weight * $x}]] \
                    [expr {-$weight * $x * $x * $hi}]]
                foreach {row target} $rows {
                    foreach {i vi} $row {
                        lset right $i [expr {[lindex $right $i] + $vi * $target}]
                        foreach {j vj} $row {
                            lset normal $i $j [expr {[lindex $normal $i $j] + $vi * $vj}]
                        }
                    }
                }
            }
            incr output
        }
        if {[catch {::math::linearalgebra::solveGauss $normal $right} solution]} {
            error "the pole-pair fit is singular: the points hold no pole pair"
        }
        lassign $solution a0 a1

        set weights {}
        foreach frequency $frequencies {
            set x [expr {2 * $pi * $frequency / $reference}]
            lappend weights [expr {1.0 / hypot($a0 - $x * $x, $a1 * $x)}]
        }
    }

    foreach value $solution {
        if {![gmid::finite $value]} {
            error "the pole-pair fit did not converge: $solution"
        }
    }
    if {$a0 <= 0 || $a1 <= 0} {
        error [format "the fit found no stable pole pair (s^2 %+.4g s %+.4g at the centre of the points)" $a1 $a0]
    }

    set denominator [list [expr {$a0 * $reference * $reference}] [expr {$a1 * $reference}] 1.0]
    set numerators {}
    set residual 0.0
    set output 0
    foreach values $responses scale $scales {
        lassign [lrange $solution [expr {2 + 3 * $output}] [expr {4 + 3 * $output}]] b0 b1 b2
        set numerator [list \
            [expr {$b0 * $scale * $reference * $reference}] \
            [expr {$b1 * $scale * $reference}] \
            [expr {$b2 * $scale}]]
        lappend numerators $numerator
        foreach frequency $frequencies value $values {
            set error [::math::complexnumbers::mod [::math::complexnumbers::- \
                [response $numerator $denominator $frequency] $value]]
            set residual [expr {max($residual, $error / $scale)}]
        }
        incr output
    }
    set omega [expr {sqrt([lindex $denominator 0])}]
    return [dict create \
        omega $omega \
        fo [expr {$omega / (2 * $pi)}] \
        q [expr {$omega / [lindex $denominator 1]}] \
        denominator $denominator \
        numerators $numerators \
        residual $residual \
        points [llength $frequencies]]
}

# Fits every point, then once more on the points within a factor window of
# the first fo. The fit fails where the model misses a point by more than
# limit of that output's largest magnitude.
proc biquad::fit {frequencies responses {limit 0.01} {window 2.0}} {
    if {![gmid::finite $limit] || $limit <= 0} {
        error "a fit limit is a positive number, not: $limit"
    }
    if {![gmid::finite $window] || $window <= 1} {
        error "a fit window is a number over 1, not: $window"
    }
    if {![llength $responses]} {
        error "no output to fit"
    }
    set previous 0
    foreach frequency $frequencies {
        if {![gmid::finite $frequency] || $frequency <= $previous} {
            error "fit frequencies must be positive and rising, not: $frequency"
        }
        set previous $frequency
    }
    foreach values $responses {
        if {[llength $values] != [llength $frequencies]} {
            error "an output has [llength $values] values for [llength $frequencies] frequencies"
        }
        foreach value $values {
            if {[llength $value] != 2 || ![gmid::finite [lindex $value 0]] || ![gmid::finite [lindex $value 1]]} {
                error "not a complex value: $value"
            }
        }
    }
    if {[llength $frequencies] < 5} {
        error "a pole-pair fit needs 5 points or more, got [llength $frequencies]"
    }

    set first [fit_once $frequencies $responses]
    set fo [dict get $first fo]
    set kept {}
    set index 0
    foreach frequency $frequencies {
        if {$frequency >= $fo / $window && $frequency <= $fo * $window} {
            lappend kept $index
        }
        incr index
    }
    if {[llength $kept] < 5} {
        error [format "only %d points lie within a factor %g of the first fit's %.6g Hz" \
            [llength $kept] $window $fo]
    }
    set subset [lrange $frequencies [lindex $kept 0] [lindex $kept end]]
    set values {}
    foreach output $responses {
        lappend values [lrange $output [lindex $kept 0] [lindex $kept end]]
    }
    set result [fit_once $subset $values]
    if {[dict get $result residual] > $limit} {
        error [format "the pole-pair fit misses by %.3g %% of an output's peak, over the limit of %.3g %%" \
            [expr {100 * [dict get $result residual]}] [expr {100 * $limit}]]
    }
    return $result
}

# THIRD-POLE FIT
# The pole pair with one more real pole: N(s) / ((s^2 + a1 s + a0)(s + p)),
# fitted as fit_once fits the pair, with numerators of third order. It holds
# the pair fit where a pole of the DVCC bends the phase near fo. Returns the
# pair's fo and Q, the third pole in Hz and the residual as fit does.
proc biquad::fit_third {frequencies responses {limit 0.01}} {
    variable pi
    if {![gmid::finite $limit] || $limit <= 0} {
        error "a fit limit is a positive number, not: $limit"
    }
    set pair [fit $frequencies $responses 1.0 [expr {[lindex $frequencies end] / [lindex $frequencies 0]}]]
    set reference [expr {2 * $pi * sqrt([lindex $frequencies 0] * [lindex $frequencies end])}]
    set order 3
    set outputs [llength $responses]
    set unknowns [expr {$order + ($order + 1) * $outputs}]
    set scales [lmap values $responses {
        tcl::mathfunc::max {*}[lmap value $values {::math::complexnumbers::mod $value}]
    }]

    set weights [lrepeat [llength $frequencies] 1.0]
    for {set pass 0} {$pass < 6} {incr pass} {
        set normal [lrepeat $unknowns [lrepeat $unknowns 0.0]]
        set right [lrepeat $unknowns 0.0]
        set output 0
        foreach values $responses scale $scales {
            set column [expr {$order + ($order + 1) * $output}]
            foreach frequency $frequencies value $values weight $weights {
                set powers [powers [list 0.0 [expr {2 * $pi * $frequency / $reference}]] $order]
                set h [list [expr {[lindex $value 0] / $scale}] [expr {[lindex $value 1] / $scale}]]
                set terms {}
                for {set k 0} {$k < $order} {incr k} {
                    lappend terms $k [::math::complexnumbers::* [list -1.0 0.0] \
                        [::math::complexnumbers::* $h [lindex $powers $k]]]
                }
                for {set k 0} {$k <= $order} {incr k} {
                    lappend terms [expr {$column + $k}] [lindex $powers $k]
                }
                set target [::math::complexnumbers::* $h [lindex $powers $order]]
                foreach part {0 1} {
                    set row [lmap {index coefficient} $terms {list $index [expr {$weight * [lindex $coefficient $part]}]}]
                    set goal [expr {$weight * [lindex $target $part]}]
                    foreach entry $row {
                        lassign $entry i vi
                        lset right $i [expr {[lindex $right $i] + $vi * $goal}]
                        foreach other $row {
                            lassign $other j vj
                            lset normal $i $j [expr {[lindex $normal $i $j] + $vi * $vj}]
                        }
                    }
                }
            }
            incr output
        }
        if {[catch {::math::linearalgebra::solveGauss $normal $right} solution]} {
            error "the third-pole fit is singular"
        }
        set weights [lmap frequency $frequencies {
            set x [list 0.0 [expr {2 * $pi * $frequency / $reference}]]
            expr {1.0 / [::math::complexnumbers::mod [evaluate [concat [lrange $solution 0 [expr {$order - 1}]] 1.0] $x]]}
        }]
    }
    foreach value $solution {
        if {![gmid::finite $value]} {
            error "the third-pole fit did not converge: $solution"
        }
    }

    # the cubic factored from the pair fit's quadratic, in scaled s
    set denominator [concat [lrange $solution 0 [expr {$order - 1}]] 1.0]
    set omega [expr {[dict get $pair omega] / $reference}]
    lassign [quadratic_factor $denominator [expr {$omega / [dict get $pair q]}] [expr {$omega * $omega}]] \
        damping product rest
    set found [pair_from_poles [lmap pole [roots [list $product $damping 1.0]] {cscale $pole $reference}]]
    set third [expr {-[lindex $rest 0] / [lindex $rest 1] * $reference / (2 * $pi)}]
    if {$third >= 0} {
        error [format "the third pole lies at %.4g Hz, not in the left half-plane" $third]
    }

    set residual 0.0
    set output 0
    foreach values $responses scale $scales {
        set numerator [lrange $solution [expr {$order + ($order + 1) * $output}] [expr {$order + ($order + 1) * $output + $order}]]
        foreach frequency $frequencies value $values {
            set x [list 0.0 [expr {2 * $pi * $frequency / $reference}]]
            set model [::math::complexnumbers::/ [evaluate $numerator $x] [evaluate $denominator $x]]
            set error [::math::complexnumbers::mod [::math::complexnumbers::- $model \
                [list [expr {[lindex $value 0] / $scale}] [expr {[lindex $value 1] / $scale}]]]]
            set residual [expr {max($residual, $error)}]
        }
        incr output
    }
    if {$residual > $limit} {
        error [format "the third-pole fit misses by %.3g %% of an output's peak, over the limit of %.3g %%" \
            [expr {100 * $residual}] [expr {100 * $limit}]]
    }
    return [dict create fo [dict get $found fo] q [dict get $found q] \
        third $third residual $residual]
}

# 1, s, s^2 and up to s^order of a complex s
proc biquad::powers {s order} {
    set powers [list [list 1.0 0.0]]
    for {set k 1} {$k <= $order} {incr k} {
        lappend powers [::math::complexnumbers::* [lindex $powers end] $s]
    }
    return $powers
}

package provide biquad 1.0
