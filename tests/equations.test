package require tcltest
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set root [file dirname $testsFolder]
lappend auto_path [file join $root sizer]
package require biquad
package require math::calculus
source [file join $root sizer ngspice.tcl]
source [file join $testsFolder compare.tcl]
source [file join $testsFolder cases ideal generate.tcl]

set pi [expr {acos(-1)}]
set paper {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}
set unequal {R1 20e3 R2 10e3 C1 30e-12 C2 50e-12}

proc pair_misses {pair fo q tolerance} {
    concat \
        [miss fo [dict get $pair fo] $fo $tolerance] \
        [miss Q [dict get $pair q] $q $tolerance]
}

proc coefficient_misses {label measured expected} {
    set scale 0.0
    foreach value $expected {
        set scale [expr {max($scale, abs($value))}]
    }
    set misses {}
    foreach value $measured wanted $expected power {0 1 2} {
        if {abs($value - $wanted) > 1e-12 * $scale} {
            lappend misses [format "%s s^%d: %.10g against %.10g" $label $power $value $wanted]
        }
    }
    return $misses
}

# PAPER'S POINTS
test equations-paper-1 "10 kOhm and 50 pF give 318.3 kHz at Q = 1" -body {
    pair_misses [biquad::pair [biquad::design $paper]] 318.31e3 1.0 1e-4
} -result {}

test equations-paper-2 "R2 = 5 kOhm gives 450.16 kHz at Q = 1.414" -body {
    pair_misses [biquad::pair [biquad::design [dict replace $paper R2 5e3]]] 450.16e3 1.4142 1e-4
} -result {}

test equations-paper-3 "50 kOhm and 10 pF give 318.3 kHz at Q = 1" -body {
    pair_misses [biquad::pair [biquad::design R1 50e3 R2 50e3 C1 10e-12 C2 10e-12]] 318.31e3 1.0 1e-4
} -result {}

test equations-self-check "the layer's own check passes" -body {
    biquad::self_check
} -result ok

# EQUATION (1)
# Typed from Section 2 of the reference paper, one input at a time, as
# coefficients of s^0, s^1 and s^2.
proc equation_1 {values input} {
    dict with values {}
    set G1 [expr {1.0 / $R1}]
    set G2 [expr {1.0 / $R2}]
    switch -- $input {
        vin1 {return [list \
            [list [expr {$G1 * $G2}] 0 0] \
            [list [expr {$G1 * $G2}] [expr {$C2 * $G1}] 0] \
            [list 0 [expr {$C2 * $G1}] 0]]}
        vin2 {return [list \
            [list 0 [expr {$C1 * $G2}] 0] \
            [list 0 [expr {$C1 * $G2}] [expr {$C1 * $C2}]] \
            [list 0 0 [expr {$C1 * $C2}]]]}
        vin3 {return [list \
            [list 0 [expr {$C2 * $G1 - $C2 * $G2}] [expr {$C1 * $C2}]] \
            [list 0 [expr {-$C2 * $G2}] 0] \
            [list 0 [expr {-$C2 * $G1}] [expr {-$C1 * $C2}]]]}
        vin4 {return [list \
            [list [expr {-$G1 * $G2}] [expr {-$C1 * $G2}] 0] \
            [list 0 [expr {-$C2 * $G2}] 0] \
            [list [expr {$G1 * $G2}] [expr {$C1 * $G2 - $C2 * $G2}] 0]]}
    }
}

foreach input {vin1 vin2 vin3 vin4} {
    test equations-equation-1-$input "ideal numerators for $input alone follow equation (1)" -body {
        set transfer [biquad::transfer [biquad::design $unequal] $input]
        dict with unequal {}
        set misses [coefficient_misses "$input denominator" [dict get $transfer denominator] [list \
            [expr {1.0 / ($R1 * $R2)}] [expr {$C1 / $R2 + $C2 / $R1 - $C2 / $R2}] [expr {$C1 * $C2}]]]
        foreach output {vo1 vo2 vo3} expected [equation_1 $unequal $input] {
            lappend misses {*}[coefficient_misses "$input $output" [dict get $transfer $output] $expected]
        }
        set misses
    } -result {}
}

test equations-superposition "two inputs give the sum of their numerators" -body {
    set design [biquad::design $unequal]
    set both [biquad::transfer $design {vin2 vin4}]
    set two [biquad::transfer $design vin2]
    set four [biquad::transfer $design vin4]
    set misses {}
    foreach output {vo1 vo2 vo3} {
        set sum [lmap a [dict get $two $output] b [dict get $four $output] {expr {$a + $b}}]
        lappend misses {*}[coefficient_misses $output [dict get $both $output] $sum]
    }
    set misses
} -result {}

