package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require dvcc
package require emitter
source [file join $root sizer ngspice.tcl]
source [file join $root tests compare.tcl]
source [file join $root tests benches.tcl]
foreach bench {tracking stability allpass} {
    source [file join $root benches $bench.tcl]
}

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

# RUNS
# The product point is sized into a folder of its own, and the block's
# benches run on it at tt as the sign-off runs them, with the kit and the
# netlists placed below the title line. Beside them run the DVCC with
# stand-in bias sources (the second simulation of the DVCC's sizing), the ac
# bench with 0, 150 and 500 fF on vo3, the ac bench and the tracking deck on
# the block that the missized_z_mirror fault writes, the ac bench with a
# Z1 sink 20 % wide, the tracking deck of the DVCC's sizing at fo and at
# 1 kHz, and the block with the DVCC's pins and the resistors' bodies read
# through 0 V sources.
set work [scratch]
set folder [file join $work product]
set faulty [file join $work missized_z_mirror]
set setupError {}
set simulated 0

proc netlist_lines {source {names {dvcc bias_reference biquad_passives dvcc_biquad}}} {
    return [concat [list ".param vdd=1.8"] [lmap name $names {
        format {.include "%s"} [file join $source $name.spice]
    }]]
}

# The passives with the bodies of R1 and R2 on ports of their own, body1
# and body2, ahead of vss
proc split_bodies {text} {
    if {![regsub -line {^\.subckt biquad_passives (.*) vss$} $text {.subckt biquad_passives_split \1 body1 body2 vss} text]} {
        error "no biquad_passives subcircuit to split"
    }
    regsub -line {^\.ends biquad_passives$} $text {.ends biquad_passives_split} text
    set count 0
    foreach {part body} {R1 body1 R2 body2} {
        incr count [regsub -all -line "^(X${part}_\\S+ \\S+ \\S+) vss " $text "\\1 $body " text]
    }
    if {[regexp -line {^XR\S+ \S+ \S+ vss } $text line]} {
        error "a resistor body is left on vss: $line"
    }
    return [list $text $count]
}

# The bench deck with one line replaced, written into the work folder
proc bench_copy {bench name from to} {
    global root work
    set text [read_text [file join $root benches $bench.sp]]
    set count [regsub -line "^[regsub -all {[][().\\*+?]} $from {\\&}]\$" $text $to text]
    if {$count != 1} {
        error "no line '$from' in benches/$bench.sp"
    }
    set path [file join $work $name.sp]
    write_text $path $text
    return $path
}

# The options that the sign-off puts on every run
proc signoff_options {} {
    global root
    if {![regexp -line {^options = "([^"]*)"$} [read_text [file join $root signoff dvcc_biquad.toml]] -> options]} {
        error "no options for ngspice in signoff/dvcc_biquad.toml"
    }
    return $options
}

