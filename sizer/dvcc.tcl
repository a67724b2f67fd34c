package require gmid
package require biquad
package require passives
package require reference
package provide dvcc 1.0

namespace eval dvcc {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # SUPPLY AND SIGNAL
    variable vdd 1.8
    variable vcm 0.9
    variable swing 0.1              ;# V, peak at every filter node for 200 mVpp
    variable load 50e-15            ;# F, on each output in the benches
    variable unitWidth 4.0          ;# um, the unit transistor cells

    # DRAIN CAPACITANCE
    # Per um of width at |Vds| = 0.9 V, from the drain current of an ac run of
    # one unit device at L = 2 um (tests/cases/dvcc/drain.sp). The kit's
    # instances carry no junction areas, so this is mostly overlap.
    variable drainCapacitance {nfet 0.39e-15 pfet 0.225e-15}

    # Substrate capacitance of a res_xhigh_po body, F/um2 over (w - 0.056)
    # times (l + 2.08), half at each end in the kit's subcircuit. A chain of units driven at one
    # end and held at the other shows about a third of the total there.
    variable polySubstrate 0.106e-15

    # Share of an output device's cgg that degeneration bootstraps. One
    # degenerated device alone reads 0.81 (tests/cases/dvcc/gate.sp); 0.6
    # with the body effect left out puts Zx and the loop of the product
    # point within a few percent of ngspice.
    variable sourceShare 0.6

    # MiM capacitor for the compensation and the capacitance added at n1 or n3
    variable mimStep 5e-15           ;# F

    # RULES OF THE SIZER
    variable rules {
        x_port 2.0          margin 55.0
        notch 25.0          current 40.0
        noise 200e-6        sigma 3.0
        noise_low 1e3       noise_high 1e6
        model 0.005
    }
    # model is the allowance added to |e| in every notch figure that the
    # sizer reports. The type (e) kit deck at the product point reads e
    # 0.37 % away from the prediction, most of it Re(Zx), which the sizer
    # puts 30 % high.

    # FIXED CHOICES
    # A 4/1 mirror load (a longer load puts its pole inside the loop), tails
    # and sinks at L = 2 um. The bias legs are one unit each, fed by the
    # reference's lines.
    variable fixed {
        load {length 1 units 1}
        tail_length 2
        output_length 2
        sink_length 2
        compensation_limit 1e-12
        cn3_limit 200e-15
        cn1_limit 300e-15
    }

    # CHOICES THE SIZER WEIGHS
    variable choices {
        pair_length {1}
        pair_units {2}
        output_current {3e-6 4e-6 5e-6}
        tail_current {2e-6 3e-6 4e-6}
        output_units {4 6 8}
        degeneration {0 1 2 3 4}
        tail_units {16 32}
        sink_units {4}
        sink_degeneration {2 4 8}
    }
}

# Every bias current goes as UT over a res_xhigh_po, as the reference
# makes it. Relative to tt at 27 C, with R(T) of the card or with the flat body.
proc dvcc::bias_factor {corner {flat 0}} {
    set section [dict get $corner process]
    set temperature [dict get $corner temp]
    set ratio [expr {[passives::unit_resistance tt 27.0] / [passives::unit_resistance $section $temperature $flat]}]
    return [expr {($temperature + 273.15) / 300.15 * $ratio}]
}

# DEVICES
# One device of units unit cells carrying current at a table corner. Returns
# the table point with the whole device's gm, gds and gate capacitance.
proc dvcc::device {type length units current corner {vsb 0} {vds 0.9}} {
    variable known
    set key [list $type $length $units $current $corner $vsb $vds]
    if {![info exists known($key)]} {
        set known($key) [lookup {*}$key]
    }
    return $known($key)
}

proc dvcc::lookup {type length units current corner vsb vds} {
    variable unitWidth
    set width [expr {$units * $unitWidth}]
    set point [gmid::point $type $length $corner id_per_um [expr {$current / $width}] $vsb $vds]
    set gm [expr {[dict get $point gm_id] * $current}]
    dict set point type $type
    dict set point width $width
    dict set point length $length
    dict set point units $units
    dict set point current $current
    dict set point gm $gm
    dict set point gds [expr {$gm / [dict get $point gm_gds]}]
    dict set point cgg [expr {[dict get $point cgg_per_um] * $width}]
    return $point
}

# gds at a drain voltage between the 0.2 V and 0.9 V tables, by straight
# interpolation of the ratio at the same current density.
proc dvcc::gds_at {type length units current corner vds} {
    set high [device $type $length $units $current $corner 0 0.9]
    set low [device $type $length $units $current $corner 0 0.2]
    set vds [expr {min(0.9, max(0.2, $vds))}]
    set fraction [expr {($vds - 0.2) / 0.7}]
    return [expr {[dict get $low gds] + $fraction * ([dict get $high gds] - [dict get $low gds])}]
}

proc dvcc::saturation {point temperature} {
    variable boltzmann
    variable charge
    set thermal [expr {$boltzmann * ($temperature + 273.15) / $charge}]
    return [expr {max(2.0 / [dict get $point gm_id], 4 * $thermal)}]
}

# Resistance of a chain of R units at a corner
proc dvcc::chain {count corner {flat 0}} {
    return [expr {$count * [passives::unit_resistance [dict get $corner process] [dict get $corner temp] $flat]}]
}

# Side of a square cap_mim_m3_1 of a capacitance at tt, from the card
# numbers of the passives.
proc dvcc::mim {farad} {
    set area [dict get $passives::capArea nom]
    return [expr {sqrt($farad / $area) - [dict get $passives::capGrow nom]}]
}

