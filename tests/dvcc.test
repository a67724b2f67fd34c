package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require dvcc
source [file join $root sizer ngspice.tcl]
source [file join $root tests compare.tcl]
source [file join $root tests benches.tcl]
set casesFolder [file join $root tests cases dvcc]
set pi [expr {acos(-1)}]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

set typical {name tt process tt temp 27}
set product {R1 {units 10 trim 0} R2 {units 10 trim 0} C1 {units 20} C2 {units 20}}

# CORNERS
test dvcc-corner-1 {the locked corners and the passive sections map to gm/ID tables} -body {
    lmap corner {{tt 27} {ss -40} {ff 125} {ll 125} {hh 27} {fs -40}} {
        lassign $corner process temperature
        passives::table_corner [dict create process $process temp $temperature]
    }
} -result {tt ss_cold ff_hot tt_hot tt fs_cold}

test dvcc-corner-2 {a process corner at 27 C other than tt has no tables} -body {
    passives::table_corner {process ss temp 27}
} -returnCodes error -result {no gm/ID tables for ss at 27 C}

test dvcc-corner-4 {an unknown kit section fails} -body {
    passives::table_corner {process nokit temp 27}
} -returnCodes error -match glob -result {unknown kit section nokit*}

test dvcc-corner-3 {a temperature without tables fails} -body {
    passives::table_corner {process tt temp 85}
} -returnCodes error -result {no gm/ID tables at 85 C}

# Bias currents go as UT over R(T): at 125 C with low resistors the unit reads
# 33972 / 10 Ohm against 5000.5 Ohm at tt and 27 C (the sizer's product table).
test dvcc-bias-1 {the bias factor at ll and 125 C, by hand} -body {
    miss factor [dvcc::bias_factor {process ll temp 125}] [expr {398.15 / 300.15 * 5000.49 / 3397.2}] 0.001
} -result {}

# With the flat body only the heads move: 2 x 188.2 / (5.674 + 1.41) Ohm
# falls from 0.99909 to 0.827 of its value at 25 C, 9.14 Ohm less at 125 C.
test dvcc-bias-2 {with the flat body the factor is the temperature ratio and the heads' law} -body {
    miss factor [dvcc::bias_factor {process tt temp 125} 1] [expr {398.15 / 300.15 * 5000.49 / 4991.35}] 0.0005
} -result {}

# DEVICES
test dvcc-device-1 {a device's gm is its gm/ID times its current, over its units} -body {
    set point [dvcc::device pfet 2 4 4e-6 tt]
    set table [gmid::point pfet 2 tt id_per_um [expr {4e-6 / 16}]]
    concat \
        [miss gm [dict get $point gm] [expr {[dict get $table gm_id] * 4e-6}] 1e-9] \
        [miss cgg [dict get $point cgg] [expr {[dict get $table cgg_per_um] * 16}] 1e-9]
} -result {}

test dvcc-device-2 {a current off the table fails} -body {
    dvcc::device nfet 2 1 1e-2 tt
} -returnCodes error -match glob -result {id per um * is outside the table of nfet_01v8 L = 2 um at tt*}

test dvcc-device-3 {gds at a drain voltage between the tables lies between them} -body {
    set low [dict get [dvcc::device nfet 2 32 4e-6 tt 0 0.2] gds]
    set high [dict get [dvcc::device nfet 2 32 4e-6 tt 0 0.9] gds]
    set middle [dvcc::gds_at nfet 2 32 4e-6 tt 0.55]
    concat [miss middle $middle [expr {($low + $high) / 2}] 1e-9] [expr {$low > $high ? {} : "low $low not above high $high"}]
} -result {}

test dvcc-saturation-1 {the saturation voltage is 2 ID / gm, at least 4 UT} -body {
    list [format %.4f [dvcc::saturation {gm_id 5.0} 27]] [format %.4f [dvcc::saturation {gm_id 30.0} 27]]
} -result {0.4000 0.1035}

# A strong-inversion device at gm/ID near 5 has a gm elasticity near 0.5, a
# weak-inversion one near 1.
test dvcc-elasticity-1 {gm against current falls from 1 towards 0.5 with inversion} -body {
    set weak [dvcc::elasticity [dvcc::device nfet 2 32 1e-6 tt] tt]
    set strong [dvcc::elasticity [dvcc::device nfet 2 1 30e-6 tt] tt]
    list [expr {$weak > 0.85 && $weak <= 1.05}] [expr {$strong > 0.4 && $strong < 0.75}]
} -result {1 1}

# MODEL CONSTANTS AGAINST THE KIT
test dvcc-drain-1 {the drain capacitance per um of the unit devices within 10 %} -body {
    set deck [file join $casesFolder drain.sp]
    concat [miss nfet [kit_figure $deck tt 27 nfet] [dict get $dvcc::drainCapacitance nfet] 0.1] \
        [miss pfet [kit_figure $deck tt 27 pfet] [dict get $dvcc::drainCapacitance pfet] 0.1]
} -result {}

# One degenerated device alone reads a larger share than the sizer's 0.6,
# which with the body effect left out puts Im(Zx) and the crossover of the
# product point near ngspice (dvcc-tracking-2, dvcc-loop-3). The test holds
# the device's share between 0.55 and 0.85, so that a share of the wrong
# order in the kit or in the deck shows.
test dvcc-gate-1 {the bootstrapped share of an output device's gate capacitance} -body {
    set share [kit_figure [file join $casesFolder gate.sp] tt 27 share]
    expr {$share >= 0.55 && $share <= 0.85 ? {} : "share $share"}
} -result {}

# X PORT AND LOOP BY HAND
# An operating point typed here: gmB 20 uS, gm_eff 40 uS, output resistance
# 4 MOhm, gate load 400 fF. Zx = 1 / (Ro gmB gmeff) + j omega Ca / (gmB gmeff).
set handOperating {
    gm_b 20e-6 gm_effective 40e-6 output_resistance 4e6 gate_load 400e-15
    gain 80.0 mirror_pole 1e12 output {ft 1e12}
}
test dvcc-zx-1 {Zx at 318.3 kHz, by hand} -body {
    lassign [dvcc::zx $handOperating 318.3e3] real imaginary
    concat [miss real $real 312.5 1e-9] [miss imaginary $imaginary [expr {2 * $pi * 318.3e3 * 400e-15 / 8e-10}] 1e-9]
} -result {}