proc block_runs {} {
    global root folder faulty work design logs
    # status 2 names the unmet x_port rule
    if {[catch {exec tclsh [file join $root sizer size.tcl] -fo 318.3e3 -q 1 -type e -out $folder 2>@1} output options]
            && [lindex [dict get $options -errorcode] 2] != 2} {
        error "the sizer failed: $output"
    }
    set design [read_text [file join $folder design.tcl]]
    set passives [dict get $design passives]
    set fo [dict get $design predicted tt fo]
    set kit [ngspice::kit_lines tt 27]
    set jobs {}
    set names {}

    # the benches as the sign-off runs them, the supply bench with the bias
    # lines' currents printed
    set ac [file join $root benches ac.sp]
    lappend jobs [list $ac [file join $work ac] [concat $kit [netlist_lines $folder]]]
    lappend names ac
    foreach {name load} {ac_0f 0 ac_150f 150f ac_500f 500f} {
        set path [bench_copy ac $name "Cload3 vo3 0 50f" "Cload3 vo3 0 $load"]
        lappend jobs [list $path [file join $work $name] [concat $kit [netlist_lines $folder]]]
        lappend names $name
    }
    set probes [list "print idd_ua" \
        "let tail_line = @m.xdut.xreference.xline_tail_1.msky130_fd_pr__pfet_01v8\[id\]" \
        "let sink_line = @m.xdut.xreference.xline_sink_1.msky130_fd_pr__pfet_01v8\[id\] * [dict get $design reference design sink_units]" \
        "print tail_line sink_line"]
    set supply [bench_copy supply supply "print idd_ua" [join $probes \n]]
    lappend jobs [list $supply [file join $work supply] [concat $kit [netlist_lines $folder]]]
    lappend names supply
    lappend jobs [list [file join $root benches supply.sp] [file join $work supply_sf_cold] \
        [concat [ngspice::kit_lines sf -40] [list ".option [signoff_options]"] [netlist_lines $folder]]]
    lappend names supply_sf_cold

    # the DVCC with stand-in bias sources
    set spice [file join $work standin.spice]
    write_text $spice [join [list [read_text [file join $folder dvcc.spice]] \
        [benches::standin [dict get $design dvcc sizing]]] \n]
    set lines [concat [benches::head "type (e) with stand-in bias sources" $spice] \
        [benches::filter_lines $passives] [benches::control [benches::filter_control $fo]]]
    write_text [file join $work standin.sp] [join $lines \n]
    lappend jobs [list [file join $work standin.sp] [file join $work standin] $kit] ; lappend names standin

    # the missized_z_mirror fault: the patched emitter writes the block again
    foreach part {sizer gmid layout signoff} {
        file copy [file join $root $part] [file join $work $part]
    }
    exec patch -s -d $work -p1 -i [file join $root tests cases faults missized_z_mirror.patch]
    file mkdir $faulty
    file copy [file join $folder design.tcl] [file join $faulty design.tcl]
    exec tclsh [file join $work sizer emit.tcl] $faulty
    lappend jobs [list $ac [file join $work faulty_ac] [concat $kit [netlist_lines $faulty]]]
    lappend names faulty_ac
    set spice [file join $work faulty_tracking.spice]
    write_text $spice [join [list [read_text [file join $faulty dvcc.spice]] \
        [benches::standin [dict get $design dvcc sizing]]] \n]
    set lines [concat [benches::head "tracking copies of the DVCC under missized_z_mirror" $spice] \
        [benches::tracking_lines $passives] \
        [benches::control [benches::tracking_control $fo [dict get $passives R2 ohm]]]]
    write_text [file join $work faulty_tracking.sp] [join $lines \n]
    lappend jobs [list [file join $work faulty_tracking.sp] [file join $work faulty_tracking] $kit]
    lappend names faulty_tracking

    # a Z1 sink 20 % wide, with the operating point of vo2 printed
    set text [read_text [file join $folder dvcc.spice]]
    if {[regsub -all -line {^(Xsink_z1_\d+(_dummy[12])? .*) w=4 } $text {\1 w=4.8 } text] == 0} {
        error "no Z1 sink of 4 um in dvcc.spice"
    }
    set sink [file join $work sink]
    file mkdir $sink
    foreach name {bias_reference biquad_passives dvcc_biquad} {
        file copy [file join $folder $name.spice] [file join $sink $name.spice]
    }
    write_text [file join $sink dvcc.spice] $text
    set path [bench_copy ac sink_ac "op" "op\nprint v(vo2)"]
    lappend jobs [list $path [file join $work sink_ac] [concat $kit [netlist_lines $sink]]]
    lappend names sink_ac
    set path [bench_copy ac plain_ac "op" "op\nprint v(vo2)"]
    lappend jobs [list $path [file join $work plain_ac] [concat $kit [netlist_lines $folder]]]
    lappend names plain_ac

    # the tracking, stability and allpass benches as the sign-off runs them
    set all {dvcc bias_reference biquad_passives dvcc_biquad dvcc_biquad_allpass}
    foreach bench {tracking stability allpass} {
        lappend jobs [list [file join $root benches $bench.sp] [file join $work $bench] [concat $kit [netlist_lines $folder $all]]]
        lappend names $bench
    }

    # the tracking deck of the DVCC's sizing, at fo and at 1 kHz
    set r2 [dict get $passives R2 ohm]
    foreach {name frequency} [list deck_fo $fo deck_1k 1e3] {
        set lines [concat [benches::head "tracking copies of the DVCC at $frequency Hz" [file join $work standin.spice]] \
            [benches::tracking_lines $passives] [benches::control [benches::tracking_control $frequency $r2]]]
        write_text [file join $work $name.sp] [join $lines \n]
        lappend jobs [list [file join $work $name.sp] [file join $work $name] $kit]
        lappend names $name
    }

    # the block's three cells wired as the block, type (e), with every
    # current that crosses the DVCC's pins or leaves a resistor's body read
    lassign [split_bodies [read_text [file join $folder biquad_passives.spice]]] text count
    set expected [expr {[dict get $passives R1 units] + [dict get $passives R2 units]
        + ([dict get $passives R1 trim] > 0) + ([dict get $passives R2 trim] > 0)}]
    if {$count != $expected} {
        error "$count resistor bodies split, not $expected"
    }
    write_text [file join $work split.spice] $text
    set lines [list "pin and body currents of the block in type (e)" \
        [format {.include "%s"} [file join $work split.spice]] ".param vdd=1.8" \
        "Vdd vdd 0 1.8" "Vcm vcm 0 0.9" \
        "Vin1 vin1 vcm dc 0 ac 1" "Vin2 vin2 vcm dc 0 ac 0" "Vin3 vin3 vcm dc 0 ac 1" "Vin4 vin4 vcm dc 0 ac 0" \
        "Xdvcc y1 y2 x z1 z2 vcm vdd 0 bias_tail bias_sink dvcc" \
        "Vy1 n2 y1 0" "Vy2 n1 y2 0" "Vx x n3 0" "Vz1 z1 n2 0" "Vz2 z2 n1 0" \
        "Xreference vdd 0 bias_tail bias_sink bias_reference" \
        "Xpassives vin1 vin2 vin3 vin4 n1 n2 n3 body1 body2 0 biquad_passives_split" \
        "Vbody1 body1 0 0" "Vbody2 body2 0 0" \
        "Cload1 n1 0 50f" "Cload2 n2 0 50f" "Cload3 n3 0 50f" \
        {*}[benches::control {op "ac dec 100 100k 1meg"
            "wrdata pins.txt i(vy1) i(vy2) i(vx) i(vz1) i(vz2) i(vbody1) i(vbody2)"}]]
    write_text [file join $work pins.sp] [join $lines \n]
    lappend jobs [list [file join $work pins.sp] [file join $work pins] [concat $kit [netlist_lines $folder {dvcc bias_reference}]]]
    lappend names pins

    set logs [dict create]
    foreach name $names log [ngspice::batch $jobs] {
        dict set logs $name $log
    }
}