test equations-equation-3 "the nodal determinant is equation (3) with unequal tracking factors" -body {
    set design [biquad::design [concat $unequal {a1 0.98 a2 1.02 b1 0.99 b2 1.03}]]
    coefficient_misses denominator [dict get [biquad::transfer $design vin1] denominator] \
        [biquad::denominator $design]
} -result {}

test equations-equation-4 "equation (4) gives the roots of equation (3)" -body {
    set design [biquad::design [concat $unequal {a1 0.98 a2 1.02 b1 0.99 b2 1.03}]]
    set pair [biquad::pair $design]
    set roots [biquad::pair_from_poles [biquad::roots [biquad::denominator $design]]]
    pair_misses $roots [dict get $pair fo] [dict get $pair q] 1e-12
} -result {}

# THIRTEEN TYPES
# Typed from the list of Section 2 of the reference paper, in its order:
# signal inputs, conditions and the responses it names. Type (f) follows
# equation (1) at Vo3 (see doc/equations.md).
set paperTypes {
    a {vin1} {} {vo1 lowpass vo3 bandpass}
    b {vin2} {} {vo1 bandpass vo3 highpass}
    c {vin3} {{R2 = R1}} {vo1 highpass vo2 bandpass}
    d {vin4} {{C2 = C1}} {vo2 bandpass vo3 lowpass}
    e {vin1 vin3} {{R2 = R1}} {vo1 notch vo2 lowpass vo3 highpass}
    f {vin1 vin3} {{2 C2 G2 = C1 G2 + 2 C2 G1}} {vo1 allpass vo3 highpass}
    g {vin1 vin4} {{R2 = R1}} {vo1 bandpass vo2 lowpass}
    h {vin2 vin3} {{C2 = C1}} {vo2 highpass vo3 bandpass}
    i {vin2 vin4} {{C2 = C1}} {vo1 lowpass vo2 highpass vo3 notch}
    j {vin2 vin4} {{2 C2 G2 = 2 C1 G2 + C2 G1}} {vo1 lowpass vo3 allpass}
    k {vin3 vin4} {} {vo2 bandpass}
    l {vin1 vin3 vin4} {{C2 = C1} {R2 = 2 R1}} {vo1 highpass vo2 lowpass}
    m {vin2 vin3 vin4} {{R2 = R1} {C2 = 0.5 C1}} {vo2 highpass vo3 lowpass}
}

# Gains of the named responses at the proof values, worked from equation (1)
# by hand. With C1 = C2 = C and G1 = G2 = G, for example, type (k) gives
# Vo2 = -2 s C G / (s^2 C^2 + s C G + G^2), a bandpass gain of -2.
set handGains {
    a {vo1 1 vo3 1}
    b {vo1 1 vo3 1}
    c {vo1 1 vo2 -1}
    d {vo2 -1 vo3 1}
    e {vo1 1 vo2 1 vo3 -1}
    f {vo1 1 vo3 -1}
    g {vo1 -1 vo2 1}
    h {vo2 1 vo3 -1}
    i {vo1 -1 vo2 1 vo3 1}
    j {vo1 -1 vo3 1}
    k {vo2 -2}
    l {vo1 1 vo2 1}
    m {vo2 1 vo3 1}
}

# fo and Q at the proof values, worked from equation (4) by hand.
set handPairs {
    type_a 318.31e3 1.0    type_b 318.31e3 1.0    type_c 318.31e3 1.0
    type_d 318.31e3 1.0    type_e 318.31e3 1.0    type_f 450.16e3 1.4142
    type_g 318.31e3 1.0    type_h 318.31e3 1.0    type_i 318.31e3 1.0
    type_j 450.16e3 1.4142 type_k 318.31e3 1.0    type_l 225.08e3 0.70711
    type_m 450.16e3 0.70711
    type_a_unequal 290.58e3 5.4772 type_k_unequal 355.88e3 0.63888
}

foreach {letter signals conditions responses} $paperTypes {
    test equations-table-$letter "type ($letter) is held as the paper lists it" -body {
        set type [biquad::type $letter]
        list \
            [expr {[dict get $type signals] eq $signals}] \
            [expr {[lmap {text left right} [dict get $type conditions] {set text}] eq $conditions}] \
            [expr {[dict get $type responses] eq $responses}]
    } -result {1 1 1}
}

dict for {name case} $ideal_cases {
    if {![regexp {^type_([a-m])$} $name -> letter]} {
        continue
    }
    test equations-type-$letter "type ($letter) gives the responses that the paper names" -body {
        set transfer [biquad::type_transfer $letter [biquad::design [dict get $case values]]]
        set misses {}
        dict for {output kind} [dict get [biquad::type $letter] responses] {
            set found [biquad::classify [dict get $transfer $output] [dict get $transfer denominator]]
            if {$found ne $kind} {
                lappend misses "$output is $found, not $kind"
            }
        }
        set misses
    } -result {}

    test equations-gain-$letter "type ($letter) has the gains worked by hand" -body {
        set transfer [biquad::type_transfer $letter [biquad::design [dict get $case values]]]
        set misses {}
        dict for {output gain} [dict get $handGains $letter] {
            set kind [dict get $transfer kinds $output]
            lappend misses {*}[miss "$output $kind" \
                [biquad::gain $kind [dict get $transfer $output] [dict get $transfer denominator]] $gain 1e-9]
        }
        set misses
    } -result {}
}