# OPERATING POINT
# Devices, node voltages and the small-signal figures of the DVCC at one
# corner. Body effect of the degenerated output devices is left out.
proc dvcc::operating {sizing corner {flat 0}} {
    variable vdd
    variable vcm
    variable swing
    variable fixed
    variable drainCapacitance
    variable sourceShare
    dict with fixed {}
    set table [passives::table_corner $corner]
    set temperature [dict get $corner temp]
    set factor [bias_factor $corner $flat]
    set tailCurrent [expr {[dict get $sizing tail_current] * $factor}]
    set outputCurrent [expr {[dict get $sizing output_current] * $factor}]
    set pairLength [dict get $sizing pair_length]
    set pairUnits [dict get $sizing pair_units]

    # input pairs, source near 0.3 V
    set pairPoint [device nfet $pairLength $pairUnits [expr {$tailCurrent / 2}] $table 0.2]
    set loadPoint [device pfet [dict get $load length] [dict get $load units] $tailCurrent $table]
    set tailPoint [device nfet $tail_length [dict get $sizing tail_units] $tailCurrent $table 0 0.2]
    set outputPoint [device pfet $output_length [dict get $sizing output_units] $outputCurrent $table]
    set sinkPoint [device nfet $sink_length [dict get $sizing sink_units] $outputCurrent $table]

    # degeneration, a chain of R units at each output device and at each sink
    set resistance [chain [dict get $sizing degeneration] $corner $flat]
    set sinkResistance [chain [dict get $sizing sink_degeneration] $corner $flat]
    set outputGm [dict get $outputPoint gm]
    set outputFactor [expr {1 + $outputGm * $resistance}]
    set sinkFactor [expr {1 + [dict get $sinkPoint gm] * $sinkResistance}]

    # nodes
    set pairVgs [dict get $pairPoint vgs]
    set source [expr {$vcm - $pairVgs}]
    set amplifier [expr {$vdd - $outputCurrent * $resistance - [dict get $outputPoint vgs]}]
    set pairVds [expr {$amplifier - $source}]
    set pairGds [gds_at nfet $pairLength $pairUnits [expr {$tailCurrent / 2}] $table $pairVds]

    # amplifier
    set gmB [dict get $pairPoint gm]
    set outputResistance [expr {1.0 / (2 * $pairGds + [dict get $loadPoint gds])}]
    set gain [expr {$gmB * $outputResistance}]
    set drains [expr {[dict get $drainCapacitance nfet] * 2 * [dict get $pairPoint width]
        + [dict get $drainCapacitance pfet] * [dict get $loadPoint width]}]
    set outputGate [expr {[dict get $outputPoint cgg] * (1 - $sourceShare + $sourceShare / $outputFactor)}]
    set gateLoad [expr {3 * $outputGate + $drains + [dict get $sizing compensation]}]
    set mirrorPole [expr {[dict get $loadPoint gm] / (2 * [dict get $loadPoint cgg]
        + [dict get $drainCapacitance pfet] * [dict get $loadPoint width]
        + [dict get $drainCapacitance nfet] * 2 * [dict get $pairPoint width])}]

    # output stage
    set gmEffective [expr {$outputGm / $outputFactor}]
    set outputGds [expr {[dict get $outputPoint gds] / $outputFactor + [dict get $sinkPoint gds] / $sinkFactor}]
    set outputDrains [expr {[dict get $drainCapacitance pfet] * [dict get $outputPoint width]
        + [dict get $drainCapacitance nfet] * [dict get $sinkPoint width]}]

    # headroom at the signal's extremes
    set peak [expr {[dict get $sizing peak_current] * [passives::unit_resistance tt 27.0]
        / [passives::unit_resistance [dict get $corner process] $temperature $flat]}]
    set peakPoint [device pfet $output_length [dict get $sizing output_units] [expr {$outputCurrent + $peak}] $table]
    set lowest [expr {$vdd - ($outputCurrent + $peak) * $resistance - [dict get $peakPoint vgs]}]
    set headroom [dict create \
        tail [expr {$vcm - $swing - $pairVgs - [saturation $tailPoint $temperature]}] \
        pair [expr {$lowest - ($vcm + $swing - $pairVgs) - [saturation $pairPoint $temperature]}] \
        output [expr {$vdd - ($outputCurrent + $peak) * $resistance - $vcm - $swing - [saturation $peakPoint $temperature]}] \
        sink [expr {$vcm - $swing - $outputCurrent * $sinkResistance - [saturation $sinkPoint $temperature]}] \
        class_a [expr {$outputCurrent - $peak}]]

    return [dict create \
        corner [dict get $corner name] factor $factor \
        tail_current $tailCurrent output_current $outputCurrent \
        pair $pairPoint load $loadPoint tail $tailPoint output $outputPoint sink $sinkPoint \
        resistance $resistance sink_resistance $sinkResistance \
        output_factor $outputFactor sink_factor $sinkFactor \
        source $source amplifier $amplifier pair_vds $pairVds \
        gm_b $gmB gain $gain output_resistance $outputResistance gate_load $gateLoad \
        mirror_pole $mirrorPole gm_effective $gmEffective output_gds $outputGds \
        output_drains $outputDrains headroom $headroom]
}

# X PORT
# Closed-loop Zx at a frequency: the X stage's transconductance times the
# one-stage amplifier, whose pole is its output resistance with the gate load.
proc dvcc::zx {operating frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    set product [expr {[dict get $operating gm_b] * [dict get $operating gm_effective]}]
    return [list \
        [expr {1.0 / ([dict get $operating output_resistance] * $product)}] \
        [expr {$omega * [dict get $operating gate_load] / $product}]]
}

# The requirements' X-port error 1/(gm R2), gm being the X port's
# low-frequency transconductance, read as Re(Zx) at 1 kHz over R2 in %.
# It is reported beside |Zx(fo)| and judges nothing.
proc dvcc::x_error {operating r2} {
    if {![gmid::finite $r2] || $r2 <= 0} {
        error "R2 must be a positive number of ohms, not: $r2"
    }
    return [expr {100 * [lindex [zx $operating 1e3] 0] / $r2}]
}

# Node capacitances and conductances of the notch budget. R1 and R2 put a
# third of their substrate capacitance at n2 and n3, a Y gate half of its own,
# because the pair's source follows it.
proc dvcc::node_terms {operating sizing passives} {
    variable load
    variable polySubstrate
    set unit [dict get $passives::units R]
    set unitSubstrate [expr {$polySubstrate * ([dict get $unit w] - [dict get $passives::card widthShrink])
        * ([dict get $unit l] + 2.08)}]
    set gate [expr {[dict get $operating pair cgg] / 2}]
    set drains [dict get $operating output_drains]
    set conductance [dict get $operating output_gds]
    return [dict create \
        Cn1 [expr {$load + $drains + $gate + [dict get $sizing cn1]}] \
        Cn2 [expr {$load + $drains + $gate + [dict get $passives R1 units] * $unitSubstrate / 3}] \
        Cn3 [expr {$load + $drains + $gate + [dict get $passives R2 units] * $unitSubstrate / 3
            + [dict get $sizing cn3]}] \
        Gn1 $conductance Gn2 $conductance Gn3 $conductance]
}

# LOOP
# Loop gain of X broken at the X pair's gate, above the filter's band where
# C1 and C2 hold n1 and n2: amplifier pole, mirror doublet, X stage into R2
# with the capacitance at n3. The output device at L = 2 um has an fT of a
# few tens of MHz, and its drain current lags as a right-half-plane zero near
# three times that fT. An ac run of the loop of an earlier sizing (fT 34 MHz)
# read that lag as 15 degrees at 30 MHz. Returns crossover and margin.
proc dvcc::loop {operating terms r2} {
    variable pi
    set dc [expr {[dict get $operating gain] * [dict get $operating gm_effective]
        / (1.0 / $r2 + [dict get $terms Gn3])}]
    set parts [x_parts $operating]
    dict with parts {}
    set node [expr {(1.0 / $r2 + [dict get $terms Gn3]) / (2 * $pi * [dict get $terms Cn3])}]
    set poles [list $dominant $node $mirror]
    set zeros [list $zero]

    set magnitude {apply {{dc poles zeros frequency} {
        set value $dc
        foreach pole $poles {
            set value [expr {$value / hypot(1.0, $frequency / $pole)}]
        }
        foreach zero $zeros {
            set value [expr {$value * hypot(1.0, $frequency / $zero)}]
        }
        return $value
    }}}
    lappend zeros $late
    if {$dc <= 1} {
        error "the X loop has no gain: [format %.3g $dc] at DC"
    }
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$magnitude $dc $poles $zeros $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossover [expr {sqrt($low * $high)}]
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($crossover / $pole)}]
    }
    foreach zero [lrange $zeros 0 end-1] {
        set phase [expr {$phase + atan($crossover / $zero)}]
    }
    set phase [expr {$phase - atan($crossover / $late)}]
    return [dict create crossover $crossover margin [expr {180 + $phase * 180 / $pi}] \
        dominant $dominant node $node mirror $mirror dc $dc]
}