# With R2 = 50 kOhm and 100 fF at n3 the loop is 80 x 40 uS x 50 kOhm = 160 at
# DC, the dominant pole at 1 / (2 pi 4 MOhm 400 fF) = 99.5 kHz, the node pole
# at 31.8 MHz. Alone, the crossover is gmB gmeff R2 / (2 pi Ca) = 15.9 MHz,
# and the node pole takes atan(15.9 / 31.8) = 26.6 degrees; solved together
# the crossover is 14.4 MHz and the margin 65.6 degrees.
test dvcc-loop-1 {crossover and margin of a two-pole loop, by hand} -body {
    set loop [dvcc::loop $handOperating {Gn3 0.0 Cn3 100e-15} 50e3]
    set omegaNode [expr {1.0 / (50e3 * 100e-15)}]
    set omegaUnity [expr {20e-6 * 40e-6 * 50e3 / 400e-15}]
    # |T| = 1 with both poles: omega^2 (1 + omega^2 / omegaNode^2) = omegaUnity^2
    set square [expr {$omegaNode * $omegaNode * (-1 + sqrt(1 + 4 * $omegaUnity * $omegaUnity / ($omegaNode * $omegaNode))) / 2}]
    set crossover [expr {sqrt($square) / (2 * $pi)}]
    set margin [expr {90 - atan(sqrt($square) / $omegaNode) * 180 / $pi}]
    concat [miss crossover [dict get $loop crossover] $crossover 0.01] [miss margin [dict get $loop margin] $margin 0.01]
} -result {}

test dvcc-loop-2 {a loop without gain fails} -body {
    dvcc::loop [dict replace $handOperating gain 1e-3] {Gn3 0.0 Cn3 100e-15} 50e3
} -returnCodes error -match glob -result {the X loop has no gain*}

# RULES
# Each rule just inside and just past its limit (limits inclusive)
set inside {x_port 2.0 margin 55.0 headroom 0.0 class_a 0.0 current 40.0 notch 25.0 notch_mc 25.0 noise 200e-6}
test dvcc-rules-1 {every figure at its limit meets its rule} -body {
    dvcc::misses $inside
} -result {}

foreach {index name value} {
    2 x_port 2.001 3 margin 54.99 4 headroom -0.001 11 class_a -0.001 5 current 40.01
    6 notch 24.99 7 notch_mc 24.99 8 noise 200.1e-6
} {
    test dvcc-rules-$index "$name just past its limit misses" -body {
        dvcc::misses [dict replace $inside $name $value]
    } -result $name
}

test dvcc-rules-9 {a missing figure fails} -body {
    dvcc::misses [dict remove $inside noise]
} -returnCodes error -result {no noise among the figures to judge}

test dvcc-rules-10 {a garbled figure fails} -body {
    dvcc::misses [dict replace $inside margin 5x5]
} -returnCodes error -result {margin is not a number: 5x5}

test dvcc-headroom-1 {the least headroom is found, values in one order} -body {
    dvcc::worst_headroom {tail 0.10 pair 0.03 output 0.50 class_a 1e-6}
} -result {pair 0.03}

test dvcc-headroom-2 {the least headroom is found, values in the other order} -body {
    dvcc::worst_headroom {output 0.50 pair 0.03 tail 0.10 class_a 1e-6}
} -result {pair 0.03}

# RANKING
proc screened {misses zx current} {
    set entry [dict create sizing {} zx_pct $zx margin 60.0 e_pct 1.0 noise 100e-6 current [expr {$current * 1e-6}] \
        headroom 0.1 class_a 1e-6]
    if {"noise" in $misses} {
        dict set entry noise 300e-6
    }
    return $entry
}
test dvcc-rank-1 {fewer screen misses rank first, then smaller Zx, in one order} -body {
    set ranked [dvcc::ranked [list [screened noise 1.0 20] [screened {} 3.0 20] [screened {} 2.0 30]]]
    lmap entry $ranked {dict get $entry zx_pct}
} -result {2.0 3.0 1.0}

test dvcc-rank-2 {the same candidates in the other order rank the same} -body {
    set ranked [dvcc::ranked [list [screened {} 2.0 30] [screened {} 3.0 20] [screened noise 1.0 20]]]
    lmap entry $ranked {dict get $entry zx_pct}
} -result {2.0 3.0 1.0}

test dvcc-rank-3 {equal Zx ranks by the lower current, both orders} -body {
    set first [dvcc::ranked [list [screened {} 2.0 30] [screened {} 2.0 20]]]
    set second [dvcc::ranked [list [screened {} 2.0 20] [screened {} 2.0 30]]]
    list [lmap entry $first {format %.0f [expr {[dict get $entry current] * 1e6}]}] \
        [lmap entry $second {format %.0f [expr {[dict get $entry current] * 1e6}]}]
} -result {{20 30} {20 30}}

test dvcc-better-1 {keys compare element by element, both orders} -body {
    list [dvcc::better {0 2.5 30} {0 2.6 20}] [dvcc::better {0 2.6 20} {0 2.5 30}] [dvcc::better {1 1.0 10} {0 9.0 90}]
} -result {1 0 0}

# NETLIST
set sizing [dict merge [dvcc::base_sizing $product] {
    pair_length 1 pair_units 2 output_current 4e-6 tail_current 2e-6 output_units 4 degeneration 1
    tail_units 32 sink_units 4 sink_degeneration 4 compensation 100e-15 cn3 10e-15 cn1 145e-15
}]

test dvcc-netlist-1 {one instance per unit device, and no m= anywhere} -body {
    set text [dvcc::netlist $sizing]
    set problems {}
    foreach device [dvcc::devices $sizing] {
        set role [dict get $device role]
        set count [regexp -all -line "^X${role}_\\d+ " $text]
        if {$count != [dict get $device units]} {
            lappend problems "$role: $count instances for [dict get $device units] units"
        }
    }
    if {[regexp -nocase {\sm(ult)?\s*=} $text]} {
        lappend problems "an m= is in the netlist"
    }
    set problems
} -result {}

test dvcc-netlist-2 {degeneration chains: one R unit per output device, four per sink, sixteen in the sink leg} -body {
    set text [dvcc::netlist $sizing]
    list [regexp -all -line {^Xrout_x_\d+ } $text] [regexp -all -line {^Xrsink_z1_\d+ } $text] \
        [regexp -all -line {^Xrleg_\d+ } $text]
} -result {1 4 16}

test dvcc-netlist-3 {the compensation goes to vdd, the added capacitance from X and Z2 to vss} -body {
    set text [dvcc::netlist $sizing]
    list [regexp -line {^Xcompensation amp vdd sky130_fd_pr__cap_mim_m3_1 } $text] \
        [regexp -line {^Xcn3 x vss sky130_fd_pr__cap_mim_m3_1 } $text] \
        [regexp -line {^Xcn1 z2 vss sky130_fd_pr__cap_mim_m3_1 w=8.36 l=8.36$} $text]
} -result {1 1 1}

test dvcc-netlist-4 {ports in the block's order with the two bias inputs} -body {
    lindex [split [dvcc::netlist $sizing] \n] 0
} -result {.subckt dvcc y1 y2 x z1 z2 vcm vdd vss bias_tail bias_sink}