foreach {name fo q} $handPairs {
    test equations-pair-$name "case $name has the fo and Q worked by hand" -body {
        pair_misses [biquad::pair [biquad::design [dict get $ideal_cases $name values]]] $fo $q 1e-4
    } -result {}
}

test equations-type-count "the layer holds thirteen types, a to m" -body {
    lmap letter {a b c d e f g h i j k l m} {biquad::type $letter}
    llength [dict keys $biquad::types]
} -result 13

test equations-type-f-vo2 "Vo2 of type (f) has its zero at +2 G1 / C1, so it is no lowpass" -body {
    set design [biquad::design [dict replace $paper R2 5e3]]
    set transfer [biquad::type_transfer f $design]
    set zero [expr {-[lindex [dict get $transfer vo2] 0] / [lindex [dict get $transfer vo2] 1]}]
    concat \
        [biquad::classify [dict get $transfer vo2] [dict get $transfer denominator]] \
        [miss zero $zero [expr {2.0 / (10e3 * 50e-12)}] 1e-9]
} -result other

# CONDITIONS
set refusals {
    c {R2 5e3} {R2 = R1}
    d {C2 20e-12} {C2 = C1}
    e {R2 10.1e3} {R2 = R1}
    f {R2 10e3} {2 C2 G2 = C1 G2 + 2 C2 G1}
    g {R1 9.9e3} {R2 = R1}
    h {C1 49.5e-12} {C2 = C1}
    i {C2 50.5e-12} {C2 = C1}
    j {C1 50e-12} {2 C2 G2 = 2 C1 G2 + C2 G1}
    l {C2 40e-12} {C2 = C1}
    l {R2 10e3} {R2 = 2 R1}
    m {R2 12e3} {R2 = R1}
    m {C2 50e-12} {C2 = 0.5 C1}
}
foreach {letter change condition} $refusals {
    test equations-refuse-$letter-[lindex $change 0] "type ($letter) is refused without $condition" -body {
        set values [dict merge [dict get $ideal_cases type_$letter values] $change]
        biquad::type_transfer $letter [biquad::design $values]
    } -returnCodes error -result "*needs $condition,*" -match glob
}

test equations-condition-past "R2 2e-9 above R1 is refused at a tolerance of 1e-9" -body {
    biquad::check_type e [biquad::design R1 50e3 R2 [expr {50e3 * (1 + 2e-9)}] C1 10e-12 C2 10e-12] 1e-9
} -returnCodes error -result "type (e) needs R2 = R1,*" -match glob

test equations-condition-within "R2 0.5e-9 above R1 passes at a tolerance of 1e-9" -body {
    biquad::check_type e [biquad::design R1 50e3 R2 [expr {50e3 * (1 + 0.5e-9)}] C1 10e-12 C2 10e-12] 1e-9
} -result e

test equations-condition-loose "a looser tolerance takes a trimmed R2" -body {
    biquad::check_type e [biquad::design R1 50e3 R2 48.7e3 C1 10e-12 C2 10e-12] 0.03
} -result e

# BAD INPUT
test equations-bad-type "an unknown type is refused" -body {
    biquad::type_transfer z [biquad::design $paper]
} -returnCodes error -result {unknown type z, the types are a to m}

test equations-bad-zero "a zero resistor is refused" -body {
    biquad::design R1 0 R2 10e3 C1 50e-12 C2 50e-12
} -returnCodes error -result {R1 must be positive, got 0}

test equations-bad-negative "a negative capacitor is refused" -body {
    biquad::design R1 10e3 R2 10e3 C1 50e-12 C2 -50e-12
} -returnCodes error -result {C2 must be positive, got -50e-12}

test equations-bad-factor "a zero tracking factor is refused" -body {
    biquad::design [concat $paper {b1 0}]
} -returnCodes error -result {b1 must be positive, got 0}

test equations-bad-missing "a missing value is refused" -body {
    biquad::design R1 10e3 C1 50e-12 C2 50e-12
} -returnCodes error -result {missing value R2}

test equations-bad-garbled "a garbled number is refused" -body {
    biquad::design R1 10e3 R2 1O0e3 C1 50e-12 C2 50e-12
} -returnCodes error -result {R2 is not a number: 1O0e3}

