# Prints the range table of doc/gmid.md from the committed tables.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require gmid

set corners [lmap corner [gmid::corners [file join $gmid::root signoff dvcc_biquad.limits.toml]] {dict get $corner name}]

puts "| Device | L (um) | Vsb (V) | \\|Vds\\| (V) | gm/ID at tt (1/V) | id per um at tt (A/um) | Peak gm/ID over corners (1/V) | fT at gm/ID = 10, tt (MHz) | gm/gds at gm/ID = 15, tt |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach {device length vsb vds} {
    nfet 0.5 0 0.9   nfet 1 0 0.9   nfet 2 0 0.9
    nfet 0.5 0.2 0.9 nfet 1 0.2 0.9 nfet 2 0.2 0.9
    nfet 0.5 0 0.2   nfet 1 0 0.2   nfet 2 0 0.2
    pfet 0.5 0 0.9   pfet 1 0 0.9   pfet 2 0 0.9
    pfet 0.5 0 0.2   pfet 1 0 0.2   pfet 2 0 0.2
} {
    set range [gmid::range $device $length tt $vsb $vds]
    set peaks [lmap corner $corners {lindex [dict get [gmid::range $device $length $corner $vsb $vds] gm_id] 1}]
    set peaks [dict create {*}[concat {*}[lmap corner $corners peak $peaks {list $corner $peak}]]]
    lassign [gmid::least $peaks] lowCorner low
    lassign [gmid::greatest $peaks] highCorner high
    puts [format "| %s_01v8 | %g | %g | %g | %.1f to %.1f | %.2g to %.2g | %.1f (%s) to %.1f (%s) | %.0f | %.0f |" \
        $device $length $vsb $vds {*}[dict get $range gm_id] {*}[dict get $range id_per_um] \
        $low $lowCorner $high $highCorner \
        [expr {[dict get [gmid::point $device $length tt gm_id 10 $vsb $vds] ft] / 1e6}] \
        [dict get [gmid::point $device $length tt gm_id 15 $vsb $vds] gm_gds]]
}