# The X port's own poles and zeros in Hz: the amplifier's dominant pole, the
# mirror's pole and its zero at twice it, and the output device's late zero,
# in the right half plane.
proc dvcc::x_parts {operating} {
    variable pi
    set mirror [expr {[dict get $operating mirror_pole] / (2 * $pi)}]
    return [dict create \
        dominant [expr {1.0 / (2 * $pi * [dict get $operating output_resistance] * [dict get $operating gate_load])}] \
        mirror $mirror zero [expr {2 * $mirror}] late [expr {3 * [dict get $operating output ft]}]]
}

# IMPEDANCE AT VO3
# The closed-loop X port with the parts of the loop: 1/Zx is gmB Ro gm_eff
# over the dominant pole and the mirror's doublet, times the late zero, so
# that below a tenth of the mirror it is dvcc::zx. Returns Zx as
# {real imaginary}.
proc dvcc::x_impedance {operating frequency} {
    set parts [x_parts $operating]
    dict with parts {}
    set poles [::math::complexnumbers::* [list 1.0 [expr {$frequency / $dominant}]] \
        [list 1.0 [expr {$frequency / $mirror}]]]
    set zeros [::math::complexnumbers::* [list 1.0 [expr {$frequency / $zero}]] \
        [list 1.0 [expr {-$frequency / $late}]]]
    set ratio [::math::complexnumbers::/ $poles $zeros]
    set product [expr {[dict get $operating gm_b] * [dict get $operating output_resistance]
        * [dict get $operating gm_effective]}]
    return [::math::complexnumbers::/ $ratio [list $product 0.0]]
}

# The impedance at vo3 of the block in type (e) with every input at AC
# ground, in ohms as {real imaginary}: a current into vo3 leaves through R2
# and the node, or through the X port, whose current Ix the Z outputs put
# into n2 and n1, V1 = b2 Ix / Y1 and V2 = b1 Ix / Y2. With
# W = a1 b1 / Y2 - a2 b2 / Y1 - Zx the X port holds V3 = W Ix, and
# Z = W / (W Y3 - 1), with Y3 = G2 + Gn3 + j omega Cn3. The node terms are
# those of the notch budget; their Zx is not used.
proc dvcc::vo3_impedance {operating terms design frequency} {
    variable pi
    biquad::checked $design
    set terms [biquad::terms [dict merge {Zx {0.0 0.0}} $terms]]
    if {![gmid::finite $frequency] || $frequency <= 0} {
        error "the impedance at vo3 needs a frequency above 0, not: $frequency"
    }
    set omega [expr {2 * $pi * $frequency}]
    set y1 [list [dict get $terms Gn1] [expr {$omega * ([dict get $design C2] + [dict get $terms Cn1])}]]
    set y2 [list [expr {[dict get $design G1] + [dict get $terms Gn2]}] \
        [expr {$omega * ([dict get $design C1] + [dict get $terms Cn2])}]]
    set y3 [list [expr {[dict get $design G2] + [dict get $terms Gn3]}] [expr {$omega * [dict get $terms Cn3]}]]
    set one {1.0 0.0}
    set w [::math::complexnumbers::- \
        [::math::complexnumbers::- \
            [::math::complexnumbers::/ [list [expr {[dict get $design a1] * [dict get $design b1]}] 0.0] $y2] \
            [::math::complexnumbers::/ [list [expr {[dict get $design a2] * [dict get $design b2]}] 0.0] $y1]] \
        [x_impedance $operating $frequency]]
    set denominator [::math::complexnumbers::- [::math::complexnumbers::* $w $y3] $one]
    if {[::math::complexnumbers::mod $denominator] == 0} {
        error "the impedance at vo3 is unbounded at $frequency Hz"
    }
    return [::math::complexnumbers::/ $w $denominator]
}

# NOISE
# A device's drain current noise as a white and a flicker part, fitted from
# the table densities at 1 kHz and 1 MHz. Returns {white flicker} with the
# density white + flicker / f in A^2/Hz.
proc dvcc::noise_parts {point table {vsb 0}} {
    variable knownNoise
    set key [list [dict get $point type] [dict get $point length] [dict get $point width] \
        [dict get $point id_per_um] $table $vsb]
    if {![info exists knownNoise($key)]} {
        set knownNoise($key) [fit_noise $point $table $vsb]
    }
    return $knownNoise($key)
}

proc dvcc::fit_noise {point table vsb} {
    set type [dict get $point type]
    set densities [gmid::noise $type [dict get $point length] $table [dict get $point id_per_um] $vsb]
    set width [dict get $point width]
    set low [expr {[dict get $densities sid_1k_per_um] * $width}]
    set high [expr {[dict get $densities sid_1meg_per_um] * $width}]
    set flicker [expr {($low - $high) / (1e-3 - 1e-6)}]
    set white [expr {$high - $flicker * 1e-6}]
    if {$flicker < 0 || $white < 0} {
        error [format "noise of %s does not fall with frequency: %.3g at 1 kHz, %.3g at 1 MHz" \
            [dict get $point type] $low $high]
    }
    return [list $white $flicker]
}

# A degenerated device seen from its drain: its own noise divided by
# (1 + gm Rs)^2, and the resistor's 4kT/Rs times (gm Rs / (1 + gm Rs))^2.
proc dvcc::degenerated {parts gm resistance temperature} {
    variable boltzmann
    lassign $parts white flicker
    set factor [expr {1 + $gm * $resistance}]
    set scale [expr {1.0 / ($factor * $factor)}]
    set white [expr {$white * $scale}]
    if {$resistance > 0} {
        set share [expr {$gm * $resistance / $factor}]
        set white [expr {$white + 4 * $boltzmann * ($temperature + 273.15) / $resistance * $share * $share}]
    }
    return [list $white [expr {$flicker * $scale}]]
}