proc setup_ok {} {
    global setupError simulated
    if {!$simulated} {
        set simulated 1
        if {[catch block_runs message]} {
            set setupError $message
        }
    }
    if {$setupError ne ""} {
        error "the block's runs did not run: $setupError"
    }
}

proc figures {name} {
    global work
    return [ac::figures [file join $work $name]]
}

# POLE PAIR ON THE TRANSISTOR-LEVEL BLOCK
# .pz does not run on this netlist: at tt it returns over a thousand poles,
# half of them in the right half-plane, and a pair at 331.7 kHz and Q 0.90.
# The bench's fit is held instead to a fit with a third real pole over the
# whole wide sweep, 10 kHz to 10 MHz.
test block-third-pole {the bench's fo against a fit with a third real pole within 0.05 %} -body {
    setup_ok
    set wide [biquad::read_ac [file join $work ac wide.txt]]
    set third [biquad::fit_third [dict get $wide frequencies] [lrange [dict get $wide responses] 0 1]]
    miss fo [dict get [figures ac] fo] [dict get $third fo] 0.0005
} -result {}

# SECOND SIMULATION
# The block with its reference against the DVCC with ideal bias sources of
# the sized currents: fo within 0.5 %, Q within 1 % and the notch within
# 3 dB. The reference's lines differ from the stand-in's currents by its
# own error, printed in the summary.
test block-standin {fo, Q and notch of the block against the DVCC with stand-in bias sources} -body {
    setup_ok
    set block [figures ac]
    set standin [benches::filter_figures [file join $work standin]]
    set misses [concat [miss fo [dict get $block fo] [dict get $standin fo] 0.005] \
        [miss Q [dict get $block q] [dict get $standin q] 0.01]]
    if {abs([dict get $block notch] - [dict get $standin notch]) > 3} {
        lappend misses [format "notch %.2f dB against %.2f dB" [dict get $block notch] [dict get $standin notch]]
    }
    set misses
} -result {}

