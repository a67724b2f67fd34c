package require biquad
package require passives
package require dvcc
source [file join [file dirname [file dirname [file normalize [info script]]]] benches ac.tcl]

namespace eval benches {
    variable load 50f
}

# PASSIVES
# The passives' lines with every node and name prefixed, so that one deck can
# hold several copies, and the bodies on ground.
proc benches::passive_lines {passives {prefix ""}} {
    return [passives::element_lines $passives $prefix 0]
}

# Ideal current sources into the two bias legs, for the decks that hold the
# DVCC's figures against the sizer's model without the reference's own error.
proc benches::standin {sizing {name dvcc_bias_standin}} {
    lassign [dvcc::bias_lines $sizing] tail sink
    return [join [list ".subckt $name vdd bias_tail bias_sink" \
        [format "Itail vdd bias_tail %.6g" $tail] [format "Isink vdd bias_sink %.6g" $sink] ".ends $name"] \n]
}

# Type (e) around one DVCC instance, every output loaded with 50 fF.
proc benches::filter_lines {passives {prefix ""}} {
    variable load
    set lines [list \
        "V${prefix}in1 ${prefix}vin1 sig 0" "V${prefix}in2 ${prefix}vin2 vcm 0" \
        "V${prefix}in3 ${prefix}vin3 sig 0" "V${prefix}in4 ${prefix}vin4 vcm 0"]
    lappend lines {*}[passive_lines $passives $prefix] \
        "X${prefix}dvcc ${prefix}n2 ${prefix}n1 ${prefix}n3 ${prefix}n2 ${prefix}n1 vcm vdd 0 ${prefix}bias_tail ${prefix}bias_sink dvcc" \
        "X${prefix}bias vdd ${prefix}bias_tail ${prefix}bias_sink dvcc_bias_standin" \
        "C${prefix}load1 ${prefix}n1 0 $load" "C${prefix}load2 ${prefix}n2 0 $load" "C${prefix}load3 ${prefix}n3 0 $load"
    return $lines
}

# The DVCC alone with every pin driven: Y1 and Y2 at vcm, X into a copy of
# R2 to a source at vcm, Z1 and Z2 into 0 V sources. Three copies, each with
# one AC source (Y1, Y2 or the far end of R2), so that one ac point gives
# every figure.
proc benches::tracking_lines {passives} {
    set lines {}
    foreach {prefix driven} {ta y1 tb y2 tc n4} {
        foreach pin {y1 y2 n4} {
            lappend lines "V$prefix$pin $prefix$pin vcm 0 ac [expr {$pin eq $driven ? 1 : 0}]"
        }
        lappend lines \
            "V${prefix}z1 ${prefix}z1 vcm 0" "V${prefix}z2 ${prefix}z2 vcm 0" \
            "X${prefix}dvcc ${prefix}y1 ${prefix}y2 ${prefix}x ${prefix}z1 ${prefix}z2 vcm vddt 0 ${prefix}bias_tail ${prefix}bias_sink dvcc" \
            "X${prefix}bias vddt ${prefix}bias_tail ${prefix}bias_sink dvcc_bias_standin"
        # R2's copy runs from X, named n3 in the chain, to n4
        lappend lines "V${prefix}x ${prefix}x ${prefix}n3 0" "V${prefix}vin4 ${prefix}vin4 ${prefix}n4 0"
        lappend lines {*}[passive_lines [dict create R1 {units 0 trim 0} R2 [dict get $passives R2] \
            C1 {units 0} C2 {units 0}] $prefix]
    }
    return $lines
}

# Control lines of the tracking measurement at one frequency. alpha is the
# loaded ratio corrected by (R2 + Zx) / R2, so that Zx is not counted twice.
proc benches::tracking_control {frequency r2} {
    set ix "((v(tcx) - v(tcn4)) / $r2)"
    return [list \
        "ac lin 1 $frequency $frequency" \
        "let zx = -v(tcx) / $ix" \
        "let beta1 = i(vtcz1) / $ix" \
        "let beta2 = i(vtcz2) / $ix" \
        "let alpha1 = v(tax) * (1 + zx / $r2)" \
        "let alpha2 = -v(tbx) * (1 + zx / $r2)" \
        {*}[echo_complex zx beta1 beta2 alpha1 alpha2]]
}