# Noise of Vo2 in V rms over the band, in type (e) with every input at
# signal ground. Currents into n2 and n1 reach Vo2 through (s C2 + G2) / D
# and -G2 / D; a current at n3, which both Z outputs copy, through -s C2 / D.
# The DDA's input noise acts at n3 as G2 times its voltage.
proc dvcc::noise {operating passives corner {flat 0}} {
    variable boltzmann
    variable pi
    variable rules
    set table [passives::table_corner $corner]
    set temperature [dict get $corner temp]
    set thermal [expr {4 * $boltzmann * ($temperature + 273.15)}]
    set values [passives::values $passives [dict get $corner process] $temperature $flat]
    dict with values {}
    set G1 [expr {1.0 / $R1}]
    set G2 [expr {1.0 / $R2}]

    set output [degenerated [noise_parts [dict get $operating output] $table] \
        [dict get $operating output gm] [dict get $operating resistance] $temperature]
    set sink [degenerated [noise_parts [dict get $operating sink] $table] \
        [dict get $operating sink gm] [dict get $operating sink_resistance] $temperature]
    set stage [list [expr {[lindex $output 0] + [lindex $sink 0]}] [expr {[lindex $output 1] + [lindex $sink 1]}]]
    lassign [noise_parts [dict get $operating pair] $table 0.2] pairWhite pairFlicker
    lassign [noise_parts [dict get $operating load] $table] loadWhite loadFlicker
    set gmB [dict get $operating gm_b]
    set inputWhite [expr {(4 * $pairWhite + 2 * $loadWhite) / ($gmB * $gmB)}]
    set inputFlicker [expr {(4 * $pairFlicker + 2 * $loadFlicker) / ($gmB * $gmB)}]

    set low [dict get $rules noise_low]
    set high [dict get $rules noise_high]
    set points 151
    set parts [dict create z1 0.0 z2 0.0 x 0.0 input 0.0 resistors 0.0]
    set previous {}
    for {set index 0} {$index < $points} {incr index} {
        set frequency [expr {$low * pow($high / $low, double($index) / ($points - 1))}]
        set omega [expr {2 * $pi * $frequency}]
        set dReal [expr {$G1 * $G2 - $omega * $omega * $C1 * $C2}]
        set dImag [expr {$omega * ($C1 * $G2 + $C2 * $G1 - $C2 * $G2)}]
        set d2 [expr {$dReal * $dReal + $dImag * $dImag}]
        set h2 [expr {($G2 * $G2 + $omega * $omega * $C2 * $C2) / $d2}]
        set h1 [expr {$G2 * $G2 / $d2}]
        set hx [expr {$omega * $omega * $C2 * $C2 / $d2}]
        set stageDensity [expr {[lindex $stage 0] + [lindex $stage 1] / $frequency}]
        set density [dict create \
            z1 [expr {$h2 * $stageDensity}] \
            z2 [expr {$h1 * $stageDensity}] \
            x [expr {$hx * $stageDensity}] \
            input [expr {$hx * $G2 * $G2 * ($inputWhite + $inputFlicker / $frequency)}] \
            resistors [expr {$h2 * $thermal / $R1 + $hx * $thermal / $R2}]]
        if {[llength $previous]} {
            set width [expr {$frequency - [lindex $previous 0]}]
            dict for {name value} $density {
                dict set parts $name [expr {[dict get $parts $name] + $width * ($value + [dict get [lindex $previous 1] $name]) / 2}]
            }
        }
        set previous [list $frequency $density]
    }
    set total 0.0
    dict for {name value} $parts {
        set total [expr {$total + $value}]
    }
    set shares [dict map {name value} $parts {expr {100 * $value / $total}}]
    return [dict create rms [expr {sqrt($total)}] shares $shares]
}

# NOTCH
# The filter with the DVCC's terms at one corner. alpha and beta are 1: the
# pairs, tails and output devices are equal by construction, and what they
# do not track is in the terms.
proc dvcc::filter {passives corner {flat 0}} {
    return [biquad::design [passives::values $passives [dict get $corner process] [dict get $corner temp] $flat]]
}

proc dvcc::terms_of {operating terms frequency} {
    return [dict merge $terms [dict create Zx [zx $operating $frequency]]]
}

# The operating point, the filter and the notch terms at one corner, with
# Zx at the fo of equation (4).
proc dvcc::setting {sizing passives corner {flat 0}} {
    set operating [operating $sizing $corner $flat]
    set design [filter $passives $corner $flat]
    set terms [terms_of $operating [node_terms $operating $sizing $passives] [dict get [biquad::pair $design] fo]]
    return [list $operating $design $terms]
}

# e at the pole frequency of equation (4). The random part takes differences
# of it, which move little with the frequency; every reported notch is read
# at the fitted fo.
proc dvcc::quick_error {design terms} {
    set fo [dict get [biquad::pair $design] fo]
    set atFo [lindex [biquad::loaded $design $terms {vin1 vin3} $fo] 0]
    set passband [lindex [biquad::loaded $design $terms {vin1 vin3} 0] 0]
    return [::math::complexnumbers::/ $atFo $passband]
}

# RANDOM PART
# Sigma in % of beta1 (X to Z1 output devices and their degeneration), of
# the tail ratio (alpha1 and alpha2 together) and of R1 to R2, and the
# spread of e that they give, each mapped through the equation layer. The
# kit varies the threshold alone. beta1 is the ratio of the two stages'
# transconductance, so a threshold step moves it through the current, by the
# elasticity of gm against the current, and degeneration divides it twice:
# once in the current and once in gm_eff.
proc dvcc::random {operating sizing passives design terms} {
    variable fixed
    set output [dict get $operating output]
    set tail [dict get $operating tail]
    set outputAvt [dict get [gmid::mismatch pfet [dict get $fixed output_length]] avt_mv_um]
    set tailAvt [dict get [gmid::mismatch nfet [dict get $fixed tail_length]] avt_mv_um]

    set factor [dict get $operating output_factor]
    set elasticity [elasticity $output [passives::table_corner {process tt temp 27}]]
    set threshold [expr {$outputAvt * 1e-3 / sqrt([dict get $output width] * [dict get $output length])}]
    set transistor [expr {$elasticity * [dict get $output gm_id] / ($factor * $factor) * $threshold}]
    set resistor 0.0
    set count [dict get $sizing degeneration]
    if {$count > 0} {
        set unit [dict get $passives::units R]
        set area [expr {$count * [dict get $unit w] * [dict get $unit l]}]
        set resistor [expr {($factor - 1) / $factor * (1 + $elasticity / $factor) * [passives::ratio_sigma $area $area]}]
    }
    set beta [expr {hypot($transistor, $resistor)}]
    set tailThreshold [expr {$tailAvt * 1e-3 / sqrt([dict get $tail width] * [dict get $tail length])}]
    set tailRatio [expr {[dict get $tail gm_id] * $tailThreshold}]
    set ratio [passives::matching $passives]

    set centre [quick_error $design $terms]
    set spread 0.0
    foreach {name change} [list b1 $beta a $tailRatio R2 $ratio] {
        set moved $design
        switch -- $name {
            a {
                dict set moved a1 [expr {[dict get $design a1] * (1 + $change)}]
                dict set moved a2 [expr {[dict get $design a2] * (1 + $change)}]
            }
            R2 {
                set moved [biquad::perturbed $design G2 [expr {1.0 / (1 + $change)}]]
            }
            default {
                dict set moved $name [expr {[dict get $design $name] * (1 + $change)}]
            }
        }
        set delta [::math::complexnumbers::mod [::math::complexnumbers::- [quick_error $moved $terms] $centre]]
        set spread [expr {$spread + $delta * $delta}]
    }
    return [dict create beta1_pct [expr {100 * $beta}] tail_pct [expr {100 * $tailRatio}] \
        r1_r2_pct [expr {100 * $ratio}] e_pct [expr {100 * sqrt($spread)}]]
}