test equations-bad-suffix "a value with a SPICE suffix is refused" -body {
    biquad::design R1 10k R2 10e3 C1 50e-12 C2 50e-12
} -returnCodes error -result {R1 is not a number: 10k}

test equations-bad-infinite "an infinite value is refused" -body {
    biquad::design R1 Inf R2 10e3 C1 50e-12 C2 50e-12
} -returnCodes error -result {R1 is not a number: Inf}

test equations-bad-hex "a hexadecimal number is refused" -body {
    biquad::design R1 0x2710 R2 10e3 C1 50e-12 C2 50e-12
} -returnCodes error -result {R1 is not a number: 0x2710}

test equations-bad-padded "a number padded with blanks is refused" -body {
    biquad::design R1 10e3 R2 { 10e3 } C1 50e-12 C2 50e-12
} -returnCodes error -result {R2 is not a number:  10e3 }

test equations-bad-repeated "a value given twice is refused" -body {
    biquad::design R1 10e3 R2 10e3 C1 50e-12 C2 50e-12 R1 20e3
} -returnCodes error -result {R1 is given twice}

test equations-bad-range "values that give no finite omega_o are refused" -body {
    biquad::pair [biquad::design R1 1e-200 R2 1e-200 C1 1e-200 C2 1e-200]
} -returnCodes error -result {values out of range: *} -match glob

test equations-bad-design "a dictionary not made by biquad::design is refused" -body {
    biquad::transfer {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12} vin1
} -returnCodes error -result {not a design made by biquad::design: no G1}

foreach tolerance {-1e-9 x} {
    test equations-bad-tolerance-$tolerance "a tolerance of $tolerance is refused" -body {
        biquad::check_type e [biquad::design $paper] $tolerance
    } -returnCodes error -result "a tolerance is a number of 0 or more, not: $tolerance"
}

test equations-bad-name "an unknown value name is refused" -body {
    biquad::design R1 10e3 R2 10e3 R3 10e3 C1 50e-12 C2 50e-12
} -returnCodes error -result {unknown design value R3, the values are R1, R2, C1, C2, a1, a2, b1, b2}

test equations-bad-pairs "an odd list of values is refused" -body {
    biquad::design R1 10e3 R2
} -returnCodes error -result {design values come in name value pairs: R1 10e3 R2}

test equations-bad-input "an unknown input is refused" -body {
    biquad::transfer [biquad::design $paper] {vin1 vin5}
} -returnCodes error -result {unknown input vin5, the inputs are vin1, vin2, vin3, vin4}

test equations-bad-no-input "a transfer function needs an input" -body {
    biquad::transfer [biquad::design $paper] {}
} -returnCodes error -result {no input carries the signal}

test equations-bad-twice "an input named twice is refused" -body {
    biquad::transfer [biquad::design $paper] {vin1 vin1}
} -returnCodes error -result {an input is named twice: vin1 vin1}

test equations-unstable "a negative s term of equation (3) is refused" -body {
    biquad::type_transfer a [biquad::design R1 100e3 R2 10e3 C1 10e-12 C2 50e-12]
} -returnCodes error -result {no stable pole pair: *} -match glob

# CASE 8: SHORTCUTS
# With R2 halved Vo2 is no pure lowpass, so its -90 degree point and the gain
# there over the DC gain read neither fo nor Q.
set halved [biquad::transfer [biquad::design R1 50e3 R2 25e3 C1 10e-12 C2 10e-12] {vin1 vin3}]

proc halved_vo2 {frequency} {
    global halved
    return [biquad::response [dict get $halved vo2] [dict get $halved denominator] $frequency]
}

proc halved_vo2_real {frequency} {
    return [lindex [halved_vo2 $frequency] 0]
}

test equations-shortcut "with R2 halved the -90 degree point of Vo2 reads 367.6 kHz and 1.73" -body {
    set point [math::calculus::root_bisection halved_vo2_real 300e3 400e3 1e-3]
    set gain [expr {[math::complexnumbers::mod [halved_vo2 $point]] / [math::complexnumbers::mod [halved_vo2 1.0]]}]
    concat \
        [miss point $point 367.6e3 2e-4] \
        [miss gain $gain 1.732 2e-4] \
        [pair_misses [biquad::pair [biquad::design R1 50e3 R2 25e3 C1 10e-12 C2 10e-12]] 450.16e3 1.4142 1e-4]
} -result {}

# CLASSIFICATION
# Numerators over s^2 + s + 1, so omega_o = 1 and Q = 1.
foreach {label numerator kind} {
    lowpass {2 0 0} lowpass
    bandpass {0 -1 0} bandpass
    highpass {0 0 3} highpass
    notch {1 0 1} notch
    notch-off {1 0 2} other
    notch-inverted {-1 0 -1} notch
    notch-signs {1 0 -1} other
    allpass {1 -1 1} allpass
    allpass-damping {1 -0.5 1} other
    allpass-ends {1 -1 2} other
    lowpass-zero {1 1 0} other
    zero {0 0 0} zero
} {
    test equations-classify-$label "$numerator over s^2 + s + 1 is $kind" -body {
        biquad::classify $numerator {1 1 1}
    } -result $kind
}

