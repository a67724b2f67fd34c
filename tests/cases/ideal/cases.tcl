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