test dvcc-netlist-5 {a Miller capacitor from the amplifier output to X is refused} -body {
    dvcc::netlist [dict replace $sizing compensation_to x]
} -returnCodes error -match glob -result {refused: a Miller capacitor from the amplifier output to X*}

test dvcc-netlist-6 {a compensation to an unknown node fails} -body {
    dvcc::netlist [dict replace $sizing compensation_to amp]
} -returnCodes error -result {the compensation goes to vdd or vss, not: amp}

test dvcc-netlist-7 {the bench's stand-in sources carry one tail unit's and one sink unit's current} -body {
    set text [benches::standin $sizing]
    list [regexp -line {^Itail vdd bias_tail 6.25e-08$} $text] [regexp -line {^Isink vdd bias_sink 1e-06$} $text]
} -result {1 1}

test dvcc-operating-1 {a sizing without a key fails} -body {
    dvcc::operating [dict remove $sizing tail_units] $typical
} -returnCodes error -match glob -result {key "tail_units" not known in dictionary}

# CANCELLATION
# Shortening R2 and adding capacitance at X must deepen the notch at tt.
# Capacitance at n3 is held by the margin, at n1 it is not, so n1 cancels
# more of e and the notch without the model's allowance is deeper there.
test dvcc-cancel-1 {the cancellation at n1 deepens the notch at tt, and more than at n3} -body {
    set plain [dict replace $sizing cn3 0.0 cn1 0.0]
    set corners [dict create tt [dict merge $typical {locked 1}]]
    set before [::math::complexnumbers::mod [dict get [dvcc::at_corner $plain $product $typical 0] e]]
    lassign [dvcc::cancel $plain $product $corners cn1] atN1 addedN1 notchN1
    lassign [dvcc::cancel $plain $product $corners cn3] atN3 addedN3 notchN3
    set after [::math::complexnumbers::mod [dict get [dvcc::at_corner [dict replace $plain cn1 $addedN1] $atN1 $typical 0] e]]
    list [expr {$after < $before / 4}] [expr {$notchN1 > $notchN3}] [expr {$addedN1 > 0}]
} -result {1 1 1}

test dvcc-cancel-2 {capacitance goes to n1 or n3 alone} -body {
    dvcc::cancel $sizing $product [dict create tt [dict merge $typical {locked 1}]] cn2
} -returnCodes error -result {capacitance is added at n1 or n3, not: cn2}

# SECTIONS, GDS AND OPERATING POINT BY HAND
test dvcc-corner-5 {sf has its own tables, the passive sections take tt's} -body {
    lmap corner {{sf -40} {sf 125} {hl 27} {lh 125}} {
        lassign $corner process temperature
        passives::table_corner [dict create process $process temp $temperature]
    }
} -result {sf_cold sf_hot tt tt_hot}

test dvcc-device-4 {gds outside 0.2 V to 0.9 V is held at the nearer table} -body {
    set low [dict get [dvcc::device nfet 2 32 4e-6 tt 0 0.2] gds]
    set high [dict get [dvcc::device nfet 2 32 4e-6 tt 0 0.9] gds]
    concat [miss below [dvcc::gds_at nfet 2 32 4e-6 tt 0.15] $low 1e-9] \
        [miss above [dvcc::gds_at nfet 2 32 4e-6 tt 1.2] $high 1e-9]
} -result {}

test dvcc-operating-2 {the compensation adds to the gate load one for one} -body {
    set small [dict get [dvcc::operating [dict replace $sizing compensation 100e-15] $typical] gate_load]
    set large [dict get [dvcc::operating [dict replace $sizing compensation 400e-15] $typical] gate_load]
    miss added [expr {$large - $small}] 300e-15 1e-6
} -result {}

# One R unit of 5000.49 Ohm under 4 uA drops 20.0 mV below the output
# device's source.
test dvcc-operating-3 {the amplifier output sits one vgs and the degeneration's drop below vdd} -body {
    set operating [dvcc::operating $sizing $typical]
    miss drop [expr {1.8 - [dict get $operating amplifier] - [dict get $operating output vgs]}] [expr {4e-6 * 5000.49}] 1e-5
} -result {}

# At tt the peak is 0.1 V over R2 of 10 units, 2.0 uA. The tail, the output
# device at the peak and the sink each add back to vcm - swing = 0.8 V.
test dvcc-headroom-3 {tail, output and sink headroom at tt by hand} -body {
    set operating [dvcc::operating $sizing $typical]
    set headroom [dict get $operating headroom]
    set peak [dvcc::device pfet 2 4 [expr {4e-6 + 0.1 / 50004.9}] tt]
    concat \
        [miss tail [expr {[dict get $headroom tail] + [dict get $operating pair vgs]
            + [dvcc::saturation [dict get $operating tail] 27]}] 0.8 1e-4] \
        [miss output [expr {[dict get $headroom output] + 6e-6 * 5000.49 + [dvcc::saturation $peak 27]}] 0.8 1e-4] \
        [miss sink [expr {[dict get $headroom sink] + 4e-6 * 4 * 5000.49
            + [dvcc::saturation [dict get $operating sink] 27]}] 0.8 1e-4]
} -result {}

# At ll and 125 C the bias factor is 1.95254 (dvcc-bias-1), so the output
# devices carry 7.810 uA. The peak scales as the resistors fall, 2.000 uA x
# 5000.49 / 3397.2, and leaves 7.810 - 2.944 = 4.866 uA of class A current.
test dvcc-headroom-4 {class A current at ll and 125 C by hand} -body {
    set operating [dvcc::operating $sizing {name ll_hot process ll temp 125}]
    miss class_a [dict get $operating headroom class_a] 4.8665e-6 0.002
} -result {}

# NODES AND LOOP BY HAND
# Every filter node carries 50 fF of load, 9.84 fF of drains (16 um of pfet
# and 16 um of nfet) and half a pair's cgg. A res_xhigh_po unit has 0.106
# fF/um2 x 5.674 x 16.175 um2 = 9.728 fF to substrate, a third of it at the
# node, 32.43 fF for the 10 units of R1 or R2.
test dvcc-nodes-1 {Cn2 by hand, and Cn3 above it by exactly cn3} -body {
    set operating [dvcc::operating $sizing $typical]
    set terms [dvcc::node_terms $operating $sizing $product]
    set expected [expr {50e-15 + 9.84e-15 + [dict get $operating pair cgg] / 2 + 32.43e-15}]
    concat [miss Cn2 [dict get $terms Cn2] $expected 0.001] \
        [miss "Cn3 - Cn2" [expr {[dict get $terms Cn3] - [dict get $terms Cn2]}] 10e-15 1e-6]
} -result {}