# LOAD ON VO3
# Capacitance at n3 draws a current out of X that both Z outputs copy. The
# change of e from 50 fF to 0, 150 and 500 fF on vo3 is held to the equation
# layer's change for the same capacitance within 25 % of its size, as a
# vector, so that a factor of 2 or a wrong sign misses.
proc model_e {load} {
    global design typical
    set sizing [dict get $design dvcc sizing]
    dict set sizing cn3 [expr {[dict get $sizing cn3] + $load - 50e-15}]
    return [dict get [dvcc::at_corner $sizing [dict get $design passives] $typical 0] e]
}

foreach {name load} {ac_0f 0 ac_150f 150e-15 ac_500f 500e-15} {
    test block-$name "the change of e with $load F on vo3 against the equation layer" -body {
        setup_ok
        set measured [::math::complexnumbers::- [dict get [figures $name] e] [dict get [figures ac] e]]
        set expected [::math::complexnumbers::- [model_e $load] [model_e 50e-15]]
        set distance [::math::complexnumbers::mod [::math::complexnumbers::- $measured $expected]]
        if {$distance > 0.25 * [::math::complexnumbers::mod $expected]} {
            return [format "change %.3f%+.3fj %% against %.3f%+.3fj %%" \
                {*}[lmap part $measured {expr {100 * $part}}] {*}[lmap part $expected {expr {100 * $part}}]]
        }
    } -result {}
}

# SUPPLY
test block-supply {the supply bench at tt against the sizer's current within 5 %} -body {
    setup_ok
    miss current [benches::value [dict get $logs supply] idd_ua] [expr {1e6 * [dict get $design predicted tt current_flat]}] 0.05
} -result {}

# From zero, Newton iteration at sf and -40 C ends in a DC solution of the
# kit's resistor model far outside the rails (Rref's inner nodes near -1 kV,
# 1.95 mA from vdd). The sign-off starts every operating point from gmin
# stepping, and with its options the supply bench must read the block near
# the sizer's current there, which runs 5 % high at the cold corners.
test block-supply-sf-cold {the supply bench at sf_cold with the sign-off's options against the sizer within 10 %} -body {
    setup_ok
    miss current [benches::value [dict get $logs supply_sf_cold] idd_ua] \
        [expr {1e6 * [dict get $design predicted sf_cold current_flat]}] 0.10
} -result {}

# PLANTED FAULT
# missized_z_mirror must leave beta1 near 1.09, the notch under 25 dB and Q
# inside its row.
test block-missized-z {the missized_z_mirror fault moves beta1 and the notch, and q passes} -body {
    setup_ok
    lassign [benches::echoed [dict get $logs faulty_tracking] beta1] real imaginary
    set beta1 [expr {hypot($real, $imaginary)}]
    set faultFigures [figures faulty_ac]
    list [expr {$beta1 > 1.07 && $beta1 < 1.11}] [expr {[dict get $faultFigures notch] < 25}] \
        [expr {[dict get $faultFigures q] >= 0.85 && [dict get $faultFigures q] <= 1.15}]
} -result {1 1 1}

# A Z1 sink 20 % wide moves the DC level at vo2 alone and fails no row at
# tt, so this test fails and is a listed miss.
test block-missized-sink {a Z1 sink 20 % wide fails fo, q or notch_depth at tt} -body {
    setup_ok
    set sinkFigures [figures sink_ac]
    expr {[dict get $sinkFigures notch] < 25 || [dict get $sinkFigures q] < 0.85 || [dict get $sinkFigures q] > 1.15
        || [dict get $sinkFigures fo] < 302.385e3 || [dict get $sinkFigures fo] > 334.215e3}
} -result 1