# d ln gm / d ln ID of a device at its current, from the table: 1 in weak
# inversion, 0.5 in strong inversion.
proc dvcc::elasticity {point table} {
    set step 0.05
    set current [dict get $point current]
    set type [dict get $point type]
    set length [dict get $point length]
    set units [dict get $point units]
    set up [device $type $length $units [expr {$current * (1 + $step)}] $table]
    set down [device $type $length $units [expr {$current * (1 - $step)}] $table]
    return [expr {log([dict get $up gm] / [dict get $down gm]) / log((1 + $step) / (1 - $step))}]
}

# CANCELLATION
# R2 shortened against the real part of e and capacitance added against its
# imaginary part, at tt and 27 C, by Newton steps on the two with
# differences. The capacitance goes to n3 (key cn3), where it also lowers the
# X loop's node pole and so stays under the most that keeps the margin, or
# to n1 (key cn1), which is outside the loop. It stays on the MiM step and
# R2 on the trim segment's grid. Returns the passives, the capacitance and
# the notch at tt.
proc dvcc::cancel {sizing passives corners key} {
    variable mimStep
    variable fixed
    switch -- $key {
        cn3 {set most [most_cn3 $sizing $passives $corners]}
        cn1 {set most [dict get $fixed cn1_limit]}
        default {error "capacitance is added at n1 or n3, not: $key"}
    }
    set ohms [dict get [passives::values $passives tt 27.0] R2]
    set added 0.0
    for {set step 0} {$step < 8} {incr step} {
        lassign [cancel_error $sizing $passives $ohms $key $added] real imaginary
        lassign [cancel_error $sizing $passives [expr {$ohms * 1.001}] $key $added] r1 i1
        lassign [cancel_error $sizing $passives $ohms $key [expr {$added + 10e-15}]] r2 i2
        set a11 [expr {($r1 - $real) / ($ohms * 0.001)}]
        set a21 [expr {($i1 - $imaginary) / ($ohms * 0.001)}]
        set a12 [expr {($r2 - $real) / 10e-15}]
        set a22 [expr {($i2 - $imaginary) / 10e-15}]
        set determinant [expr {$a11 * $a22 - $a12 * $a21}]
        if {$determinant == 0} {
            break
        }
        set dAdded [expr {-($a11 * $imaginary - $a21 * $real) / $determinant}]
        set clamped [expr {min($most, max(0.0, $added + $dAdded))}]
        # with the capacitance held at a bound, R2 takes the real part alone
        if {$clamped != $added + $dAdded} {
            set dOhms [expr {-($real + $a12 * ($clamped - $added)) / $a11}]
        } else {
            set dOhms [expr {-($real * $a22 - $imaginary * $a12) / $determinant}]
        }
        set added $clamped
        set ohms [expr {$ohms + $dOhms}]
    }
    set added [expr {min($most, round($added / $mimStep) * $mimStep)}]
    set passives [with_r2 $passives $ohms]
    dict set sizing $key $added
    set notch [dict get [at_corner $sizing $passives {name tt process tt temp 27} 0] notch]
    return [list $passives $added $notch]
}

proc dvcc::with_r2 {passives ohms} {
    set split [passives::split_r2 $ohms]
    if {![llength $split]} {
        return -code error -errorcode {SIZER REFUSED} [format "no R2 of %.1f Ohm for the cancellation" $ohms]
    }
    dict set passives R2 units [lindex $split 0]
    dict set passives R2 trim [lindex $split 1]
    return $passives
}

# The most capacitance at n3, on the MiM step and under the limit, that
# keeps the margin at every corner.
proc dvcc::most_cn3 {sizing passives corners} {
    variable rules
    variable fixed
    variable mimStep
    set most 0.0
    for {set added 0.0} {$added <= [dict get $fixed cn3_limit] + 1e-18} {set added [expr {$added + $mimStep}]} {
        dict set sizing cn3 $added
        dict for {name corner} $corners {
            lassign [setting $sizing $passives $corner] operating design terms
            if {[dict get [loop $operating $terms [dict get $design R2]] margin] < [dict get $rules margin]} {
                return $most
            }
        }
        set most $added
    }
    return $most
}

proc dvcc::cancel_error {sizing passives ohms key added} {
    set typical {name tt process tt temp 27}
    set passives [with_r2 $passives $ohms]
    dict set sizing $key $added
    lassign [setting $sizing $passives $typical] operating design terms
    # the grid of the segment is coarse against a Newton step, so R2 is
    # taken as asked here and rounded once at the end
    set design [biquad::design [dict merge [passives::values $passives tt 27.0] [dict create R2 $ohms]]]
    return [dict get [biquad::notch $design $terms] e]
}

# ONE CORNER
# Every predicted figure of a sized DVCC in its filter at one corner: with
# the flat body as the sign-off's corner runs see it, or with R(T).
proc dvcc::at_corner {sizing passives corner flat} {
    variable rules
    lassign [setting $sizing $passives $corner $flat] operating design terms
    set loop [loop $operating $terms [dict get $design R2]]
    set notch [biquad::notch $design $terms]
    set e [dict get $notch e]
    set zx [dict get $terms Zx]
    set currents [currents $sizing [dict get $operating factor]]
    return [dict create \
        fo [dict get $notch fo] q [dict get $notch q] e $e \
        notch [biquad::depth [expr {[::math::complexnumbers::mod $e] + [dict get $rules model]}]] \
        zx $zx zx_pct [expr {100 * [::tcl::mathfunc::hypot {*}$zx] / [dict get $design R2]}] \
        x_error_pct [x_error $operating [dict get $design R2]] \
        crossover [dict get $loop crossover] margin [dict get $loop margin] \
        {*}$currents \
        headroom [dict get $operating headroom] \
        amplifier [dict get $operating amplifier] \
        terms $terms]
}

# Current of the two bias legs at 27 C: one tail unit and one sink unit,
# each with its share of its devices' current.
proc dvcc::bias_lines {sizing} {
    return [list [expr {[dict get $sizing tail_current] / [dict get $sizing tail_units]}] \
        [expr {[dict get $sizing output_current] / [dict get $sizing sink_units]}]]
}

proc dvcc::bias_legs {sizing} {
    return [tcl::mathop::+ {*}[bias_lines $sizing]]
}

