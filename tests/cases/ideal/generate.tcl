# Writes one ideal-source deck per case of cases.tcl into this folder:
#   tclsh tests/cases/ideal/generate.tcl

namespace eval ideal {
    variable folder [file dirname [file normalize [info script]]]
}
lappend auto_path [file join [file dirname [file dirname [file dirname $ideal::folder]]] sizer]
package require biquad
source [file join $ideal::folder cases.tcl]

proc ideal::deck {name case} {
    set values [dict merge {a1 1 a2 1 b1 1 b2 1} [dict get $case values]]
    set type [dict get $case type]
    set signals [dict get [biquad::type $type] signals]

    set lines [list \
        "Ideal DVCC biquad, case $name, type ($type), written by tests/cases/ideal/generate.tcl" \
        [format ".param r1=%s r2=%s c1=%s c2=%s" {*}[lmap key {R1 R2 C1 C2} {dict get $values $key}]] \
        [format ".param a1=%s a2=%s b1=%s b2=%s" {*}[lmap key {a1 a2 b1 b2} {dict get $values $key}]] \
        "" \
        "* INPUTS" \
        "Vsig sig 0 dc 0 ac 1"]
    foreach input {vin1 vin2 vin3 vin4} {
        set number [string index $input end]
        if {$input in $signals} {
            lappend lines "Vin$number $input sig 0"
        } else {
            lappend lines "Vin$number $input 0 0"
        }
    }
    lappend lines \
        "" \
        "* PASSIVES" \
        "R1 vin1 n2 {r1}" \
        "C1 n2 vin2 {c1}" \
        "C2 n1 vin3 {c2}" \
        "R2 n3 vin4 {r2}" \
        "" \
        "* DVCC, Y1 AND Z1 AT N2, Y2 AND Z2 AT N1, X AT N3" \
        "Ey1 xy1 0 n2 0 {a1}" \
        "Ey2 xy2 xy1 0 n1 {a2}" \
        "Vx xy2 n3 0" \
        "Fz1 0 n2 Vx {b1}" \
        "Fz2 0 n1 Vx {b2}" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12" \
        "ac dec 50 10k 10meg" \
        "wrdata ac.txt v(n1) v(n2) v(n3)" \
        "pz sig 0 n1 0 vol pol" \
        "print all" \
        ".endc" \
        "" \
        ".end"
    return "[join $lines \n]\n"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    dict for {name case} $ideal_cases {
        set channel [open [file join $ideal::folder $name.sp] w]
        puts -nonewline $channel [ideal::deck $name $case]
        close $channel
    }
    puts "wrote [dict size $ideal_cases] decks into $ideal::folder"
}