# TRACKING
# The tracking bench reads the block through its ports, the tracking deck of
# the DVCC's sizing drives the DVCC's pins with its Z outputs held at vcm and
# ideal bias sources. alpha and Zx mean the same in both: alpha1 and alpha2
# within 0.1 % as vectors (the reference's lines run 1.1 and 1.6 % under the
# ideal sources, and a bench that counted Zx in alpha read 2.49 % off at tt),
# Zx at fo and at 1 kHz within 5 % as vectors.
proc tracking_figures {} {
    global work
    return [tracking::figures [file join $work tracking]]
}

proc deck_value {name key} {
    global logs
    return [benches::echoed [dict get $logs $name] $key]
}

proc distance {first second} {
    return [::math::complexnumbers::mod [::math::complexnumbers::- $first $second]]
}

test block-tracking-alpha {alpha1 and alpha2 of the tracking bench against the tracking deck within 0.1 %} -body {
    setup_ok
    set atFo [dict get [tracking_figures] at_fo]
    set misses {}
    foreach {name key} {alpha1 a1 alpha2 a2} {
        set bench [dict get $atFo $key]
        set deck [deck_value deck_fo $name]
        if {[distance $bench $deck] > 1e-3} {
            lappend misses [format "%s %.5f%+.5fj against %.5f%+.5fj" $name {*}$bench {*}$deck]
        }
    }
    set misses
} -result {}

test block-tracking-zx {Zx at fo and at 1 kHz of the tracking bench against the tracking deck within 5 %} -body {
    setup_ok
    set figures [tracking_figures]
    set misses {}
    foreach {deck bench} [list deck_fo [dict get $figures at_fo zx] deck_1k [dict get $figures at_low zx]] {
        set expected [deck_value $deck zx]
        if {[distance $bench $expected] > 0.05 * [::math::complexnumbers::mod $expected]} {
            lappend misses [format "%s: Zx %.1f%+.1fj Ohm against %.1f%+.1fj" $deck {*}$bench {*}$expected]
        }
    }
    set misses
} -result {}

# beta through the ports is the current that each Z output leaves in its
# node's outer elements over the X current leaving in R2 and the load. The
# same block with its pins and the resistors' bodies read through 0 V
# sources gives it by Kirchhoff's law: Z1's pin current less the Y1 gate's
# and R1's body current, over the X pin's current less R2's body current.
# The two must agree within 0.01 % at the bench's fo. The deck's beta, with
# its Z outputs held at vcm, leaves out the current of each node's own
# conductance and capacitance and is not the same figure.
proc pin_betas {fo} {
    global work
    lassign [gmid::read_wrdata [file join $work pins pins.txt]] header rows
    if {$header ne {frequency i(vy1) i(vy1) i(vy2) i(vy2) i(vx) i(vx) i(vz1) i(vz1) i(vz2) i(vz2) i(vbody1) i(vbody1) i(vbody2) i(vbody2)}} {
        error "pins.txt holds $header"
    }
    set frequencies {}
    set first {}
    set second {}
    foreach row $rows {
        lassign [lmap {real imaginary} [lrange $row 1 end] {list $real $imaginary}] y1 y2 x z1 z2 body1 body2
        set minus ::math::complexnumbers::-
        set current [$minus $x $body2]
        lappend frequencies [lindex $row 0]
        lappend first [::math::complexnumbers::/ [$minus [$minus $z1 $y1] $body1] $current]
        lappend second [::math::complexnumbers::/ [$minus $z2 $y2] $current]
    }
    return [list [ac::at $frequencies $first $fo] [ac::at $frequencies $second $fo]]
}