test equations-classify-scaled "a notch with real values keeps its kind" -body {
    biquad::classify {4e-10 0 1e-22} {4e-10 2e-16 1e-22}
} -result notch

test equations-classify-near "a notch zero 1e-6 off omega_o is other" -body {
    biquad::classify {4.000004e-10 0 1e-22} {4e-10 2e-16 1e-22}
} -result other

# ROOTS AND POLES
test equations-roots-real "roots of (s + 1)(s + 1e6) keep the small root's digits" -body {
    set roots [biquad::roots {1e6 1000001.0 1.0}]
    lsort -real -index 0 [lmap root $roots {format %.9g [lindex $root 0]}]
} -result {-1000000 -1}

test equations-roots-order "roots of (s - 2)(s + 3) come out whichever sign leads" -body {
    set found {}
    foreach coefficients {{-6 1 1} {-6 -1 1}} {
        lappend found [lsort -real [lmap root [biquad::roots $coefficients] {format %.9g [lindex $root 0]}]]
    }
    set found
} -result {{-3 2} {-2 3}}

test equations-roots-first-order "a polynomial without s^2 is refused" -body {
    biquad::roots {1 2 0}
} -returnCodes error -result {not a second-order polynomial: 1 2 0}

test equations-poles-unstable "poles in the right half plane are refused" -body {
    biquad::pair_from_poles {{1e6 2e6} {1e6 -2e6}}
} -returnCodes error -result {poles * are not a stable pair} -match glob

test equations-poles-unpaired "poles that are not conjugate are refused" -body {
    biquad::pair_from_poles {{-1e6 2e6} {-1e6 -1e6}}
} -returnCodes error -result {poles * are not a conjugate pair} -match glob

# POLE-PAIR FIT
proc sweep {numerators denominator {points 151} {extra {}}} {
    set frequencies {}
    set responses [lrepeat [llength $numerators] {}]
    for {set index 0} {$index < $points} {incr index} {
        set frequency [expr {1e4 * pow(10, 3.0 * $index / ($points - 1))}]
        lappend frequencies $frequency
        set output 0
        foreach numerator $numerators {
            set value [biquad::response $numerator $denominator $frequency]
            if {$extra ne ""} {
                set value [math::complexnumbers::* $value [biquad::response {1 0 0} $extra $frequency]]
            }
            lset responses $output [concat [lindex $responses $output] [list $value]]
            incr output
        }
    }
    return [list $frequencies $responses]
}

proc type_sweep {letter values args} {
    set transfer [biquad::type_transfer $letter [biquad::design $values]]
    set numerators [lmap output {vo1 vo2 vo3} {dict get $transfer $output}]
    sweep $numerators [dict get $transfer denominator] {*}$args
}

test equations-fit-exact "the fit gives fo and Q of an exact type (e) response" -body {
    set fit [biquad::fit {*}[type_sweep e {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12}]]
    pair_misses $fit 318.3099e3 1.0 1e-6
} -result {}

test equations-fit-high-q "the fit gives fo and Q of a Q = 5.5 response" -body {
    set design [biquad::design $unequal]
    set pair [biquad::pair $design]
    set fit [biquad::fit {*}[type_sweep a $unequal]]
    pair_misses $fit [dict get $pair fo] [dict get $pair q] 1e-6
} -result {}

test equations-fit-one-output "the fit works on one output alone" -body {
    lassign [type_sweep e {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12}] frequencies responses
    pair_misses [biquad::fit $frequencies [lrange $responses 1 1]] 318.3099e3 1.0 1e-6
} -result {}

# A third pole at 1 MHz leaves a residual of about 1.2 %, which the limit is
# set around.
set thirdPole [list 1.0 [expr {1.0 / (2 * $pi * 1e6)}] 0.0]
test equations-fit-limit-past "a residual just over the limit fails the fit" -setup {
    lassign [sweep {{4e-10 0 0}} {4e-10 2e-16 1e-22} 151 $thirdPole] frequencies responses
    set residual [dict get [biquad::fit $frequencies $responses 1.0] residual]
} -body {
    biquad::fit $frequencies $responses [expr {0.99 * $residual}]
} -returnCodes error -result {the pole-pair fit misses by *} -match glob

