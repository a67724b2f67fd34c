# Writes one ideal-source deck per case of cases.tcl into this folder:
#   tclsh tests/cases/ideal/generate.tcl

namespace eval ideal {
    variable folder [file dirname [file normalize [info script]]]
}
lappend auto_path [file join [file dirname [file dirname [file dirname $ideal::folder]]] sizer]
package require biquad
source [file join $ideal::folder cases.tcl]

# The signal source and the four inputs, each on the signal or at ground.
proc ideal::input_lines {signals} {
    set lines [list "Vsig sig 0 dc 0 ac 1"]
    foreach input {vin1 vin2 vin3 vin4} {
        set number [string index $input end]
        if {$input in $signals} {
            lappend lines "Vin$number $input sig 0"
        } else {
            lappend lines "Vin$number $input 0 0"
        }
    }
    return $lines
}

# The controlled-source DVCC with the tracking factors a1, a2, b1 and b2 as
# written in factors, and Zx as a resistor and an inductor that give
# resistance + j reactance at omega.
proc ideal::dvcc_lines {factors resistance reactance omega} {
    lassign $factors a1 a2 b1 b2
    set lines [list "Ey1 xy1 0 n2 0 $a1" "Ey2 xy2 xy1 0 n1 $a2"]
    set chain [list xy2]
    if {$resistance > 0} {
        lappend chain xr
    }
    if {$reactance > 0} {
        lappend chain xl
    }
    lappend chain n3
    lappend lines "Vx xy2 [lindex $chain 1] 0"
    if {$resistance > 0} {
        lappend lines "Rx [lrange $chain 1 2] $resistance"
    }
    if {$reactance > 0} {
        lappend lines [format "Lx %s %.12g" [lrange $chain end-1 end] [expr {$reactance / $omega}]]
    }
    lappend lines "Fz1 0 n2 Vx $b1" "Fz2 0 n1 Vx $b2"
    return $lines
}

# A case sweeps .ac and finds the poles unless its analysis says poles (the
# poles alone) or response (.ac alone). With a frequency the deck reads Vo1 at
# 1 Hz and at that frequency instead, for the notch.
proc ideal::deck {name case {frequency {}}} {
    set values [dict merge {a1 1 a2 1 b1 1 b2 1} [dict get $case values]]
    set terms [biquad::terms [dict merge {Zx {0 0} Cn1 0 Cn2 0 Cn3 0 Gn1 0 Gn2 0 Gn3 0} \
        [expr {[dict exists $case terms] ? [dict get $case terms] : {}}]]]
    set analysis [expr {[dict exists $case analysis] ? [dict get $case analysis] : "sweep"}]
    set type [dict get $case type]
    set signals [dict get [biquad::type $type] signals]

    set title "Ideal DVCC biquad, case $name, type ($type)"
    if {$frequency ne ""} {
        append title [format ", Vo1 at %.9g Hz" $frequency]
    }
    set lines [list \
        "$title, written by tests/cases/ideal/generate.tcl" \
        [format ".param r1=%s r2=%s c1=%s c2=%s" {*}[lmap key {R1 R2 C1 C2} {dict get $values $key}]] \
        [format ".param a1=%s a2=%s b1=%s b2=%s" {*}[lmap key {a1 a2 b1 b2} {dict get $values $key}]] \
        "" \
        "* INPUTS" \
        {*}[input_lines $signals]]
    lappend lines \
        "" \
        "* PASSIVES" \
        "R1 vin1 n2 {r1}" \
        "C1 n2 vin2 {c1}" \
        "C2 n1 vin3 {c2}" \
        "R2 n3 vin4 {r2}" \
        "" \
        "* DVCC, Y1 AND Z1 AT N2, Y2 AND Z2 AT N1, X AT N3"
    lassign [dict get $terms Zx] resistance reactance
    set omega [dict get [biquad::pair [biquad::design [dict get $case values]]] omega]
    lappend lines {*}[dvcc_lines {{{a1}} {{a2}} {{b1}} {{b2}}} $resistance $reactance $omega]

    set loads {}
    foreach node {1 2 3} {
        set capacitance [dict get $terms Cn$node]
        set conductance [dict get $terms Gn$node]
        if {$capacitance > 0} {
            lappend loads "Cn$node n$node 0 $capacitance"
        }
        if {$conductance > 0} {
            lappend loads [format "Rn%d n%d 0 %.12g" $node $node [expr {1.0 / $conductance}]]
        }
    }
    if {[llength $loads]} {
        lappend lines "" "* NOTCH BUDGET TERMS" {*}$loads
    }

    lappend lines \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12"
    if {$frequency ne ""} {
        lappend lines \
            "ac lin 1 1 1" \
            "wrdata pass.txt v(n1)" \
            [format "ac lin 1 %.12g %.12g" $frequency $frequency] \
            "wrdata notch.txt v(n1)"
    } else {
        if {$analysis in {sweep response}} {
            lappend lines \
                "ac dec 50 10k 10meg" \
                "wrdata ac.txt v(n1) v(n2) v(n3)"
        }
        if {$analysis in {sweep poles}} {
            lappend lines \
                "pz sig 0 n1 0 vol pol" \
                "print all"
        }
    }
    lappend lines \
        ".endc" \
        "" \
        ".end"
    return "[join $lines \n]\n"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    set cases [dict merge $ideal_cases $sensitivity_cases $notch_cases]
    dict for {name case} $cases {
        set channel [open [file join $ideal::folder $name.sp] w]
        puts -nonewline $channel [ideal::deck $name $case]
        close $channel
    }
    puts "wrote [dict size $cases] decks into $ideal::folder"
}