test block-tracking-beta {beta1 and beta2 of the tracking bench against the pin and body currents within 0.01 %} -body {
    setup_ok
    set figures [tracking_figures]
    set misses {}
    foreach name {beta1 beta2} pin [pin_betas [dict get $figures fo]] {
        set bench [dict get $figures at_fo $name]
        if {[distance $bench $pin] > 1e-4} {
            lappend misses [format "%s %.6f%+.6fj against %.6f%+.6fj" $name {*}$bench {*}$pin]
        }
    }
    set misses
} -result {}

# The sizer's X-port error, Re(Zx) at 1 kHz over R2, against the bench's
# within 40 %, the allowance that the second simulation gives the sizer's
# real part of Zx
test block-tracking-x-error {the sizer's X-port error against the tracking bench's at tt within 40 %} -body {
    setup_ok
    set figures [tracking_figures]
    set bench [expr {100 * [lindex [dict get $figures at_low zx] 0] / [dict get $figures r2]}]
    miss "X-port error" [dict get $design predicted tt x_error_pct] $bench 0.4
} -result {}

# STABILITY
# The impedance at vo3 against the sizer's closed-loop Zx and loop model in
# the filter's nodal equations, at the flat body as the corner runs see it:
# the peak's frequency within 15 % and its size within 25 %, the impedance
# at 3.16 MHz, where Zx sets it, within 25 % as a vector, and the margin of
# the pole pair around the peak within 5 degrees of the same reading of the
# model's curve.
proc model_impedance {} {
    global design typical work
    lassign [stability::impedance [file join $work stability impedance.txt]] frequencies
    lassign [dvcc::setting [dict get $design dvcc sizing] [dict get $design passives] $typical 1] operating filter terms
    set values [lmap frequency $frequencies {dvcc::vo3_impedance $operating $terms $filter $frequency}]
    return [list $frequencies $values]
}

proc impedance_figures {frequencies values} {
    set index [stability::peak $frequencies $values]
    set at [lindex $frequencies $index]
    set kept {}
    set band {}
    foreach frequency $frequencies value $values {
        if {$frequency >= $at / 2 && $frequency <= $at * 2} {
            lappend kept $frequency
            lappend band $value
        }
    }
    set fit [biquad::fit $kept [list $band] 0.01 2.0]
    return [dict create peak_frequency $at peak [::math::complexnumbers::mod [lindex $values $index]] \
        margin [stability::margin_of [dict get $fit q]] at_3m [ac::at $frequencies $values 3.1623e6]]
}

test block-stability {the stability bench at tt against the sizer's loop model} -body {
    setup_ok
    lassign [stability::impedance [file join $work stability impedance.txt]] frequencies values
    set bench [stability::figures [file join $work stability]]
    dict set bench at_3m [ac::at $frequencies $values 3.1623e6]
    set model [impedance_figures {*}[model_impedance]]
    set misses [concat [miss "peak frequency" [dict get $bench peak_frequency] [dict get $model peak_frequency] 0.15] \
        [miss "peak" [dict get $bench peak] [dict get $model peak] 0.25]]
    if {[distance [dict get $bench at_3m] [dict get $model at_3m]] > 0.25 * [::math::complexnumbers::mod [dict get $model at_3m]]} {
        lappend misses [format "Z at 3.16 MHz %.0f%+.0fj Ohm against %.0f%+.0fj" {*}[dict get $bench at_3m] {*}[dict get $model at_3m]]
    }
    if {abs([dict get $bench margin] - [dict get $model margin]) > 5} {
        lappend misses [format "margin %.2f against %.2f degrees" [dict get $bench margin] [dict get $model margin]]
    }
    set misses
} -result {}

# ALLPASS
# The allpass variant against the equation layer with the sizer's terms at
# the flat body: fo within 0.5 %, Q within 2 % and the phase at fo within 1
# degree, and the allpass error H(fo) + 1 within 25 % of the layer's as a
# vector, so that a factor of 2 or a wrong sign misses.
proc allpass_model {} {
    global design typical
    set passives [emitter::allpass [dict get $design passives]]
    set sizing [dict get $design dvcc sizing]
    set predicted [dvcc::at_corner $sizing $passives $typical 1]
    set fo [dict get $predicted fo]
    lassign [dvcc::setting $sizing $passives $typical 1] operating filter terms
    set terms [dvcc::terms_of $operating [dvcc::node_terms $operating $sizing $passives] $fo]
    set response [::math::complexnumbers::/ [lindex [biquad::loaded $filter $terms {vin1 vin3} $fo] 0] \
        [lindex [biquad::loaded $filter $terms {vin1 vin3} 0] 0]]
    return [dict create fo $fo q [dict get $predicted q] response $response]
}