test equations-fit-limit-within "a residual just under the limit passes the fit" -body {
    lassign [sweep {{4e-10 0 0}} {4e-10 2e-16 1e-22} 151 $thirdPole] frequencies responses
    set residual [dict get [biquad::fit $frequencies $responses 1.0] residual]
    set fit [biquad::fit $frequencies $responses [expr {1.01 * $residual}]]
    list [expr {$residual > 0.01}] [expr {[dict get $fit residual] == $residual}]
} -result {1 1}

test equations-fit-third-pole "a third pole at 1 MHz or 3 MHz moves the fitted fo" -body {
    set misses {}
    foreach pole {1e6 3e6} fo {312.33e3 318.00e3} residual {0.01244 0.000866} {
        set extra [list 1.0 [expr {1.0 / (2 * $pi * $pole)}] 0.0]
        set fit [biquad::fit {*}[sweep {{4e-10 0 0}} {4e-10 2e-16 1e-22} 151 $extra] 1.0]
        lappend misses {*}[miss "fo with $pole Hz" [dict get $fit fo] $fo 1e-4] \
            {*}[miss "residual with $pole Hz" [dict get $fit residual] $residual 0.01]
    }
    set misses
} -result {}

test equations-fit-worst-order "the residual is the worst output's, in either order" -body {
    lassign [sweep {{4e-10 0 0}} {4e-10 2e-16 1e-22} 151 $thirdPole] frequencies bent
    lassign [sweep {{0 0 -1e-22}} {4e-10 2e-16 1e-22} 151] frequencies clean
    set first [dict get [biquad::fit $frequencies [concat $bent $clean] 1.0] residual]
    set second [dict get [biquad::fit $frequencies [concat $clean $bent] 1.0] residual]
    set alone [dict get [biquad::fit $frequencies $clean] residual]
    list [expr {abs($first - $second) < 1e-9}] [expr {$first > 0.005}] [expr {$alone < 1e-9}]
} -result {1 1 1}

test equations-fit-unstable "a pole pair in the right half plane fails the fit" -body {
    biquad::fit {*}[sweep {{4e-10 0 0}} {4e-10 -2e-16 1e-22}]
} -returnCodes error -result {the fit found no stable pole pair*} -match glob

test equations-fit-few "four points are too few" -body {
    lassign [type_sweep e $paper 4] frequencies responses
    biquad::fit $frequencies $responses
} -returnCodes error -result {a pole-pair fit needs 5 points or more, got 4}

test equations-fit-lengths "an output with fewer values than frequencies fails" -body {
    lassign [type_sweep e $paper] frequencies responses
    biquad::fit $frequencies [list [lrange [lindex $responses 0] 1 end]]
} -returnCodes error -result {an output has 150 values for 151 frequencies}

test equations-fit-order "frequencies out of order fail" -body {
    lassign [type_sweep e $paper] frequencies responses
    biquad::fit [lreverse $frequencies] $responses
} -returnCodes error -result {fit frequencies must be positive and rising, not: *} -match glob

test equations-fit-garbled "a value that is not a complex number fails" -body {
    lassign [type_sweep e $paper] frequencies responses
    lset responses 0 3 {0.5 nan}
    biquad::fit $frequencies $responses
} -returnCodes error -result {not a complex value: 0.5 nan}

test equations-fit-zero "an output that is zero everywhere fails" -body {
    lassign [type_sweep e $paper] frequencies responses
    biquad::fit $frequencies [list [lrepeat [llength $frequencies] {0.0 0.0}]]
} -returnCodes error -result {an output is zero at every point of the fit}

test equations-fit-flat "a flat response holds no pole pair" -body {
    set frequencies [lmap index {1 2 3 4 5 6 7 8} {expr {$index * 1e5}}]
    biquad::fit $frequencies [list [lrepeat 8 {1.0 0.0}]]
} -returnCodes error -result {the pole-pair fit is singular: the points hold no pole pair}

foreach {label limit window message} {
    limit-zero 0 2 {a fit limit is a positive number, not: 0}
    limit-garbled 1x 2 {a fit limit is a positive number, not: 1x}
    window-one 0.01 1 {a fit window is a number over 1, not: 1}
    window-garbled 0.01 two {a fit window is a number over 1, not: two}
} {
    test equations-fit-$label "a fit $label is refused" -body {
        biquad::fit {*}[type_sweep e $paper] $limit $window
    } -returnCodes error -result $message
}