# The operating point of dvcc-loop-1 with the mirror pole at 60 MHz and an
# fT of 20 MHz, which puts the doublet's zero at 120 MHz and the late zero at
# 60 MHz. Solved numerically, |T| = 1 at 14.576 MHz, where the dominant pole
# takes 89.61 degrees, the node pole 24.60, the mirror pole 13.65 and the late
# zero 13.65, and the doublet's zero gives back 6.93: margin 45.40 degrees.
test dvcc-loop-4 {crossover and margin with the mirror doublet and the late zero} -body {
    set operating [dict replace $handOperating mirror_pole [expr {2 * $pi * 60e6}] output {ft 20e6}]
    set loop [dvcc::loop $operating {Gn3 0.0 Cn3 100e-15} 50e3]
    set misses [miss crossover [dict get $loop crossover] 14.576e6 0.002]
    if {abs([dict get $loop margin] - 45.40) > 0.1} {
        lappend misses [format "margin %.2f degrees" [dict get $loop margin]]
    }
    set misses
} -result {}

# 0.5 x 40 uS x 50 kOhm is exactly 1 in floating point.
test dvcc-loop-5 {a loop of unity gain at DC fails} -body {
    dvcc::loop [dict replace $handOperating gain 0.5] {Gn3 0.0 Cn3 100e-15} 50e3
} -returnCodes error -result {the X loop has no gain: 1 at DC}

# NOISE BY HAND
# The same device at two source voltages reads two noise tables, so the fit
# must not be shared. The current is used by no other test.
test dvcc-noise-1 {noise parts at vsb 0 and 0.2 V each follow their own table} -body {
    set point [dvcc::device nfet 1 3 1.3e-6 tt 0.2]
    set misses {}
    foreach vsb {0 0.2} {
        lassign [dvcc::noise_parts $point tt $vsb] white flicker
        lassign [dvcc::fit_noise $point tt $vsb] expectedWhite expectedFlicker
        lappend misses {*}[miss "white at $vsb" $white $expectedWhite 1e-9] \
            {*}[miss "flicker at $vsb" $flicker $expectedFlicker 1e-9]
    }
    set misses
} -result {}

# gm R = 20 uS x 50 kOhm = 1: the device's own noise falls by 4, and the
# resistor's 4kT/R = 3.3152e-25 A2/Hz at 27 C reaches the drain as a quarter.
test dvcc-noise-2 {a degenerated device's noise by hand} -body {
    lassign [dvcc::degenerated {4e-25 4e-20} 20e-6 50e3 27] white flicker
    lassign [dvcc::degenerated {4e-25 4e-20} 20e-6 0 27] plainWhite plainFlicker
    concat [miss white $white [expr {1e-25 + 8.288e-26}] 1e-4] [miss flicker $flicker 1e-20 1e-9] \
        [miss "white without R" $plainWhite 4e-25 1e-9] [miss "flicker without R" $plainFlicker 4e-20 1e-9]
} -result {}

# A degeneration of 1e15 Ohm silences one leg of the output stage. The two
# legs' parts at Z1 add up to the whole, and the sinks carry 56 % of it.
test dvcc-noise-3 {the output devices' and the sinks' noise both reach Vo2} -body {
    set operating [dvcc::operating $sizing $typical]
    set parts {}
    foreach silenced {{} sink_resistance resistance} {
        set run [dvcc::noise [expr {$silenced eq "" ? $operating : [dict replace $operating $silenced 1e15]}] $product $typical]
        lappend parts [expr {[dict get $run rms] ** 2 * [dict get $run shares z1] / 100}]
    }
    lassign $parts whole outputs sinks
    concat [miss sum [expr {$outputs + $sinks}] $whole 1e-6] [miss "sinks' share" [expr {$sinks / $whole}] 0.56 0.05]
} -result {}

# RANDOM PART BY HAND
# Without degeneration beta1 moves as the gm elasticity times gm/ID times the
# threshold's sigma. The pfet at L = 2 um has an Avt of 9.499 mV um, so four
# units (16 um x 2 um) show 9.499 / sqrt(32) = 1.679 mV.
test dvcc-random-1 {sigma of beta1 without degeneration by hand} -body {
    set plain [dict replace $sizing degeneration 0]
    set operating [dvcc::operating $plain $typical]
    set filter [dvcc::filter $product $typical]
    set terms [dvcc::terms_of $operating [dvcc::node_terms $operating $plain $product] [dict get [biquad::pair $filter] fo]]
    set random [dvcc::random $operating $plain $product $filter $terms]
    set output [dict get $operating output]
    set expected [expr {100 * [dvcc::elasticity $output tt] * [dict get $output gm_id] * 1.679e-3}]
    miss beta1 [dict get $random beta1_pct] $expected 0.001
} -result {}

# CANCELLATION LIMITS
# With 300 fF of compensation the imaginary part of e wants 220 fF at n1,
# more than n3 may take.
test dvcc-cancel-3 {capacitance at n1 may pass the 200 fF limit of n3} -body {
    set compensated [dict replace $sizing compensation 300e-15 cn3 0.0 cn1 0.0]
    set added [lindex [dvcc::cancel $compensated $product [dict create tt [dict merge $typical {locked 1}]] cn1] 1]
    format %.0f [expr {1e15 * $added}]
} -result 220

# With 100 fF of compensation the margin at tt is 55.4 degrees with 15 fF at
# n3 and 54.7 degrees with 20 fF.
test dvcc-cancel-4 {the most capacitance at n3 is the last step that keeps the margin} -body {
    set plain [dict replace $sizing cn3 0.0 cn1 0.0]
    set most [dvcc::most_cn3 $plain $product [dict create tt [dict merge $typical {locked 1}]]]
    format %.0f [expr {1e15 * $most}]
} -result 15

# CURRENTS AND SCREEN
# At tt: two tails of 2 uA and three output legs of 4 uA, legs of 2 / 32 and
# 4 / 4 uA, and the reference's two legs of 8 PMOS units at 62.5 nA.
test dvcc-current-1 {the DVCC's, the legs' and the total current at tt by hand} -body {
    set figures [dvcc::at_corner $sizing $product $typical 0]
    concat [miss dvcc [dict get $figures dvcc_current] 16e-6 1e-9] \
        [miss legs [dict get $figures bias_current] 1.0625e-6 1e-9] \
        [miss reference [dict get $figures reference_current] 1e-6 1e-9] \
        [miss total [dict get $figures current] 18.0625e-6 1e-9]
} -result {}

