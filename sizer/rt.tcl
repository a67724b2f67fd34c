package require ngspice
package require passives
package provide rt 1.0

namespace eval rt {
    variable temperatures {-40 27 125}                  ;# C, of the flat check
    variable tolerance 0.005
    variable checked {}                                  ;# model sets that read flat
}

# REWRITE
# ngspice drops tc1 and tc2 of the res_xhigh_po body, whose value is an
# expression in v(t1,t2), and reads the body at its 27 C value at every
# temperature. Each instance is given the body length that reads the card's
# R(T) at the section and temperature, and a line at 27 C stays as written.
# The heads keep their own law, which ngspice applies. Note that l also sets
# the kit's mismatch sigma, voltage coefficient and poly capacitance, which
# follow the new length, so the rewrite is meant for nominal runs. A
# rewritten text ends in a marker line, and a text with that line is refused,
# so that the law is never applied twice.
proc rt::rewrite {text section temperature} {
    passives::check_temperature $temperature
    if {[regexp -line {^\* res_xhigh_po bodies at R\(T\)} $text]} {
        error "the text is already rewritten to R(T)"
    }
    set shrink [dict get $passives::card lengthShrink]
    set lines {}
    foreach {line instance} [ngspice::res_xhigh_po_lines $text $section] {
        if {$instance ne ""} {
            set scale [passives::body_scale [dict get $instance corner] $temperature]
            if {$scale != 1.0} {
                set length [expr {$shrink + ([dict get $instance length] - $shrink) * $scale}]
                set line [regsub -all -nocase {(\s)l=\S*} [dict get $instance text] "\\1l=[format %.9g $length]"]
            }
        }
        lappend lines $line
    }
    if {$temperature != 27} {
        lappend lines "* res_xhigh_po bodies at R(T) of $section at $temperature C"
    }
    return [join $lines \n]
}

# FLAT CHECK
# The rewrite holds only where ngspice reads the body flat, as it does in the
# kit's continuous model set. A model set that applies a body law of its own
# (the kit's older ngspice set puts tc1 on the instance line) would see the
# law twice. The R unit alone is run at tt and each temperature and held to
# the flat body of the card. Returns R(T) over R(27 C) as read.
proc rt::check_flat {library {workers 0}} {
    variable temperatures
    set library [ngspice::library $library]
    set unit [dict get $passives::units R]
    set width [dict get $unit w]
    set length [dict get $unit l]

    # Deck and runs
    # The folder is kept after a failed run for its logs.
    close [file tempfile folder rt]
    file delete $folder
    file mkdir $folder
    set deck [file join $folder flat.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "R(T) flat check, the R unit at 0.1 V" \
        "V1 a 0 dc 0.1" \
        "XR1 a 0 0 [dict get $unit device] w=$width l=$length" \
        ".control" "op" \
        "let resistance = 1 / abs(i(V1))" \
        {echo "resistance = $&resistance"} \
        ".endc" ".end"] \n]
    close $channel
    set jobs {}
    foreach temperature $temperatures {
        lappend jobs [list $deck [file join $folder t$temperature] [ngspice::kit_lines tt $temperature $library]]
    }
    if {[catch {ngspice::batch $jobs $workers} logs]} {
        error "the flat check of $library did not run: $logs"
    }
    file delete -force $folder

    # Figures
    set read {}
    foreach temperature $temperatures log $logs {
        if {![regexp -line {^resistance = (\S+)$} $log -> value] || ![gmid::finite $value] || $value <= 0} {
            error "no resistance in the ngspice output of the flat check of $library at $temperature C"
        }
        dict set read $temperature $value
    }
    set ratios {}
    set predicted {}
    foreach temperature $temperatures {
        dict set ratios $temperature [expr {[dict get $read $temperature] / [dict get $read 27]}]
        dict set predicted $temperature [expr {[passives::kit_resistance $width $length tt $temperature 1]
            / [passives::kit_resistance $width $length tt 27 1]}]
    }
    judge $library $ratios $predicted
    return $ratios
}

# Refuses ratios R(T) over R(27 C) more than 0.5 % off those of the flat body.
proc rt::judge {library ratios predicted} {
    variable tolerance
    set misses {}
    dict for {temperature ratio} $ratios {
        set flat [dict get $predicted $temperature]
        if {abs($ratio / $flat - 1) > $tolerance} {
            lappend misses [format "R(%s C) over R(27 C) reads %.4f where a flat body gives %.4f" \
                $temperature $ratio $flat]
        }
    }
    if {[llength $misses]} {
        error [format "%s does not read the res_xhigh_po body flat: %s (%.1f %% allowed), so the R(T) rewrite would apply a second body law" \
            $library [join $misses {, }] [expr {100 * $tolerance}]]
    }
}

# A lone R unit read in the run's own model set at one temperature, refused
# more than 0.5 % off the flat body there. Bench rt makes this check in each
# corner run. The kit's older set, which applies a body law of its own, reads
# 0.88 of the flat value at 125 C.
proc rt::judge_reading {ohms section temperature} {
    variable tolerance
    set unit [dict get $passives::units R]
    if {![gmid::finite $ohms] || $ohms <= 0} {
        error "the lone R unit reads no resistance: $ohms"
    }
    set flat [passives::kit_resistance [dict get $unit w] [dict get $unit l] $section $temperature 1]
    if {abs($ohms / $flat - 1) > $tolerance} {
        error [format "the lone R unit reads %.1f ohm at %s and %s C where the flat body gives %.1f (%.1f %% allowed), so the R(T) rewrite would apply a second body law" \
            $ohms $section $temperature $flat [expr {100 * $tolerance}]]
    }
    return $flat
}

# REWRITE AGAINST A MODEL SET
# The text is rewritten first, so that a bad line fails before any run. Each
# model set is checked once per process.
proc rt::apply {text section temperature library {workers 0}} {
    variable checked
    set rewritten [rewrite $text $section $temperature]
    set key [file normalize $library]
    if {![dict exists $checked $key]} {
        check_flat $library $workers
        dict set checked $key 1
    }
    return $rewritten
}