proc allpass_bench {} {
    global work
    set figures [allpass::figures [file join $work allpass]]
    set points [allpass::response [file join $work allpass]]
    dict set figures response [ac::at [dict keys $points] [dict values $points] [dict get $figures fo]]
    return $figures
}

test block-allpass {the allpass variant at tt against the equation layer} -body {
    setup_ok
    set bench [allpass_bench]
    set model [allpass_model]
    set misses [concat [miss fo [dict get $bench fo] [dict get $model fo] 0.005] \
        [miss Q [dict get $bench q] [dict get $model q] 0.02]]
    lassign [dict get $model response] real imaginary
    set phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
    set phase [expr {$phase - 360 * ($phase > 0)}]
    if {abs([dict get $bench phase] - $phase) > 1} {
        lappend misses [format "phase %.2f against %.2f degrees" [dict get $bench phase] $phase]
    }
    set one {1.0 0.0}
    set benchError [::math::complexnumbers::+ [dict get $bench response] $one]
    set modelError [::math::complexnumbers::+ [dict get $model response] $one]
    if {[distance $benchError $modelError] > 0.25 * [::math::complexnumbers::mod $modelError]} {
        lappend misses [format "H(fo) + 1 = %.4f%+.4fj against %.4f%+.4fj" {*}$benchError {*}$modelError]
    }
    set misses
} -result {}