test equations-fit-window "a window with too few points fails" -body {
    lassign [type_sweep e $paper 11] frequencies responses
    biquad::fit $frequencies $responses 0.01 1.2
} -returnCodes error -result {only * points lie within a factor 1.2 of the first fit's *} -match glob

# NGSPICE OUTPUT
proc scratch {} {
    close [file tempfile folder equations]
    file delete $folder
    file mkdir $folder
    return $folder
}

proc write_file {folder name text} {
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set acHeader " frequency v(n1) v(n1) v(n2) v(n2)\n"
set acRow " 1.0e+04 9.9e-01 -3.1e-02 1.0e+00 -3.1e-02\n"

test equations-ac-read "a wrdata file gives frequencies and complex values" -setup {
    set folder [scratch]
} -body {
    set data [biquad::read_ac [write_file $folder ac.txt "$acHeader$acRow$acRow"]]
    list [dict get $data names] [llength [dict get $data frequencies]] [lindex [dict get $data responses] 1 0]
} -cleanup {
    file delete -force $folder
} -result {{v(n1) v(n2)} 2 {1.0e+00 -3.1e-02}}

foreach {label text message} [list \
    missing {} {no ngspice output at *} \
    header " freq v(n1) v(n1)\n 1.0e+04 9.9e-01 -3.1e-02\n" {no ac header in *} \
    unpaired " frequency v(n1) v(n2) v(n2) v(n1)\n$acRow" {ac header of * does not pair *} \
    short "$acHeader 1.0e+04 9.9e-01 -3.1e-02 1.0e+00\n" {line 2 of * has 4 fields, not 5} \
    nan "$acHeader 1.0e+04 9.9e-01 nan 1.0e+00 -3.1e-02\n" {line 2 of *: 'nan' is not a number} \
    blank "$acHeader\n$acRow" {line 2 of * has 0 fields, not 5} \
    empty $acHeader {no ac points in *}] {
    test equations-ac-$label "ac data that is $label fails" -setup {
        set folder [scratch]
        if {$label ne "missing"} {
            write_file $folder ac.txt $text
        }
    } -body {
        biquad::read_ac [file join $folder ac.txt]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -result $message -match glob
}

foreach {label text message} {
    garbled "pole(1) = -1.0e+06,1.7e+06\npole(2) = -1.0e+06 -1.7e+06\n" {unparsable pole line: *}
    nan "pole(1) = nan,nan\npole(2) = -1.0e+06,-1.7e+06\n" {unparsable pole line: *}
    single "pole(1) = -1.0e+06,1.7e+06\n" {expected two poles, found 1}
} {
    test equations-poles-$label "a pole listing that is $label fails" -body {
        biquad::read_poles $text
    } -returnCodes error -result $message -match glob
}

# IDEAL-SOURCE DECKS
set idealFolder [file join $testsFolder cases ideal]

test equations-decks-current "every committed deck is what generate.tcl writes now" -body {
    set misses {}
    dict for {name case} $ideal_cases {
        set path [file join $idealFolder $name.sp]
        if {![file exists $path]} {
            lappend misses "$name.sp is missing"
            continue
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {$text ne [ideal::deck $name $case]} {
            lappend misses "$name.sp differs"
        }
    }
    foreach path [glob -nocomplain -directory $idealFolder *.sp] {
        if {![dict exists $ideal_cases [file rootname [file tail $path]]]} {
            lappend misses "[file tail $path] has no case"
        }
    }
    set misses
} -result {}

# Every deck runs once, the runs spread over the cores.
set runFolder [scratch]
set jobs {}
dict for {name case} $ideal_cases {
    lappend jobs [list [file join $idealFolder $name.sp] [file join $runFolder $name] {}]
}
set runs [dict create]
if {[catch {ngspice::batch $jobs} logs]} {
    set runError $logs
} else {
    foreach name [dict keys $ideal_cases] log $logs {
        dict set runs $name log $log
        dict set runs $name ac [biquad::read_ac [file join $runFolder $name ac.txt]]
    }
}

proc run {name} {
    global runs runError
    if {[info exists runError]} {
        error $runError
    }
    return [dict get $runs $name]
}

proc fitted {name} {
    set ac [dict get [run $name] ac]
    return [biquad::fit [dict get $ac frequencies] [dict get $ac responses]]
}

proc case_transfer {name} {
    global ideal_cases
    set case [dict get $ideal_cases $name]
    return [biquad::type_transfer [dict get $case type] [biquad::design [dict get $case values]]]
}

proc case_pair {name} {
    global ideal_cases
    return [biquad::pair [biquad::design [dict get $ideal_cases $name values]]]
}

proc pz_pair {name} {
    return [biquad::pair_from_poles [biquad::read_poles [dict get [run $name] log]]]
}

dict for {name case} $ideal_cases {
    test equations-proof-fit-$name "case $name: the fit and the equation layer agree within 1 %" -body {
        set pair [case_pair $name]
        pair_misses [fitted $name] [dict get $pair fo] [dict get $pair q] 0.01
    } -result {}

    test equations-proof-pz-$name "case $name: the fit and .pz agree within 0.1 %" -body {
        set pz [pz_pair $name]
        pair_misses [fitted $name] [dict get $pz fo] [dict get $pz q] 0.001
    } -result {}

    test equations-proof-gain-$name "case $name: the gain of every output agrees within 1 %" -body {
        set fit [fitted $name]
        set transfer [case_transfer $name]
        set misses {}
        foreach output {vo1 vo2 vo3} numerator [dict get $fit numerators] {
            set kind [dict get $transfer kinds $output]
            set expected [biquad::gain $kind [dict get $transfer $output] [dict get $transfer denominator]]
            set measured [biquad::gain $kind $numerator [dict get $fit denominator]]
            lappend misses {*}[miss "$output $kind gain" $measured $expected 0.01]
        }
        set misses
    } -result {}

    if {[regexp {^type_([a-m])$} $name -> letter]} {
        test equations-proof-hand-$name "case $name: the fitted gains are those worked by hand" -body {
            set fit [fitted $name]
            set transfer [case_transfer $name]
            set misses {}
            dict for {output gain} [dict get $handGains $letter] {
                set index [lsearch {vo1 vo2 vo3} $output]
                set kind [dict get $transfer kinds $output]
                set measured [biquad::gain $kind [lindex [dict get $fit numerators] $index] [dict get $fit denominator]]
                lappend misses {*}[miss "$output $kind gain" $measured $gain 0.01]
            }
            set misses
        } -result {}
    }

    test equations-proof-ac-$name "case $name: every .ac point is within 0.1 % of the output's peak" -body {
        set ac [dict get [run $name] ac]
        set transfer [case_transfer $name]
        set misses {}
        foreach output {vo1 vo2 vo3} values [dict get $ac responses] {
            set expected [lmap frequency [dict get $ac frequencies] {
                biquad::response [dict get $transfer $output] [dict get $transfer denominator] $frequency
            }]
            set peak [tcl::mathfunc::max {*}[lmap value $expected {math::complexnumbers::mod $value}]]
            set worst 0.0
            foreach value $values wanted $expected {
                set error [math::complexnumbers::mod [math::complexnumbers::- $value $wanted]]
                set worst [expr {max($worst, $error / $peak)}]
            }
            if {$worst > 0.001} {
                lappend misses [format "%s misses by %.3g %% of its peak" $output [expr {100 * $worst}]]
            }
        }
        set misses
    } -result {}
}

foreach name {product_a1_0p97 product_a1_1p03 product_a2_0p97 product_a2_1p03
        product_b1_0p97 product_b1_1p03 product_b2_0p97 product_b2_1p03} {
    test equations-proof-tracking-$name "case $name: equation (4) agrees with .pz within 0.1 %" -body {
        set pair [case_pair $name]
        pair_misses [pz_pair $name] [dict get $pair fo] [dict get $pair q] 0.001
    } -result {}
}

test equations-proof-tracking-moves "the tracking cases move fo or Q by more than 1 % from the product point" -body {
    set product [pz_pair product]
    set still {}
    foreach name {product_a1_0p97 product_a1_1p03 product_a2_0p97 product_a2_1p03
            product_b1_0p97 product_b1_1p03 product_b2_0p97 product_b2_1p03} {
        set pair [pz_pair $name]
        if {abs([dict get $pair fo] / [dict get $product fo] - 1) < 0.01
                && abs([dict get $pair q] / [dict get $product q] - 1) < 0.01} {
            lappend still $name
        }
    }
    set still
} -result {}

# WORST DEVIATIONS
# Printed for doc/equations.md, which quotes them from a make test run.
proc deviation {measured expected} {
    return [expr {abs($measured / $expected - 1)}]
}

if {[catch {
    set worst [dict create fitFo 0 fitQ 0 pzFo 0 pzQ 0]
    dict for {name case} $ideal_cases {
        set fit [fitted $name]
        set pair [case_pair $name]
        set pz [pz_pair $name]
        dict set worst fitFo [expr {max([dict get $worst fitFo], [deviation [dict get $fit fo] [dict get $pair fo]])}]
        dict set worst fitQ [expr {max([dict get $worst fitQ], [deviation [dict get $fit q] [dict get $pair q]])}]
        dict set worst pzFo [expr {max([dict get $worst pzFo], [deviation [dict get $pz fo] [dict get $pair fo]])}]
        dict set worst pzQ [expr {max([dict get $worst pzQ], [deviation [dict get $pz q] [dict get $pair q]])}]
    }
    puts [format "ideal proof over %d cases: fit against the layer %.2g %% in fo and %.2g %% in Q,\
        .pz against the layer %.2g %% and %.2g %%" [dict size $ideal_cases] \
        [expr {100 * [dict get $worst fitFo]}] [expr {100 * [dict get $worst fitQ]}] \
        [expr {100 * [dict get $worst pzFo]}] [expr {100 * [dict get $worst pzQ]}]]
} message]} {
    puts "ideal proof: no summary, $message"
}

file delete -force $runFolder
cleanupTests
