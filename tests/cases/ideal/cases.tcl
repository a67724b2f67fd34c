# IDEAL-SOURCE CASES
# Each case names a type of the equation layer and the values of its deck.
# Tracking factors that are not given are 1.
set ideal_cases {
    type_a {type a values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_b {type b values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_c {type c values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_d {type d values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_e {type e values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_f {type f values {R1 10e3 R2 5e3 C1 50e-12 C2 50e-12}}
    type_g {type g values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_h {type h values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_i {type i values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_j {type j values {R1 10e3 R2 10e3 C1 25e-12 C2 50e-12}}
    type_k {type k values {R1 10e3 R2 10e3 C1 50e-12 C2 50e-12}}
    type_l {type l values {R1 10e3 R2 20e3 C1 50e-12 C2 50e-12}}
    type_m {type m values {R1 10e3 R2 10e3 C1 50e-12 C2 25e-12}}

    type_a_unequal {type a values {R1 20e3 R2 10e3 C1 30e-12 C2 50e-12}}
    type_k_unequal {type k values {R1 10e3 R2 20e3 C1 50e-12 C2 20e-12}}
    product {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12}}

    product_r2_half {type f values {R1 50e3 R2 25e3 C1 10e-12 C2 10e-12}}
    product_a1_0p97 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 a1 0.97}}
    product_a1_1p03 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 a1 1.03}}
    product_a2_0p97 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 a2 0.97}}
    product_a2_1p03 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 a2 1.03}}
    product_b1_0p97 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 b1 0.97}}
    product_b1_1p03 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 b1 1.03}}
    product_b2_0p97 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 b2 0.97}}
    product_b2_1p03 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 b2 1.03}}
    product_b2_1p01 {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12 b2 1.01}}
}

# SENSITIVITY CASES
# Each element of equation (5) moved by 1 % up and down at three points, and
# each point as it stands. These decks find the poles alone.
set sensitivity_points {
    product {type e values {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12}}
    unequal {type a values {R1 30e3 R2 60e3 C1 12e-12 C2 8e-12}}
    allpass {type f values {R1 50e3 R2 25e3 C1 10e-12 C2 10e-12}}
}
set sensitivity_cases {}
dict for {point case} $sensitivity_points {
    dict set sensitivity_cases sens_$point [dict merge $case {analysis poles}]
    foreach element {C1 C2 G1 G2 a1 a2 b1 b2} {
        foreach {direction factor} {up 1.01 down 0.99} {
            set design [biquad::perturbed [biquad::design [dict get $case values]] $element $factor]
            set values [dict filter $design key R1 R2 C1 C2 a1 a2 b1 b2]
            dict set sensitivity_cases sens_${point}_[string tolower $element]_$direction \
                [dict create type [dict get $case type] values $values analysis poles]
        }
    }
}

# NOTCH CASES
# Type (e) at the product point with terms of the notch budget: tracking
# factors and component values that differ from the product point, and Zx
# (real and imaginary part at omega_o, ohm), Cn and Gn from a node to ground.
# Terms that are not given are 0. Zx with Cn3 gives more than two poles, so
# the test takes the leading pair of .pz.
set notch_cases {}
foreach {name changes terms} {
    notch_a1_0p97         {a1 0.97}          {}
    notch_a1_0p99         {a1 0.99}          {}
    notch_a2_0p99         {a2 0.99}          {}
    notch_b1_0p99         {b1 0.99}          {}
    notch_b1_1p083        {b1 1.083}         {}
    notch_r1_1p01         {R1 50.5e3}        {}
    notch_a1_0p97_b2_1p03 {a1 0.97 b2 1.03}  {}
    notch_b2_1p03         {b2 1.03}          {}
    notch_c1_1p03         {C1 10.3e-12}      {}
    notch_c2_1p03         {C2 10.3e-12}      {}
    notch_cn1_100f        {}                 {Cn1 100e-15}
    notch_cn2_100f        {}                 {Cn2 100e-15}
    notch_cn3_50f         {}                 {Cn3 50e-15}
    notch_cn3_100f        {}                 {Cn3 100e-15}
    notch_cn3_150f        {}                 {Cn3 150e-15}
    notch_cn3_500f        {}                 {Cn3 500e-15}
    notch_cn3_150f_zx     {}                 {Cn3 150e-15 Zx {383 720}}
    notch_zx_500          {}                 {Zx {500 0}}
    notch_zx_j500         {}                 {Zx {0 500}}
    notch_gn1_100n        {}                 {Gn1 100e-9}
    notch_gn2_100n        {}                 {Gn2 100e-9}
    notch_gn3_100n        {}                 {Gn3 100e-9}
    notch_gn3_400n        {}                 {Gn3 400e-9}
    notch_gn3_1u          {}                 {Gn3 1e-6}
} {
    dict set notch_cases $name [dict create type e \
        values [dict merge {R1 50e3 R2 50e3 C1 10e-12 C2 10e-12} $changes] terms $terms analysis sweep]
}