# The hot current is 1.95254 x 18.0625 uA at ll and 125 C. The least
# headroom is taken over unequal corners, in both orders.
test dvcc-screen-1 {the screen reads the hot current at ll_hot and the least headroom of the corners} -body {
    set cold {name ss_cold process ss temp -40}
    set hot {name ll_hot process ll temp 125}
    set least [lmap corner [list $typical $cold $hot] {
        lindex [dvcc::worst_headroom [dict get [dvcc::operating $sizing $corner] headroom]] 1
    }]
    set misses [expr {[tcl::mathfunc::min {*}$least] < [tcl::mathfunc::max {*}$least] ? {} : [list "equal headroom $least"]}]
    foreach corners [list [dict create tt $typical ss_cold $cold ll_hot $hot] [dict create ll_hot $hot tt $typical ss_cold $cold]] {
        set screened [dvcc::screen [dict replace $sizing compensation 0.0] $product $corners]
        lappend misses {*}[miss current [dict get $screened current] [expr {1.95254 * 18.0625e-6}] 0.001] \
            {*}[miss headroom [dict get $screened headroom] [tcl::mathfunc::min {*}$least] 1e-9]
    }
    set misses
} -result {}

test dvcc-screen-2 {the current and class A screens just past their limits} -body {
    set entry [screened {} 2.0 20]
    list [dvcc::screen_misses [dict replace $entry current 40.01e-6]] [dvcc::screen_misses [dict replace $entry class_a 0.0]] \
        [dvcc::screen_misses $entry]
} -result {current class_a {}}

# SEARCH
test dvcc-candidates-1 {every combination of the choices, the last choice turning fastest} -body {
    list [dvcc::candidates {a {1 2} b {3 4 5}}] [llength [dvcc::candidates $dvcc::choices]]
} -result {{{a 1 b 3} {a 1 b 4} {a 1 b 5} {a 2 b 3} {a 2 b 4} {a 2 b 5}} 810}

test dvcc-better-2 {an equal key is not better} -body {
    dvcc::better {0 2.5 30} {0 2.5 30}
} -result 0

# tt is locked and ll_hot is not. ll_hot has the larger Zx, the lower notch
# and the higher noise, so the worst Zx comes from ll_hot and the least notch
# and the worst noise from tt alone. Both orders of the corners.
test dvcc-judge-1 {worst Zx over every corner, notch and noise over the locked corners} -body {
    set misses {}
    foreach corners [list \
            [dict create tt [dict merge $typical {locked 1}] ll_hot {name ll_hot process ll temp 125 locked 0}] \
            [dict create ll_hot {name ll_hot process ll temp 125 locked 0} tt [dict merge $typical {locked 1}]]] {
        set judged [dvcc::judge $sizing $product $corners]
        set figures [dict get $judged figures]
        set hot [dict get $figures ll_hot rt zx_pct]
        set notch [expr {min([dict get $figures tt rt notch], [dict get $figures tt flat notch])}]
        if {$hot <= [dict get $figures tt rt zx_pct] || [dict get $figures ll_hot flat notch] >= $notch
                || [dict get $judged noise ll_hot rms] <= [dict get $judged noise tt rms]} {
            lappend misses "ll_hot is not the worse corner"
        }
        lappend misses {*}[miss "worst Zx" [dict get $judged worst_zx_pct] $hot 1e-9] \
            {*}[miss notch [dict get $judged least_notch] $notch 1e-9] \
            {*}[miss noise [dict get $judged worst_noise] [dict get $judged noise tt rms] 1e-9]
    }
    set misses
} -result {}

# NETLIST BY HAND
test dvcc-netlist-8 {units per role with six output units} -body {
    lmap device [dvcc::devices [dict replace $sizing output_units 6]] {
        list [dict get $device role] [dict get $device units]
    }
} -result {{pair_y1 2} {pair_y2 2} {pair_x 2} {pair_vcm 2} {tail_y 32} {tail_x 32} {load_diode 1} {load_out 1} {output_x 6} {output_z1 6} {output_z2 6} {sink_x 4} {sink_z1 4} {sink_z2 4} {bias_tail 1} {bias_sink 1}}

test dvcc-netlist-9 {output devices and sinks: drain at the port, source on its own chain} -body {
    set text [dvcc::netlist $sizing]
    lmap output {x z1 z2} {
        list [regexp -line "^Xoutput_${output}_1 $output amp source_$output vdd " $text] \
            [regexp -line "^Xsink_${output}_1 $output bias_sink sink_$output vss " $text]
    }
} -result {{1 1} {1 1} {1 1}}

test dvcc-netlist-10 {a chain of three R units in series, and no line for none} -body {
    list [passives::chain_lines r a b 3 R] [passives::chain_lines r a b 0 R]
} -result {{{Xr_1 a r_1 vss R} {Xr_2 r_1 r_2 vss R} {Xr_3 r_2 b vss R}} {}}

test dvcc-netlist-11 {without degeneration the sources sit on the rails and no ideal element is written} -body {
    set text [dvcc::netlist [dict replace $sizing degeneration 0 sink_degeneration 0]]
    list [regexp -all -line {^[VIEFGHBLR]} $text] [regexp -line {^Xoutput_z1_1 z1 amp vdd vdd } $text] \
        [regexp -line {^Xsink_x_1 x bias_sink vss vss } $text] [regexp -line {^Xbias_sink_1 bias_sink bias_sink vss vss } $text] \
        [regexp {source_|sink_leg} $text]
} -result {0 1 1 1 0}

# BUDGET
# With R1 and R2 equal the ideal filter has no e, so the four lines of the
# budget add up to all of it less their small cross terms.
test dvcc-budget-1 {the lines of the budget add up to all the terms together} -body {
    set lines [dict get [dvcc::budget $sizing $product] e_pct]
    set real 0.0
    set imaginary 0.0
    foreach name {r2 zx_cn3 gn2_gn3 cn1 cn2_gn1} {
        lassign [dict get $lines $name] partReal partImaginary
        set real [expr {$real + $partReal}]
        set imaginary [expr {$imaginary + $partImaginary}]
    }
    lassign [dict get $lines all] allReal allImaginary
    if {abs($real - $allReal) > 0.05 || abs($imaginary - $allImaginary) > 0.05} {
        return [format "sum %.3f%+.3fj %% against all %.3f%+.3fj %%" $real $imaginary $allReal $allImaginary]
    }
} -result {}

# SECOND SIMULATION
# The product point is sized once and run as kit devices: type (e) with the
# body noise sources and three tracking copies, the X loop broken at the X
# pair, an operating point started near the second DC solution, vdd ramps at
# tt, ss -40 C and ff 125 C, and 40 tt_mm samples.
# The runs start with the first test that needs them, so that a selection of
# the other tests runs without them.
set work [scratch]
set folder [file join $work product]
set setupError {}
set simulated 0