# Currents from vdd at a bias factor: two tails and three output stages, the
# bias legs and the reference's two core legs.
proc dvcc::currents {sizing factor} {
    set dvcc [expr {$factor * (2 * [dict get $sizing tail_current] + 3 * [dict get $sizing output_current])}]
    set legs [expr {$factor * [bias_legs $sizing]}]
    set reference [expr {$factor * [reference::legs {*}[bias_lines $sizing]]}]
    return [dict create dvcc_current $dvcc bias_current $legs reference_current $reference \
        current [expr {$dvcc + $legs + $reference}]]
}

# Small-signal resistance of each bias leg at tt and 27 C: 1/gm of the tail
# diode, and 1/gm plus the chain of the sink diode.
proc dvcc::line_impedances {sizing} {
    variable fixed
    set typical {name tt process tt temp 27}
    lassign [bias_lines $sizing] tail sink
    set tailDiode [device nfet [dict get $fixed tail_length] 1 $tail tt]
    set sinkDiode [device nfet [dict get $fixed sink_length] 1 $sink tt]
    set chain [chain [expr {[dict get $sizing sink_degeneration] * [dict get $sizing sink_units]}] $typical]
    return [dict create tail [expr {1.0 / [dict get $tailDiode gm]}] \
        sink [expr {1.0 / [dict get $sinkDiode gm] + $chain}]]
}

# The reference that feeds the bias legs of a sizing
proc dvcc::reference {sizing fo} {
    return [reference::size {*}[bias_lines $sizing] [line_impedances $sizing] $fo]
}

# Every current follows the reference's leg current, so the current rule
# holds the worst corner with that current at three sigma of its own rule.
proc dvcc::spread {} {
    variable rules
    return [expr {1 + [dict get $rules sigma] * [dict get $reference::rules sigma]}]
}

