namespace eval startup {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design [file join $root build product design.tcl]
    variable vcm 0.9                ;# V, signal ground
    variable load 50f               ;# on every output
    variable ramp 10e-6             ;# s, vdd from 0 V
    # The DVCC's draw comes up through the decoupled lines well after the
    # reference's (within 5 % at 38 us at ss_cold), so the run lasts 200 us.
    variable stop 200e-6            ;# s
    variable step 50e-9             ;# s, largest step of the ramp run
    variable band 0.05              ;# of the draw at the intended point
    variable nodeBand 0.05          ;# V, n1, n2 and n3 from vcm
}
source [file join $startup::root benches command.tcl]

# FLAG
# figures: the draws of the reference and of the DVCC from their vdd pins at
# the end of the ramp run and at the intended point, and n1, n2, n3 and vcm at
# the end (A and V). sizer: the two draws that the sizer gives at the corner.
# Returns 1 when the block came up at its intended point. No single test is
# enough, because a dead reference can leave the filter nodes near vcm and the
# filter has a second DC solution.
proc startup::started {figures sizer} {
    variable band
    variable nodeBand
    foreach name {draw intended dvcc dvcc_intended n1 n2 n3 vcm} {
        set $name [number $figures $name figure]
    }
    foreach name {draw dvcc} {
        set sized($name) [number $sizer $name "sizer's value"]
        if {$sized($name) <= 0} {
            error "the sizer's $name is not positive: $sized($name)"
        }
    }

    # One tail of the DVCC off takes 2 of its 16 uA at tt, which the half
    # bound alone would pass, so the DVCC is held to its intended draw too.
    set ok 1
    foreach {end point} [list $draw $intended $dvcc $dvcc_intended] name {draw dvcc} {
        set ok [expr {$ok && abs($end - $point) <= $band * abs($point) && $end > 0.5 * $sized($name)}]
    }
    foreach node [list $n1 $n2 $n3] {
        set ok [expr {$ok && abs($node - $vcm) <= $nodeBand}]
    }
    return $ok
}

proc startup::number {values name what} {
    if {![dict exists $values $name]} {
        error "no $what $name"
    }
    set value [dict get $values $name]
    if {![gmid::finite $value]} {
        error "$what $name is not a number: $value"
    }
    return $value
}

# SIZER VALUES
# The flat figures, because the corner runs see the resistor body flat. The
# DVCC's draw at tt (its two tails and three output stages) scales with the
# reference's leg, as the sizer scales the block's current.
proc startup::sizer_values {path corner} {
    if {![file readable $path]} {
        error "no design at $path, run make netlist"
    }
    set channel [open $path]
    set design [read $channel]
    close $channel
    if {[catch {dict size $design}]} {
        error "the design at $path is no Tcl dict"
    }
    foreach keys [list [list reference figures $corner flat draw] [list reference figures $corner flat ratio] \
            {dvcc typical dvcc_current}] {
        if {![dict exists $design {*}$keys]} {
            error "no [join $keys { }] in $path"
        }
    }
    set figures [dict get $design reference figures $corner flat]
    return [dict create draw [dict get $figures draw] \
        dvcc [expr {[dict get $design dvcc typical dvcc_current] * [dict get $figures ratio]}]]
}

# DECKS
# Type (e) with every input at vcm, the reference's draw through Vref and the
# DVCC's through Vdvcc.
proc startup::deck {title supply extra control} {
    global env
    variable vcm
    variable load
    set lines [list "* $title" ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\"" \
        $supply "Vcm vcm 0 $vcm" "Vin1 vin1 vcm 0" "Vin2 vin2 vcm 0" "Vin3 vin3 vcm 0" "Vin4 vin4 vcm 0" \
        "Vref vdd ref_vdd 0" "Vdvcc vdd dvcc_vdd 0" \
        "Xdvcc n2 n1 n3 n2 n1 vcm dvcc_vdd 0 bias_tail bias_sink dvcc" \
        "Xref ref_vdd 0 bias_tail bias_sink bias_reference" \
        "Xpass vin1 vin2 vin3 vin4 n1 n2 n3 0 biquad_passives" \
        "Cload1 n1 0 $load" "Cload2 n2 0 $load" "Cload3 n3 0 $load"]
    return [join [concat $lines $extra .control $control .endc .end] \n]
}

proc startup::simulate {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    return [ngspice::execute $deck $folder {} " at $::env(SIGNOFF_CORNER)"]
}