proc second_simulation {} {
    global root folder sizeStatus sizeOutput design passives fo r2 spice logs setupError
    set sized [catch {exec tclsh [file join $root sizer size.tcl] -fo 318.3e3 -q 1 -type e -out $folder 2>@1} sizeOutput sizeOptions]
    set sizeStatus [expr {$sized ? [lindex [dict get $sizeOptions -errorcode] 2] : 0}]
    if {[catch {
        set design [read_text [file join $folder design.tcl]]
        set passives [dict get $design passives]
        set fo [dict get $design predicted tt fo]
        set r2 [dict get $design passives R2 ohm]
        set spice [file join $folder bench.spice]
        write_text $spice [join [list [read_text [file join $folder dvcc.spice]] \
            [benches::standin [dict get $design dvcc sizing]]] \n]
        set jobs {}
        set names {}

        # type (e) with noise and tracking
        write_text [file join $folder noisy.spice] [ngspice::body_noise [read_text $spice] tt]
        set lines [concat [benches::head "type (e) and tracking copies of the sized DVCC" [file join $folder noisy.spice]] \
            [split [ngspice::body_noise [join [benches::filter_lines $passives] \n] tt] \n] \
            [benches::tracking_lines $passives] \
            [benches::control [concat {op "print i(vdd)" "print v(xdvcc.amp) v(xdvcc.tail_x)"} \
                [benches::filter_control $fo] [benches::tracking_control $fo $r2] \
                {"noise v(n2) vsig dec 50 1k 1meg" "print onoise_total"}]]]
        write_text [file join $folder filter.sp] [join $lines \n]
        lappend jobs [list [file join $folder filter.sp] [file join $folder filter] [ngspice::kit_lines tt 27]]
        lappend names filter

        # the same without the capacitance that the cancellation added
        set text [read_text $spice]
        regsub -all -line {^Xcn[13] .*$} $text {} text
        write_text [file join $folder plain.spice] $text
        set lines [concat [benches::head "type (e) without the added capacitance" [file join $folder plain.spice]] \
            [benches::filter_lines $passives] [benches::control [benches::filter_control $fo]]]
        write_text [file join $folder plain.sp] [join $lines \n]
        lappend jobs [list [file join $folder plain.sp] [file join $folder plain] [ngspice::kit_lines tt 27]]
        lappend names plain

        # X loop broken at the X pair's gate
        set text [read_text $spice]
        regsub -all -line {^(Xpair_x_\d+ mirror) x } $text {\1 feedback } text
        regsub {(\.subckt dvcc [^\n]*)} $text {\1 feedback} text
        write_text [file join $folder loop.spice] $text
        set lines [concat [benches::head "X loop broken at the X pair" [file join $folder loop.spice]] \
            [string map {"vcm vdd 0 bias_tail bias_sink dvcc" "vcm vdd 0 bias_tail bias_sink feedback dvcc"} \
                [benches::filter_lines $passives]] \
            {"Lbreak n3 feedback 1e6" "Cbreak feedback inject 1" "Vinject inject 0 dc 0 ac 1"} \
            [benches::control {"alter vsig ac = 0" "op" "ac dec 100 1meg 1g" "let loop = -v(n3) / v(feedback)"
                "let magnitude = abs(loop)" "meas ac crossover when magnitude=1 fall=1"
                "let phase = 180 + 180 / pi * cph(loop)" "meas ac margin find phase at=crossover"}]]
        write_text [file join $folder loop.sp] [join $lines \n]
        lappend jobs [list [file join $folder loop.sp] [file join $folder loop] [ngspice::kit_lines tt 27]]
        lappend names loop

        # second DC solution: an operating point started near it
        set lines [concat [benches::head "operating point started near the second solution" $spice] \
            [benches::filter_lines $passives] {".nodeset v(xdvcc.amp)=0.45 v(n1)=1.77"} \
            [benches::control {op "print v(xdvcc.amp) v(n1) v(n2) v(n3)"}]]
        write_text [file join $folder nodeset.sp] [join $lines \n]
        lappend jobs [list [file join $folder nodeset.sp] [file join $folder nodeset] [ngspice::kit_lines tt 27]]
        lappend names nodeset

        # vdd ramps, with the stand-in sources rising with vdd
        set text [read_text $spice]
        regsub -all -line {^(I(tail|sink) vdd bias_(tail|sink)) (\S+)$} $text {\1 pwl(0 0 10u \4)} text
        write_text [file join $folder ramp.spice] $text
        set lines [concat [benches::head "vdd ramp from 0 V" [file join $folder ramp.spice]] \
            [benches::filter_lines $passives] \
            [benches::control {"tran 20n 60u" "let last = length(v(n1)) - 1"
                "let amp_end = v(xdvcc.amp)\[last\]" "let n1_end = v(n1)\[last\]" "let n2_end = v(n2)\[last\]"
                "let n3_end = v(n3)\[last\]" "echo \"ramp = \$&amp_end \$&n1_end \$&n2_end \$&n3_end\""
                "meas tran n1_highest max v(n1) from=40u to=60u" "meas tran n1_lowest min v(n1) from=40u to=60u"
                "meas tran n1_peak max v(n1) from=0 to=60u"}]]
        set lines [string map {"Vdd vdd 0 1.8" "Vdd vdd 0 pwl(0 0 10u 1.8)"} $lines]
        write_text [file join $folder ramp.sp] [join $lines \n]
        foreach {corner section temperature} {tt tt 27 ss_cold ss -40 ff_hot ff 125} {
            lappend jobs [list [file join $folder ramp.sp] [file join $folder ramp_$corner] [ngspice::kit_lines $section $temperature]]
            lappend names ramp_$corner
        }

        # mismatch samples
        set lines [concat [benches::head "type (e) and tracking copies, one tt_mm sample" $spice] \
            [benches::filter_lines $passives] [benches::tracking_lines $passives] \
            [benches::control [concat [benches::filter_control $fo] [benches::tracking_control $fo $r2]]]]
        write_text [file join $folder sample.sp] [join $lines \n]
        for {set seed 1} {$seed <= 40} {incr seed} {
            lappend jobs [list [file join $folder sample.sp] [file join $folder sample $seed] \
                [concat [ngspice::kit_lines tt_mm 27] [list ".option seed=$seed"]]]
            lappend names sample_$seed
        }

        set logs [dict create]
        foreach name $names log [ngspice::batch $jobs] {
            dict set logs $name $log
        }
    } message]} {
        set setupError $message
    }
}

proc setup_ok {} {
    global setupError simulated
    if {!$simulated} {
        set simulated 1
        second_simulation
    }
    if {$setupError ne ""} {
        error "the second simulation did not run: $setupError"
    }
}

proc sigma {values} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

test dvcc-product-1 {the product point is written with x_port named unmet, status 2} -body {
    setup_ok
    list $sizeStatus [dict keys [dict get $design unmet]] [string match "* generated by tclsh sizer/size.tcl*" \
        [lindex [split [read_text $spice] \n] 0]] [regexp -line {^unmet row x_port: } $sizeOutput]
} -result {2 x_port 1 1}

