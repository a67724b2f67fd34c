package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require dvcc
source [file join $root sizer ngspice.tcl]
source [file join $root tests compare.tcl]
source [file join $root tests benches.tcl]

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
# the block that the missized_z_mirror fault writes, and the ac bench with a
# Z1 sink 20 % wide.
set work [scratch]
set folder [file join $work product]
set faulty [file join $work missized_z_mirror]
set setupError {}
set simulated 0

proc netlist_lines {source} {
    return [concat [list ".param vdd=1.8"] [lmap name {dvcc bias_reference biquad_passives dvcc_biquad} {
        format {.include "%s"} [file join $source $name.spice]
    }]]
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
    if {[regsub -all -line {^(Xsink_z1_\d+ .*) w=4 } $text {\1 w=4.8 } text] == 0} {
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
} message]} {
    puts "no summary of the block's runs: $message"
}

file delete -force $work
cleanupTests