# echo prints the real part of a complex vector alone
proc benches::echo_complex {args} {
    set lines {}
    foreach name $args {
        lappend lines "let ${name}_real = real($name)" "let ${name}_imag = imag($name)" \
            "echo \"$name = \$&${name}_real,\$&${name}_imag\""
    }
    return $lines
}

proc benches::head {title spice} {
    return [list $title ".include $spice" "Vdd vdd 0 1.8" "Vddt vddt 0 1.8" "Vcm vcm 0 0.9" "Vsig sig vcm 0 ac 1"]
}

# READING
# "name = re,im" or "name = value" lines that a deck echoes, prints or
# measures, as {re im}. A measurement may carry more after its value.
proc benches::echoed {log name} {
    set pattern [regsub -all {[][().\\]} $name {\\&}]
    if {![regexp -line "^$pattern\\s+=\\s+(\\S+)" $log -> text]} {
        error "no $name in the ngspice output"
    }
    set parts [split $text ,]
    foreach part $parts {
        if {![gmid::finite $part]} {
            error "unparsed $name: $text"
        }
    }
    if {[llength $parts] == 1} {
        lappend parts 0.0
    }
    if {[llength $parts] != 2} {
        error "unparsed $name: $text"
    }
    return $parts
}

# A real figure that a deck prints or measures
proc benches::value {log name} {
    lassign [echoed $log $name] real imaginary
    if {$imaginary != 0} {
        error "$name is complex: $real,$imaginary"
    }
    return $real
}

# fo and Q from the pole-pair fit of Vo1 and Vo2 over fo / 10 to 10 fo, and
# the notch at the fitted fo: Vo1 at 100 Hz over Vo1 there, interpolated
# in the dense sweep around fo as the ac bench reads it.
proc benches::filter_figures {folder} {
    set wide [biquad::read_ac [file join $folder wide.txt]]
    set fit [biquad::fit [dict get $wide frequencies] [lrange [dict get $wide responses] 0 1]]
    set fo [dict get $fit fo]
    set dense [biquad::read_ac [file join $folder dense.txt]]
    set atFo [ac::at [dict get $dense frequencies] [lindex [dict get $dense responses] 0] $fo]
    set passband [lindex [dict get [biquad::read_ac [file join $folder passband.txt]] responses] 0 0]
    set e [ac::ratio $atFo $passband]
    return [dict create fo $fo q [dict get $fit q] e $e notch [biquad::depth [::math::complexnumbers::mod $e]]]
}

# Sweeps of a type (e) deck written as wide.txt, dense.txt and passband.txt
proc benches::filter_control {fo {prefix ""}} {
    set nodes "v(${prefix}n1) v(${prefix}n2) v(${prefix}n3)"
    return [list \
        "ac dec 50 [format %.6g [expr {$fo / 10}]] [format %.6g [expr {$fo * 10}]]" \
        "wrdata wide.txt $nodes" \
        "ac dec 1000 [format %.6g [expr {$fo / 1.1}]] [format %.6g [expr {$fo * 1.1}]]" \
        "wrdata dense.txt $nodes" \
        "ac lin 1 100 100" \
        "wrdata passband.txt $nodes"]
}

proc benches::control {lines} {
    return [concat [list ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"] $lines [list ".endc" ".end"]]
}

# Writes a deck and runs it at a kit section and temperature in its own
# folder, returning the folder and the log.
proc benches::run {folder name lines section temperature {extra {}}} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set log [ngspice::run $path [file join $folder run] $section $temperature $extra]
    return [list [file join $folder run] $log]
}