test dvcc-product-2 {every predicted binding row of the specification is met at the product point} -body {
    setup_ok
    set outside {}
    dict for {name result} [dict get $design rows] {
        if {[dict get $result binding] && [llength [dict get $result outside]]} {
            lappend outside $name
        }
    }
    set outside
} -result {}

# Tracking: alpha and beta within 0.5 % of 1, Zx within 40 % in its real
# part and 25 % in its imaginary part, the DVCC's current with its legs
# within 5 %.
test dvcc-tracking-1 {alpha1, alpha2, beta1 and beta2 at fo against the sizer} -body {
    setup_ok
    set log [dict get $logs filter]
    set misses {}
    foreach name {alpha1 alpha2 beta1 beta2} {
        lassign [benches::echoed $log $name] real imaginary
        lappend misses {*}[miss $name [expr {hypot($real, $imaginary)}] 1.0 0.005]
    }
    set misses
} -result {}

test dvcc-tracking-2 {Zx at fo against the sizer} -body {
    setup_ok
    lassign [benches::echoed [dict get $logs filter] zx] real imaginary
    lassign [dict get $design dvcc typical zx] predictedReal predictedImaginary
    concat [miss "Re Zx" $real $predictedReal 0.4] [miss "Im Zx" $imaginary $predictedImaginary 0.25]
} -result {}

test dvcc-tracking-3 {the DVCC's current with its stand-in legs against the sizer} -body {
    setup_ok
    set current [expr {-[benches::value [dict get $logs filter] i(vdd)]}]
    set typicalFigures [dict get $design dvcc typical]
    miss current $current [expr {[dict get $typicalFigures dvcc_current] + [dict get $typicalFigures bias_current]}] 0.05
} -result {}

test dvcc-tracking-4 {the amplifier output and the X pair's source against the sizer within 50 mV} -body {
    setup_ok
    set log [dict get $logs filter]
    set operating [dvcc::operating [dict get $design dvcc sizing] $typical]
    set misses {}
    foreach {node key} {v(xdvcc.amp) amplifier v(xdvcc.tail_x) source} {
        set value [benches::value $log $node]
        if {abs($value - [dict get $operating $key]) > 0.05} {
            lappend misses [format "%s %.3f V against %.3f V" $node $value [dict get $operating $key]]
        }
    }
    set misses
} -result {}

# Type (e): fo within 1 %, Q within 2 %, noise within 20 %. The notch's e,
# as a vector, within the model's allowance of the prediction, as sized and
# without the added capacitance. A factor of 2 or a wrong sign in any line of
# the budget (each 1 to 2 % at the product point) misses.
test dvcc-filter-1 {fo and Q of the kit deck against the sizer} -body {
    setup_ok
    set figures [benches::filter_figures [file join $folder filter]]
    concat [miss fo [dict get $figures fo] [dict get $design predicted tt fo] 0.01] \
        [miss Q [dict get $figures q] [dict get $design predicted tt q] 0.02]
} -result {}

proc e_against {run sizing} {
    global passives typical
    set e [dict get [benches::filter_figures $run] e]
    set expected [dict get [dvcc::at_corner $sizing $passives $typical 0] e]
    set distance [::math::complexnumbers::mod [::math::complexnumbers::- $e $expected]]
    if {$distance > [dict get $dvcc::rules model]} {
        return [list [format "e %.3f%+.3fj %% against %.3f%+.3fj %%" [expr {100 * [lindex $e 0]}] \
            [expr {100 * [lindex $e 1]}] [expr {100 * [lindex $expected 0]}] [expr {100 * [lindex $expected 1]}]]]
    }
}

test dvcc-filter-2 {the notch error e as sized against the sizer, as a vector} -body {
    setup_ok
    e_against [file join $folder filter] [dict get $design dvcc sizing]
} -result {}

test dvcc-filter-4 {e without the added capacitance against the sizer, as a vector} -body {
    setup_ok
    e_against [file join $folder plain] [dict replace [dict get $design dvcc sizing] cn1 0.0 cn3 0.0]
} -result {}

test dvcc-filter-5 {the notch as sized is at least the sizer's figure, which carries the allowance} -body {
    setup_ok
    set notch [dict get [benches::filter_figures [file join $folder filter]] notch]
    if {$notch < [dict get $design predicted tt notch]} {
        return [format "notch %.2f dB against %.2f dB" $notch [dict get $design predicted tt notch]]
    }
} -result {}

test dvcc-filter-3 {noise at Vo2 over 1 kHz to 1 MHz against the sizer} -body {
    setup_ok
    miss noise [benches::value [dict get $logs filter] onoise_total] [dict get $design predicted tt noise] 0.2
} -result {}

test dvcc-loop-3 {crossover within 15 % and margin within 5 degrees of the sizer} -body {
    setup_ok
    set log [dict get $logs loop]
    set crossover [benches::value $log crossover]
    set margin [benches::value $log margin]
    set misses [miss crossover $crossover [dict get $design dvcc typical crossover] 0.15]
    if {abs($margin - [dict get $design dvcc typical margin]) > 5} {
        lappend misses [format "margin %.1f against %.1f degrees" $margin [dict get $design dvcc typical margin]]
    }
    set misses
} -result {}

# MISMATCH
# The sigmas of beta1 and alpha1 from 40 samples (each about 11 % uncertain)
# within a factor of 1.6 of the sizer's, and the least notch of the 40 at or
# above the sizer's three-sigma figure and within 6 dB of it.
proc samples {} {
    global logs folder
    set rows {}
    for {set seed 1} {$seed <= 40} {incr seed} {
        set log [dict get $logs sample_$seed]
        set figures [benches::filter_figures [file join $folder sample $seed]]
        lappend rows [list [dict get $figures notch] [lindex [benches::echoed $log beta1] 0] \
            [lindex [benches::echoed $log alpha1] 0]]
    }
    return $rows
}

test dvcc-mismatch-1 {sigma of beta1 and alpha1 over 40 samples against the random part} -body {
    setup_ok
    set rows [samples]
    set misses {}
    foreach {index name key} {1 beta1 beta1_pct 2 alpha1 tail_pct} {
        set measured [expr {100 * [sigma [lmap row $rows {lindex $row $index}]]}]
        set expected [dict get $design dvcc random $key]
        set ratio [expr {$measured / $expected}]
        if {$ratio < 1 / 1.6 || $ratio > 1.6} {
            lappend misses [format "sigma %s %.3f %% against %.3f %%" $name $measured $expected]
        }
    }
    set misses
} -result {}