# RAMP DATA
# Columns of wrdata with one time scale, as a list of rows of numbers.
proc startup::rows {path columns} {
    if {![file readable $path]} {
        error "no ramp data at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex [regexp -all -inline {\S+} [lindex $lines 0]] 0] ne "time"} {
        error "no header line in $path"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        set parsed [expr {[llength $row] == $columns}]
        foreach value $row {
            set parsed [expr {$parsed && [gmid::finite $value]}]
        }
        if {!$parsed} {
            error "unparsed ramp data in $path: $line"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "no ramp data in $path"
    }
    return $rows
}

# Time after which the draw stays within the band of the intended draw,
# interpolated into the last step that enters it, or "" when it ends outside.
proc startup::settle {rows intended} {
    variable band
    set limit [expr {$band * abs($intended)}]
    set outside -1
    set index 0
    foreach row $rows {
        if {abs([lindex $row 1] - $intended) > $limit} {
            set outside $index
        }
        incr index
    }
    if {$outside == [llength $rows] - 1} {
        return ""
    }
    if {$outside < 0} {
        return [lindex $rows 0 0]
    }
    lassign [lindex $rows $outside] before first
    lassign [lindex $rows $outside+1] after second
    set first [expr {abs($first - $intended)}]
    set second [expr {abs($second - $intended)}]
    return [expr {$before + ($after - $before) * ($first - $limit) / ($first - $second)}]
}

# RUN
proc startup::main {} {
    global env
    variable design
    variable vcm
    variable ramp
    variable stop
    variable step
    bench::environment {CORNER DIR HEADER NETLIST}
    foreach name {HEADER NETLIST} {
        set env(SIGNOFF_$name) [file normalize $env(SIGNOFF_$name)]
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    set sizer [sizer_values $design $env(SIGNOFF_CORNER)]

    # PLAIN OPERATING POINT
    # Its ng, pg and src are the nodesets of the intended point. At tt,
    # ss_cold and ff_hot it finds the running reference with or without the
    # start-up leg. Where it finds the dead one, started reads 0 either way.
    # The layout labels these nets, so they keep their names after extraction.
    set log [simulate $folder plain [deck "plain operating point" "Vdd vdd 0 {vdd}" {} \
        {op "let ng = v(xref.ng)" "let pg = v(xref.pg)" "let src = v(xref.src)" "print ng pg src"}]]
    set nodesets {}
    foreach node {ng pg src} {
        lappend nodesets "v(xref.$node)=[bench::printed $log $node]"
    }
    foreach node {n1 n2 n3} {
        lappend nodesets "v($node)=$vcm"
    }

    # INTENDED OPERATING POINT
    set log [simulate $folder intended [deck "intended operating point" "Vdd vdd 0 {vdd}" \
        [list ".nodeset [join $nodesets]"] {op "let draw = i(vref)" "let dvcc = i(vdvcc)" "print draw dvcc"}]]
    set intended [bench::printed $log draw]
    set dvccIntended [bench::printed $log dvcc]

    # RAMP
    # The run starts from the operating point at 0 V, with no nodeset.
    set vectors [list "i(vref)" "i(vdvcc)" "v(n1)" "v(n2)" "v(n3)"]
    simulate $folder ramp [deck "vdd ramp" "Vdd vdd 0 pwl(0 0 $ramp {vdd})" {} [list \
        "save [join $vectors]" "tran $step $stop" "set wr_singlescale" "set wr_vecnames" \
        "wrdata ramp.txt [join $vectors]"]]
    set rows [rows [file join $folder ramp.txt] [expr {[llength $vectors] + 1}]]
    lassign [lindex $rows end] end draw dvcc n1 n2 n3
    if {abs($end - $stop) > $step} {
        error "the ramp run ended at $end s, not $stop s"
    }

    # FIGURES
    set figures [dict create draw $draw intended $intended dvcc $dvcc dvcc_intended $dvccIntended \
        n1 $n1 n2 $n2 n3 $n3 vcm $vcm]
    set flag [started $figures $sizer]
    set settled [settle $rows $intended]
    set channel [open [file join $folder startup.txt] w]
    puts $channel [dict merge $figures [dict create sizer_draw [dict get $sizer draw] \
        sizer_dvcc [dict get $sizer dvcc] settle $settled started $flag]]
    close $channel

    # A draw that never settles is a missed figure, printed as a failed measure.
    if {$settled eq ""} {
        puts "settle_us = failed"
    } else {
        puts [format "settle_us = %.4g" [expr {$settled * 1e6}]]
    }
    puts "started = $flag"
}

bench::main startup startup::main