# SUMMARY
if {$simulated && [catch {
    setup_ok
    set block [figures ac]
    set standin [benches::filter_figures [file join $work standin]]
    puts [format "ac bench at tt: fo %.3f kHz, Q %.4f, notch %.2f dB; -90 degree point %.3f kHz, notch there %.2f dB" \
        [expr {[dict get $block fo] / 1e3}] [dict get $block q] [dict get $block notch] \
        [expr {[dict get $block fo90] / 1e3}] [dict get $block notch90]]
    set wide [biquad::read_ac [file join $work ac wide.txt]]
    set third [biquad::fit_third [dict get $wide frequencies] [lrange [dict get $wide responses] 0 1]]
    puts [format "third-pole fit: fo %.3f kHz, Q %.4f, third pole %.3f MHz, residual %.3g %%" \
        [expr {[dict get $third fo] / 1e3}] [dict get $third q] [expr {[dict get $third third] / 1e6}] \
        [expr {100 * [dict get $third residual]}]]
    puts [format "stand-in bias: fo %.3f kHz, Q %.4f, notch %.2f dB" \
        [expr {[dict get $standin fo] / 1e3}] [dict get $standin q] [dict get $standin notch]]
    lassign [dvcc::bias_lines [dict get $design dvcc sizing]] tail sink
    puts [format "bias lines from the reference: tail %.4f uA, sink %.4f uA against the stand-in's %.4f and %.4f" \
        [expr {1e6 * [benches::value [dict get $logs supply] tail_line]}] [expr {1e6 * [benches::value [dict get $logs supply] sink_line]}] \
        [expr {1e6 * $tail}] [expr {1e6 * $sink}]]
    foreach {name load} {ac_0f 0 ac 50e-15 ac_150f 150e-15 ac_500f 500e-15} {
        set e [dict get [figures $name] e]
        set model [model_e $load]
        puts [format "vo3 with %g fF: e %.3f%+.3fj %%, notch %.2f dB; equation layer e %.3f%+.3fj %%" [expr {$load * 1e15}] \
            {*}[lmap part $e {expr {100 * $part}}] [dict get [figures $name] notch] {*}[lmap part $model {expr {100 * $part}}]]
    }
    puts [format "supply at tt: %.3f uA against the sizer's %.3f" [benches::value [dict get $logs supply] idd_ua] \
        [expr {1e6 * [dict get $design predicted tt current_flat]}]]
    lassign [benches::echoed [dict get $logs faulty_tracking] beta1] real imaginary
    set faultFigures [figures faulty_ac]
    puts [format "missized_z_mirror at tt: beta1 %.4f%+.4fj, fo %.3f kHz, Q %.4f, notch %.2f dB" $real $imaginary \
        [expr {[dict get $faultFigures fo] / 1e3}] [dict get $faultFigures q] [dict get $faultFigures notch]]
    set sinkFigures [figures sink_ac]
    puts [format "Z1 sink 20 %% wide at tt: vo2 at %.4f V against %.4f V, fo %.3f kHz, Q %.4f, notch %.2f dB" \
        [benches::value [dict get $logs sink_ac] v(vo2)] [benches::value [dict get $logs plain_ac] v(vo2)] \
        [expr {[dict get $sinkFigures fo] / 1e3}] [dict get $sinkFigures q] [dict get $sinkFigures notch]]
    set figures [tracking_figures]
    foreach {name key} {alpha1 a1 alpha2 a2} {
        puts [format "tracking at tt: %s %.5f%+.5fj against the deck's %.5f%+.5fj" $name \
            {*}[dict get $figures at_fo $key] {*}[deck_value deck_fo $name]]
    }
    foreach name {beta1 beta2} pin [pin_betas [dict get $figures fo]] {
        puts [format "tracking at tt: %s %.5f%+.5fj against %.5f%+.5fj from the pins, the deck's %.5f%+.5fj" $name \
            {*}[dict get $figures at_fo $name] {*}$pin {*}[deck_value deck_fo $name]]
    }
    puts [format "tracking at tt: Zx(fo) %.1f%+.1fj Ohm against the deck's %.1f%+.1fj, Zx(1 kHz) %.1f%+.1fj against %.1f%+.1fj, R2 %.3f kOhm" \
        {*}[dict get $figures at_fo zx] {*}[deck_value deck_fo zx] {*}[dict get $figures at_low zx] {*}[deck_value deck_1k zx] \
        [expr {[dict get $figures r2] / 1e3}]]
    puts [format "X-port error at tt: %.3f %% by the bench, %.3f %% by the sizer" \
        [expr {100 * [lindex [dict get $figures at_low zx] 0] / [dict get $figures r2]}] [dict get $design predicted tt x_error_pct]]
    set bench [stability::figures [file join $work stability]]
    set model [impedance_figures {*}[model_impedance]]
    lassign [stability::impedance [file join $work stability impedance.txt]] frequencies values
    puts [format "stability at tt: peak %.2f kOhm at %.2f MHz, Q %.4f, margin %.2f degrees; model peak %.2f kOhm at %.2f MHz, margin %.2f degrees; Z at 3.16 MHz %.0f%+.0fj Ohm against %.0f%+.0fj" \
        [expr {[dict get $bench peak] / 1e3}] [expr {[dict get $bench peak_frequency] / 1e6}] [dict get $bench q] [dict get $bench margin] \
        [expr {[dict get $model peak] / 1e3}] [expr {[dict get $model peak_frequency] / 1e6}] [dict get $model margin] \
        {*}[ac::at $frequencies $values 3.1623e6] {*}[dict get $model at_3m]]
    set bench [allpass_bench]
    set model [allpass_model]
    puts [format "allpass at tt: fo %.3f kHz against %.3f, Q %.4f against %.4f, H(fo) %.4f%+.4fj against %.4f%+.4fj, phase %.2f degrees, flatness %.3f dB" \
        [expr {[dict get $bench fo] / 1e3}] [expr {[dict get $model fo] / 1e3}] [dict get $bench q] [dict get $model q] \
        {*}[dict get $bench response] {*}[dict get $model response] [dict get $bench phase] [dict get $bench flatness]]
} message]} {
    puts "no summary of the block's runs: $message"
}

file delete -force $work
cleanupTests
