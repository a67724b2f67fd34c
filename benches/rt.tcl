source [file join [file dirname [file normalize [info script]]] command.tcl]
source [file join $bench::root benches ac.tcl]
package require rt

namespace eval rt_bench {}

# LONE R UNIT
# Read in the same header as the block, before the block runs, so that a
# model set that applies the body law itself is refused in the run it would
# spoil.
proc rt_bench::lone_deck {path} {
    set unit [dict get $passives::units R]
    return [bench::write_text $path [join [list \
        "lone R unit at 0.1 V" \
        "Vlone lone 0 dc 0.1" \
        "Xlone lone 0 0 [dict get $unit device] w=[dict get $unit w] l=[dict get $unit l]" \
        ".control" "op" \
        "let lone_ohm = 0.1 / abs(i(Vlone))" \
        {echo "lone_ohm = $&lone_ohm"} \
        ".endc" ".end"] \n]]
}

# RUN
# The block's netlist with every res_xhigh_po body at R(T), then the ac and
# supply decks unchanged on it. Returns the figures.
proc rt_bench::run {folder header netlist temperature} {
    set folder [file normalize $folder]
    file mkdir $folder
    set headerText [bench::read_text $header header]
    set section [bench::section $headerText]
    if {[bench::temperature $headerText] != $temperature} {
        error "the header runs at [bench::temperature $headerText] C, not $temperature C"
    }
    set where " at $section, $temperature C"

    set rewritten [rt::rewrite [bench::resistor_netlist $netlist $section] $section $temperature]

    set log [bench::simulate [lone_deck [file join $folder lone.sp]] [file join $folder lone] [list $header] $where]
    rt::judge_reading [bench::printed $log lone_ohm] $section $temperature

    set includes [list $header [bench::write_text [file join $folder rt.spice] $rewritten]]
    bench::simulate [file join $bench::root benches ac.sp] [file join $folder ac] $includes $where
    set figures [ac::figures [file join $folder ac]]
    set log [bench::simulate [file join $bench::root benches supply.sp] [file join $folder supply] $includes $where]
    dict set figures idd [bench::printed $log idd_ua]
    return $figures
}

proc rt_bench::main {} {
    set values [bench::environment {DIR HEADER NETLIST TEMP}]
    set figures [run [dict get $values DIR] [dict get $values HEADER] [dict get $values NETLIST] [dict get $values TEMP]]
    puts [format "fo_khz = %.7g" [expr {[dict get $figures fo] / 1e3}]]
    puts [format "q = %.7g" [dict get $figures q]]
    puts [format "notch_db = %.5g" [dict get $figures notch]]
    puts [format "idd_ua = %.6g" [dict get $figures idd]]
}

bench::main rt rt_bench::main