proc dvcc::worst_headroom {headroom} {
    set least {}
    dict for {name value} $headroom {
        if {$name eq "class_a"} {
            continue
        }
        if {![llength $least] || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    return $least
}

# SCREEN
# A candidate at tt with the compensation that gives the margin, its random
# part, noise, hot current and headroom at every corner. Returns the
# sizing with its compensation and the screened figures.
proc dvcc::screen {sizing passives corners} {
    variable rules
    variable fixed
    variable mimStep
    set typical {name tt process tt temp 27}
    set design [filter $passives $typical]
    set fo [dict get [biquad::pair $design] fo]
    set r2 [dict get $design R2]
    while 1 {
        set operating [operating $sizing $typical]
        set terms [terms_of $operating [node_terms $operating $sizing $passives] $fo]
        set loop [loop $operating $terms $r2]
        if {[dict get $loop margin] >= [dict get $rules margin]
                || [dict get $sizing compensation] >= [dict get $fixed compensation_limit]} {
            break
        }
        dict set sizing compensation [expr {[dict get $sizing compensation] + 10 * $mimStep}]
    }
    set random [random $operating $sizing $passives $design $terms]
    set noise [dict get [noise $operating $passives $typical] rms]
    set hotCurrent [dict get [currents $sizing [bias_factor [dict get $corners ll_hot]]] current]
    set headroom {}
    dict for {name corner} $corners {
        lappend headroom [lindex [worst_headroom [dict get [operating $sizing $corner] headroom]] 1]
    }
    set zx [zx $operating $fo]
    return [dict create sizing $sizing \
        zx_pct [expr {100 * [::tcl::mathfunc::hypot {*}$zx] / $r2}] margin [dict get $loop margin] \
        e_pct [dict get $random e_pct] noise $noise current $hotCurrent \
        headroom [tcl::mathfunc::min {*}$headroom] \
        class_a [expr {[dict get $sizing output_current] - [dict get $sizing peak_current]}]]
}

# Screened figures against the rules. The random part must leave room for a
# residual of 1 % of deterministic e after the cancellation.
proc dvcc::screen_misses {screened} {
    variable rules
    set limit [expr {100 * pow(10, -[dict get $rules notch] / 20.0)}]
    set misses {}
    if {[dict get $screened margin] < [dict get $rules margin]} {lappend misses margin}
    if {1.0 + [dict get $rules sigma] * [dict get $screened e_pct] > $limit} {lappend misses random}
    if {[dict get $screened noise] > [dict get $rules noise]} {lappend misses noise}
    if {[dict get $screened current] * [spread] > [dict get $rules current] * 1e-6} {lappend misses current}
    if {[dict get $screened headroom] < 0} {lappend misses headroom}
    if {[dict get $screened class_a] <= 0} {lappend misses class_a}
    return $misses
}

# Rules that the worst figures miss, in the order of the rules. The limits
# are inclusive. Figures: x_port (%), margin (degrees), headroom (V), class_a
# (standing current of the output stages at the signal's peak, uA), current
# (uA), notch and notch_mc (dB), noise (V rms).
proc dvcc::misses {worst} {
    variable rules
    set misses {}
    foreach {name sense limit} [list \
            x_port greatest [dict get $rules x_port] \
            margin least [dict get $rules margin] \
            headroom least 0.0 \
            class_a least 0.0 \
            current greatest [dict get $rules current] \
            notch least [dict get $rules notch] \
            notch_mc least [dict get $rules notch] \
            noise greatest [dict get $rules noise]] {
        if {![dict exists $worst $name]} {
            error "no $name among the figures to judge"
        }
        set value [dict get $worst $name]
        if {![gmid::finite $value]} {
            error "$name is not a number: $value"
        }
        if {($sense eq "greatest" && $value > $limit) || ($sense eq "least" && $value < $limit)} {
            lappend misses $name
        }
    }
    return $misses
}

# SEARCH
# Every candidate of the choices is screened at tt. The ones with the fewest
# screen misses, then the smallest Zx, are cancelled and judged at every
# corner, and the best of those is taken.
proc dvcc::candidates {choices} {
    set sizings {{}}
    dict for {name values} $choices {
        set grown {}
        foreach sizing $sizings {
            foreach value $values {
                lappend grown [dict replace $sizing $name $value]
            }
        }
        set sizings $grown
    }
    return $sizings
}

proc dvcc::base_sizing {passives} {
    variable swing
    set r2 [dict get [passives::values $passives tt 27.0] R2]
    return [dict create compensation 0.0 cn3 0.0 cn1 0.0 peak_current [expr {$swing / $r2}]]
}

proc dvcc::ranked {screened} {
    set keyed {}
    foreach entry $screened {
        lappend keyed [list [llength [screen_misses $entry]] [dict get $entry zx_pct] \
            [dict get $entry current] $entry]
    }
    set keyed [lsort -real -index 2 $keyed]
    set keyed [lsort -real -index 1 $keyed]
    set keyed [lsort -integer -index 0 $keyed]
    return [lmap entry $keyed {lindex $entry 3}]
}

# Returns a dict of the chosen sizing, its cancelled passives, its judged
# figures (every corner, flat and with R(T)), the screen of every candidate,
# ranked, and the candidates dropped, each with its reason: a notch that
# cannot be read, or a cancellation that asks for an R2 beyond the units. A
# dropped finalist makes room for the next one.
proc dvcc::search {passives corners {choices {}} {finalists 4}} {
    if {![string is integer -strict $finalists] || $finalists < 1} {
        error "the search judges 1 finalist or more, not: $finalists"
    }
    if {![dict size $choices]} {
        set choices $dvcc::choices
    }
    set base [base_sizing $passives]
    set screened {}
    foreach candidate [candidates $choices] {
        set sizing [dict merge $base $candidate]
        lappend screened [screen $sizing $passives $corners]
    }
    set ranked [ranked $screened]

    set best {}
    set judgedCount 0
    set dropped {}
    foreach entry $ranked {
        if {$judgedCount == $finalists} {
            break
        }
        try {
            set sizing [dict get $entry sizing]
            set options {}
            foreach key {cn3 cn1} {
                lassign [cancel $sizing $passives $corners $key] cancelled added notch
                dict set options $key [dict create passives $cancelled added $added notch $notch]
            }
            set taken [expr {[dict get $options cn1 notch] > [dict get $options cn3 notch] ? "cn1" : "cn3"}]
            set cancelled [dict get $options $taken passives]
            dict set sizing $taken [dict get $options $taken added]
            dict set sizing cancellation [dict create taken $taken \
                cn3 [dict remove [dict get $options cn3] passives] cn1 [dict remove [dict get $options cn1] passives]]
            set judged [judge $sizing $cancelled $corners]
        } trap {BIQUAD NOTCH} message {
            lappend dropped [list [chosen_values $entry $choices] $message]
            continue
        } trap {SIZER REFUSED} message {
            lappend dropped [list [chosen_values $entry $choices] $message]
            continue
        }
        incr judgedCount
        set key [list [llength [dict get $judged misses]] [dict get $judged worst_zx_pct] \
            [dict get $judged worst_current] [expr {-[dict get $judged notch_mc]}]]
        if {![llength $best] || [better $key [lindex $best 0]]} {
            set best [list $key $sizing $cancelled $judged]
        }
    }
    if {![llength $best]} {
        return -code error -errorcode {SIZER REFUSED} [format \
            "none of the %d DVCC candidates could be judged, the first because %s" \
            [llength $ranked] [lindex $dropped 0 1]]
    }
    lassign $best key sizing cancelled judged
    return [dict create sizing $sizing passives $cancelled judged $judged screened $ranked dropped $dropped]
}

proc dvcc::chosen_values {entry choices} {
    return [dict filter [dict get $entry sizing] script {name value} {dict exists $choices $name}]
}

proc dvcc::better {key other} {
    foreach value $key against $other {
        if {$value < $against} {
            return 1
        }
        if {$value > $against} {
            return 0
        }
    }
    return 0
}

# Every corner flat and with R(T), the random part at tt, and the sizer's
# own rules. Returns the figures and the rules that miss.
proc dvcc::judge {sizing passives corners} {
    variable rules
    set typical [dict get $corners tt]
    set figures {}
    dict for {name corner} $corners {
        dict set figures $name rt [at_corner $sizing $passives $corner 0]
        dict set figures $name flat [at_corner $sizing $passives $corner 1]
    }
    lassign [setting $sizing $passives $typical] operating design terms
    set random [random $operating $sizing $passives $design $terms]
    set residual [::math::complexnumbers::mod [dict get $figures tt rt e]]
    set mc [biquad::depth [expr {$residual + [dict get $rules model] + [dict get $rules sigma] * [dict get $random e_pct] / 100}]]
    set noise {}
    dict for {name corner} $corners {
        dict set noise $name [noise [operating $sizing $corner 1] $passives $corner 1]
    }

    set worstZx 0.0
    set worstXError 0.0
    set leastMargin 180.0
    set leastClassA 1.0
    set leastHeadroom {}
    set worstCurrent 0.0
    dict for {name figure} $figures {
        dict for {mode values} $figure {
            set worstZx [expr {max($worstZx, [dict get $values zx_pct])}]
            set worstXError [expr {max($worstXError, [dict get $values x_error_pct])}]
            set leastMargin [expr {min($leastMargin, [dict get $values margin])}]
            set worstCurrent [expr {max($worstCurrent, [dict get $values current])}]
            set leastClassA [expr {min($leastClassA, [dict get $values headroom class_a])}]
            lassign [worst_headroom [dict get $values headroom]] part value
            if {![llength $leastHeadroom] || $value < [lindex $leastHeadroom 2]} {
                set leastHeadroom [list $name $part $value]
            }
        }
    }
    set leastNotch 300.0
    set worstNoise 0.0
    dict for {name figure} $figures {
        if {![dict get $corners $name locked]} {
            continue
        }
        dict for {mode values} $figure {
            set leastNotch [expr {min($leastNotch, [dict get $values notch])}]
        }
        set worstNoise [expr {max($worstNoise, [dict get $noise $name rms])}]
    }
    set misses [misses [dict create x_port $worstZx margin $leastMargin headroom [lindex $leastHeadroom 2] \
        class_a [expr {1e6 * $leastClassA}] current [expr {1e6 * $worstCurrent * [spread]}] \
        notch $leastNotch notch_mc $mc noise $worstNoise]]
    return [dict create figures $figures random $random notch_mc $mc noise $noise misses $misses \
        worst_zx_pct $worstZx worst_x_error_pct $worstXError least_margin $leastMargin least_headroom $leastHeadroom \
        worst_current $worstCurrent held_current [expr {$worstCurrent * [spread]}] least_notch $leastNotch worst_noise $worstNoise least_class_a $leastClassA]
}

# DEVICE TABLE
# Role, kit device, unit size, count and operating point of every device at
# tt and 27 C, in the order of the netlist.
proc dvcc::devices {sizing} {
    variable fixed
    variable unitWidth
    set typical {name tt process tt temp 27}
    set operating [operating $sizing $typical]
    set tail [dict get $sizing tail_current]
    set output [dict get $sizing output_current]
    set pairLength [dict get $sizing pair_length]
    set pairUnits [dict get $sizing pair_units]
    set loadLength [dict get $fixed load length]
    set loadUnits [dict get $fixed load units]
    set rows {}
    foreach {role type length units current key} [list \
            pair_y1 nfet $pairLength $pairUnits [expr {$tail / 2}] pair \
            pair_y2 nfet $pairLength $pairUnits [expr {$tail / 2}] pair \
            pair_x nfet $pairLength $pairUnits [expr {$tail / 2}] pair \
            pair_vcm nfet $pairLength $pairUnits [expr {$tail / 2}] pair \
            tail_y nfet [dict get $fixed tail_length] [dict get $sizing tail_units] $tail tail \
            tail_x nfet [dict get $fixed tail_length] [dict get $sizing tail_units] $tail tail \
            load_diode pfet $loadLength $loadUnits $tail load \
            load_out pfet $loadLength $loadUnits $tail load \
            output_x pfet [dict get $fixed output_length] [dict get $sizing output_units] $output output \
            output_z1 pfet [dict get $fixed output_length] [dict get $sizing output_units] $output output \
            output_z2 pfet [dict get $fixed output_length] [dict get $sizing output_units] $output output \
            sink_x nfet [dict get $fixed sink_length] [dict get $sizing sink_units] $output sink \
            sink_z1 nfet [dict get $fixed sink_length] [dict get $sizing sink_units] $output sink \
            sink_z2 nfet [dict get $fixed sink_length] [dict get $sizing sink_units] $output sink \
            bias_tail nfet [dict get $fixed tail_length] 1 [expr {$tail / [dict get $sizing tail_units]}] {} \
            bias_sink nfet [dict get $fixed sink_length] 1 [expr {$output / [dict get $sizing sink_units]}] {}] {
        if {$key eq ""} {
            set gmId [dict get [device $type $length 1 $current tt] gm_id]
        } else {
            set gmId [dict get $operating $key gm_id]
        }
        lappend rows [dict create role $role device sky130_fd_pr__${type}_01v8 w $unitWidth l $length \
            units $units current $current gm_id $gmId]
    }
    return $rows
}

# NETLIST
# The DVCC as a subcircuit of kit devices, one instance per unit. Output
# devices and sinks each take a chain of R units as degeneration, the sink
# leg the same drop over its own chain. Ports follow the block's DVCC pins,
# then the two bias inputs, each a current into a diode leg.
proc dvcc::netlist {sizing {name dvcc}} {
    variable fixed
    set unit [dict get $passives::units R]
    set resistor "sky130_fd_pr__res_xhigh_po w=[dict get $unit w] l=[dict get $unit l]"
    set lines [list ".subckt $name y1 y2 x z1 z2 vcm vdd vss bias_tail bias_sink"]
    set nodes {
        pair_y1 {amp y1 tail_y vss} pair_y2 {mirror y2 tail_y vss}
        pair_x {mirror x tail_x vss} pair_vcm {amp vcm tail_x vss}
        tail_y {tail_y bias_tail vss vss} tail_x {tail_x bias_tail vss vss}
        load_diode {mirror mirror vdd vdd} load_out {amp mirror vdd vdd}
        output_x {x amp source_x vdd} output_z1 {z1 amp source_z1 vdd} output_z2 {z2 amp source_z2 vdd}
        sink_x {x bias_sink sink_x vss} sink_z1 {z1 bias_sink sink_z1 vss} sink_z2 {z2 bias_sink sink_z2 vss}
        bias_tail {bias_tail bias_tail vss vss} bias_sink {bias_sink bias_sink sink_leg vss}
    }
    # without degeneration the sources sit on the rails, so that no 0 V
    # source stays in the block
    set count [dict get $sizing degeneration]
    set sinkCount [dict get $sizing sink_degeneration]
    set rename {}
    if {$count == 0} {
        lappend rename source_x vdd source_z1 vdd source_z2 vdd
    }
    if {$sinkCount == 0} {
        lappend rename sink_x vss sink_z1 vss sink_z2 vss sink_leg vss
    }
    foreach device [devices $sizing] {
        set role [dict get $device role]
        lappend lines "* [string toupper [string map {_ { }} $role]]"
        set terminals [lmap node [dict get $nodes $role] {
            expr {[dict exists $rename $node] ? [dict get $rename $node] : $node}
        }]
        for {set index 1} {$index <= [dict get $device units]} {incr index} {
            lappend lines [format "X%s_%d %s %s w=%g l=%g" $role $index $terminals \
                [dict get $device device] [dict get $device w] [dict get $device l]]
        }
    }

    lappend lines "* DEGENERATION"
    foreach output {x z1 z2} {
        lappend lines {*}[passives::chain_lines rout_$output vdd source_$output $count $resistor]
        lappend lines {*}[passives::chain_lines rsink_$output sink_$output vss $sinkCount $resistor]
    }
    lappend lines {*}[passives::chain_lines rleg sink_leg vss [expr {$sinkCount * [dict get $sizing sink_units]}] $resistor]

    if {[dict get $sizing compensation] > 0} {
        set rail [rail $sizing]
        lappend lines "* COMPENSATION, AMPLIFIER OUTPUT TO [string toupper $rail]"
        set side [format %.2f [mim [dict get $sizing compensation]]]
        lappend lines "Xcompensation amp $rail sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    if {[dict get $sizing cn3] > 0} {
        lappend lines "* CAPACITANCE AT X AGAINST THE IMAGINARY PART OF THE NOTCH ERROR"
        set side [format %.2f [mim [dict get $sizing cn3]]]
        lappend lines "Xcn3 x vss sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    if {[dict get $sizing cn1] > 0} {
        lappend lines "* CAPACITANCE AT Z2 AGAINST THE IMAGINARY PART OF THE NOTCH ERROR"
        set side [format %.2f [mim [dict get $sizing cn1]]]
        lappend lines "Xcn1 z2 vss sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# The compensation goes from the amplifier output to a rail. A capacitor to
# X would carry a current into X that Z1 and Z2 do not copy, a beta error of
# about omega Cc R2, so it is refused.
proc dvcc::rail {sizing} {
    set rail vdd
    if {[dict exists $sizing compensation_to]} {
        set rail [dict get $sizing compensation_to]
    }
    switch -- $rail {
        vdd - vss {return $rail}
        x {
            error "refused: a Miller capacitor from the amplifier output to X puts a current into X that Z1 and Z2 do not copy; compensate to vdd or vss"
        }
        default {error "the compensation goes to vdd or vss, not: $rail"}
    }
}

# BUDGET
# e in % at the fitted fo at tt: R2 as shortened with every term at zero,
# each line of terms alone against that, and all of them together. The lines
# add up to the whole to first order.
proc dvcc::budget {sizing passives} {
    lassign [setting $sizing $passives {name tt process tt temp 27}] operating design terms
    set zero {Zx {0 0} Cn1 0 Cn2 0 Cn3 0 Gn1 0 Gn2 0 Gn3 0}
    set base [dict get [biquad::notch $design $zero] e]
    set lines [dict create r2 [lmap part $base {expr {100 * $part}}]]
    foreach {name keys} {
        zx_cn3 {Zx Cn3} gn2_gn3 {Gn2 Gn3} cn1 Cn1 cn2_gn1 {Cn2 Gn1}
    } {
        set alone $zero
        foreach key $keys {
            dict set alone $key [dict get $terms $key]
        }
        set e [::math::complexnumbers::- [dict get [biquad::notch $design $alone] e] $base]
        dict set lines $name [lmap part $e {expr {100 * $part}}]
    }
    set e [dict get [biquad::notch $design $terms] e]
    dict set lines all [lmap part $e {expr {100 * $part}}]
    return [dict create terms $terms e_pct $lines]
}