test dvcc-mismatch-2 {the least notch of 40 samples against the three-sigma figure} -body {
    setup_ok
    set least [tcl::mathfunc::min {*}[lmap row [samples] {lindex $row 0}]]
    set expected [dict get $design dvcc notch_mc]
    if {$least < $expected || $least > $expected + 6} {
        return [format "least notch %.2f dB against %.2f dB" $least $expected]
    }
} -result {}

test dvcc-mismatch-3 {every sample holds the notch_depth_mc limit} -body {
    setup_ok
    lmap row [samples] {expr {[lindex $row 0] >= 25 ? [continue] : [lindex $row 0]}}
} -result {}

# SECOND DC SOLUTION
# An operating point started at the amplifier output near 0.45 V and n1 near
# 1.77 V must come back to the intended solution, and every ramp must end
# there: n1, n2 and n3 within 50 mV of vcm at 60 us and n1 within 50 mV from
# 40 us on. n1 must stay under 1.3 V over the whole ramp, well short of the
# latch's 1.77 V.
test dvcc-start-1 {an operating point started near the second solution finds the intended one} -body {
    setup_ok
    set log [dict get $logs nodeset]
    lmap node {v(n1) v(n2) v(n3)} {
        set value [benches::value $log $node]
        expr {abs($value - 0.9) <= 0.05 ? [continue] : "$node $value"}
    }
} -result {}

foreach corner {tt ss_cold ff_hot} {
    test dvcc-start-ramp-$corner "a vdd ramp from 0 V at $corner ends at the intended solution" -body {
        setup_ok
        if {![regexp -line {^ramp = (\S+) (\S+) (\S+) (\S+)$} [dict get $logs ramp_$corner] -> amplifier n1 n2 n3]} {
            error "no ramp figures in the ngspice output"
        }
        set log [dict get $logs ramp_$corner]
        set misses [lmap {node value} [list n1 $n1 n2 $n2 n3 $n3 "n1 highest" [benches::value $log n1_highest] \
                "n1 lowest" [benches::value $log n1_lowest]] {
            expr {abs($value - 0.9) <= 0.05 ? [continue] : "$node $value"}
        }]
        set peak [benches::value $log n1_peak]
        if {$peak >= 1.3} {
            lappend misses "n1 peak $peak"
        }
        set misses
    } -result {}
}

# SUMMARY
if {$simulated && [catch {
    setup_ok
    set log [dict get $logs filter]
    set typicalFigures [dict get $design dvcc typical]
    lassign [benches::echoed $log zx] real imaginary
    lassign [dict get $typicalFigures zx] predictedReal predictedImaginary
    puts [format "Zx(fo): %.0f + j%.0f Ohm in ngspice against %.0f + j%.0f" $real $imaginary $predictedReal $predictedImaginary]
    foreach name {alpha1 alpha2 beta1 beta2} {
        lassign [benches::echoed $log $name] real imaginary
        puts [format "%s: %.5f %+.5fj" $name $real $imaginary]
    }
    puts [format "DVCC and legs: %.3f uA against %.3f" [expr {-1e6 * [benches::value $log i(vdd)]}] \
        [expr {1e6 * ([dict get $typicalFigures dvcc_current] + [dict get $typicalFigures bias_current])}]]
    set operating [dvcc::operating [dict get $design dvcc sizing] $typical]
    puts [format "amplifier output %.3f V against %.3f, X pair source %.3f V against %.3f" \
        [benches::value $log v(xdvcc.amp)] [dict get $operating amplifier] \
        [benches::value $log v(xdvcc.tail_x)] [dict get $operating source]]
    foreach {name run sizing} [list "as sized" filter [dict get $design dvcc sizing] \
            "without the added capacitance" plain [dict replace [dict get $design dvcc sizing] cn1 0.0 cn3 0.0]] {
        set figures [benches::filter_figures [file join $folder $run]]
        set predicted [dvcc::at_corner $sizing $passives $typical 0]
        puts [format "type (e) %s: fo %.2f kHz against %.2f, Q %.4f against %.4f, e %.3f%+.3fj %% against %.3f%+.3fj %% (notch %.1f dB, %.1f dB without the allowance)" \
            $name [expr {[dict get $figures fo] / 1e3}] [expr {[dict get $predicted fo] / 1e3}] \
            [dict get $figures q] [dict get $predicted q] \
            {*}[lmap part [dict get $figures e] {expr {100 * $part}}] {*}[lmap part [dict get $predicted e] {expr {100 * $part}}] \
            [dict get $figures notch] [biquad::depth [::math::complexnumbers::mod [dict get $predicted e]]]]
    }
    puts [format "noise at Vo2: %.1f uV rms against %.1f" [expr {1e6 * [benches::value $log onoise_total]}] \
        [expr {1e6 * [dict get $design predicted tt noise]}]]
    set loopLog [dict get $logs loop]
    puts [format "X loop: crossover %.2f MHz against %.2f, margin %.1f degrees against %.1f" \
        [expr {[benches::value $loopLog crossover] / 1e6}] [expr {[dict get $typicalFigures crossover] / 1e6}] \
        [benches::value $loopLog margin] [dict get $typicalFigures margin]]
    set rows [samples]
    set notches [lmap row $rows {lindex $row 0}]
    puts [format "40 tt_mm samples: notch least %.1f dB, mean %.1f dB (three-sigma figure %.1f dB), sigma beta1 %.3f %% against %.3f, sigma alpha1 %.3f %% against %.3f" \
        [tcl::mathfunc::min {*}$notches] [expr {[tcl::mathop::+ {*}$notches] / 40.0}] [dict get $design dvcc notch_mc] \
        [expr {100 * [sigma [lmap row $rows {lindex $row 1}]]}] [dict get $design dvcc random beta1_pct] \
        [expr {100 * [sigma [lmap row $rows {lindex $row 2}]]}] [dict get $design dvcc random tail_pct]]
    puts "operating point from near the second solution: [join [lmap node {v(xdvcc.amp) v(n1) v(n2) v(n3)} {format "%s %.3f V" $node [benches::value [dict get $logs nodeset] $node]}] {, }]"
    foreach corner {tt ss_cold ff_hot} {
        regexp -line {^ramp = (\S+) (\S+) (\S+) (\S+)$} [dict get $logs ramp_$corner] -> amplifier n1 n2 n3
        puts [format "ramp at %s: amplifier %.3f V, n1 %.4f V, n2 %.4f V, n3 %.4f V at 60 us, n1 %.4f to %.4f V from 40 us, n1 at most %.3f V" \
            $corner $amplifier $n1 $n2 $n3 [benches::value [dict get $logs ramp_$corner] n1_lowest] \
            [benches::value [dict get $logs ramp_$corner] n1_highest] [benches::value [dict get $logs ramp_$corner] n1_peak]]
    }
} message]} {
    puts "no summary of the second simulation: $message"
}

file delete -force $work
cleanupTests
