package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tracking.tcl]
source [file join $root tests compare.tcl]
set casesFolder [file join $root tests cases tracking]

proc case {name} {
    global casesFolder
    return [file join $casesFolder $name]
}

# COMPLEX HELPERS
proc plus {first second} {::math::complexnumbers::+ $first $second}
proc minus {first second} {::math::complexnumbers::- $first $second}
proc times {first second} {::math::complexnumbers::* $first $second}
proc over {first second} {::math::complexnumbers::/ $first $second}
proc real {value} {list [expr {double($value)}] 0.0}

proc complex_miss {label measured expected tolerance} {
    set error [::math::complexnumbers::mod [minus $measured $expected]]
    set size [::math::complexnumbers::mod $expected]
    if {$error > $tolerance * $size} {
        return [list [format "%s {%s} against {%s}, off by %.3g of its size" $label $measured $expected [expr {$error / $size}]]]
    }
    return {}
}

proc grid {start decades perDecade} {
    set frequencies {}
    for {set k 0} {$k <= $decades * $perDecade} {incr k} {
        lappend frequencies [expr {$start * pow(10.0, double($k) / $perDecade)}]
    }
    return $frequencies
}

# CHOSEN PORT
# Unequal complex tracking factors and an X-port impedance with a large
# imaginary part at 100 kHz, each moving along its own line in log
# frequency, a nearly real port at 1 kHz, and R2 of 10 kOhm. The bench
# interpolates linearly in log frequency, so it reads the lines exactly.
set port [dict create a1 {0.985 0.012} a2 {1.018 -0.007} zx {140.0 65.0} \
    beta1 {0.993 -0.004} beta2 {1.006 0.009}]
set slopes [dict create a1 {-0.004 0.003} a2 {0.002 -0.005} zx {60.0 110.0} \
    beta1 {0.001 0.006} beta2 {-0.003 -0.002}]
set portLow [dict create a1 {0.999 0.0004} a2 {1.002 -0.0003} zx {230.0 4.0} \
    beta1 {0.998 0.001} beta2 {1.001 -0.002}]
set r2 10e3

proc port_at {frequency} {
    global port slopes
    set u [real [expr {log10($frequency / 1e5)}]]
    dict map {name value} $port {
        plus $value [times $u [dict get $slopes $name]]
    }
}

# Vo1, Vo2, the X current and the voltage at vin4 of each pattern, in u =
# log10(f / 100 kHz), so that the three rows stay apart at every point.
proc drive {name frequency} {
    set u [expr {log10($frequency / 1e5)}]
    switch -- $name {
        type_e {
            return [list [list 0.6 [expr {-0.3 * $u}]] [list [expr {0.2 * $u}] 0.8] \
                [list 4e-5 [expr {1e-5 * (1 + $u)}]] {0.02 0.0}]
        }
        vin3 {
            return [list [list 0.9 0.1] [list -0.3 [expr {0.5 - 0.2 * $u}]] \
                [list [expr {-2e-5 * (1 + $u)}] 3e-5] {-0.01 0.01}]
        }
        vin4 {
            return [list [list [expr {0.1 + 0.2 * $u}] 0.4] {0.7 -0.2} \
                [list 6e-5 -5e-5] {1.0 0.0}]
        }
    }
    error "no pattern $name"
}

# The eleven columns of a pattern at one frequency. Vo3 follows the X port,
# the vin4 current follows R2, the load at vo3 carries the rest of the X
# current, and the pin and load currents at n2 and n1 add up to beta1 and
# beta2 times it.
proc columns {name frequency chosen resistance} {
    lassign [drive $name $frequency] v1 v2 x v4
    set v3 [minus [minus [times [dict get $chosen a1] $v2] [times [dict get $chosen a2] $v1]] \
        [times [dict get $chosen zx] $x]]
    set ir2 [over [minus $v3 $v4] [real $resistance]]
    set iload3 [minus $x $ir2]
    set z1 [times [dict get $chosen beta1] $x]
    set z2 [times [dict get $chosen beta2] $x]
    set iin1 [times {0.3 0.1} $z1]
    set iin2 {1e-6 -2e-6}
    set iload2 [minus [minus $z1 $iin1] $iin2]
    set iin3 [times {0.6 -0.2} $z2]
    set iload1 [minus $z2 $iin3]
    return [list $v1 $v2 $v3 $v4 $iin1 $iin2 $iin3 $ir2 $iload1 $iload2 $iload3]
}

# WRDATA FILES
# As ngspice writes them with wr_singlescale and wr_vecnames
proc write_sweep {path names frequencies rows} {
    set channel [open $path w]
    puts $channel " frequency [join [lmap name $names {list $name $name}]]"
    foreach frequency $frequencies row $rows {
        set line [format " %.15e" $frequency]
        foreach value $row {
            append line [format " %.15e %.15e" {*}$value]
        }
        puts $channel $line
    }
    close $channel
}

# Vo1 lowpass, Vo2 bandpass and Vo3 highpass of one pole pair
proc pair_row {fo q frequency} {
    set w [expr {$frequency / $fo}]
    set denominator [list [expr {1 - $w * $w}] [expr {$w / $q}]]
    list [over {1.0 0.0} $denominator] [over [list 0.0 [expr {$w / $q}]] $denominator] \
        [over [list [expr {-$w * $w}] 0.0] $denominator]
}

# wide.txt, the three patterns and their 1 kHz points on the sweeps of
# benches/tracking.sp. A sign of -1 turns the vin4 current round, and a flat
# port keeps its 100 kHz values over the sweep.
proc tracking_folder {args} {
    global port portLow r2
    set options [dict merge [dict create fo 420e3 q 0.85 low 1e3 sign 1.0 flat 0] $args]
    set folder [scratch]
    set frequencies [grid 1e4 3 50]
    write_sweep [file join $folder wide.txt] {v(vo1) v(vo2) v(vo3)} $frequencies \
        [lmap frequency $frequencies {pair_row [dict get $options fo] [dict get $options q] $frequency}]
    set resistance [expr {[dict get $options sign] * $r2}]
    foreach name $tracking::patterns {
        set frequencies [grid 1e5 1 100]
        write_sweep [file join $folder $name.txt] $tracking::columns $frequencies \
            [lmap frequency $frequencies {
                columns $name $frequency [expr {[dict get $options flat] ? $port : [port_at $frequency]}] $resistance
            }]
        set frequencies [dict get $options low]
        write_sweep [file join $folder ${name}_1k.txt] $tracking::columns $frequencies \
            [lmap frequency $frequencies {columns $name $frequency $portLow $resistance}]
    }
    return $folder
}

proc copy_patterns {folder suffix} {
    foreach name $tracking::patterns {
        file copy [case point.txt] [file join $folder $name$suffix.txt]
    }
}

# Rewrites the frequency of one row of a pattern file
proc shift_frequency {path row frequency} {
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    lset fields 0 $frequency
    lset lines $row " [join $fields]"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# X PORT
# Three points made from the chosen port, as dicts of v1, v2, v3 and x
proc port_points {chosen resistance frequency} {
    lmap name $tracking::patterns {
        lassign [columns $name $frequency $chosen $resistance] v1 v2 v3
        lassign [drive $name $frequency] - - x
        dict create v1 $v1 v2 $v2 v3 $v3 x $x
    }
}

proc port_misses {found chosen tolerance} {
    set misses {}
    foreach name {a1 a2 zx} {
        lappend misses {*}[complex_miss $name [dict get $found $name] [dict get $chosen $name] $tolerance]
    }
    return $misses
}

test tracking-x-port-1 {three patterns give back the chosen alpha1, alpha2 and Zx} -body {
    port_misses [tracking::x_port [port_points $port $r2 3e5] $r2] $port 1e-9
} -result {}

test tracking-x-port-low {the 1 kHz port is given back as well} -body {
    port_misses [tracking::x_port [port_points $portLow $r2 1e3] $r2] $portLow 1e-9
} -result {}

# Zx is solved against r2 Ix, so any r2 returns the same Zx
test tracking-x-port-scale {an R2 of 1 Ohm gives the same port} -body {
    port_misses [tracking::x_port [port_points $port $r2 3e5] 1.0] $port 1e-9
} -result {}

test tracking-x-port-same {two equal patterns do not separate the port} -body {
    set points [port_points $port $r2 3e5]
    tracking::x_port [lreplace $points 2 2 [lindex $points 1]] $r2
} -returnCodes error -result {the three patterns do not separate alpha1, alpha2 and Zx}

test tracking-x-port-zero {three zero patterns do not separate the port} -body {
    set point [dict create v1 {0.0 0.0} v2 {0.0 0.0} v3 {0.0 0.0} x {0.0 0.0}]
    tracking::x_port [list $point $point $point] $r2
} -returnCodes error -result {the three patterns do not separate alpha1, alpha2 and Zx}

# Rows {1 0 0}, {0 1 0} and {0 1 s}, each turned and scaled by its own
# complex factor, hold |det| over the product of the row lengths at
# s / sqrt(1 + s^2). The rows are Vo2, -Vo1 and -R2 Ix. Near the bound the
# solve keeps about eight digits of Zx, so it is held to 1e-6 there.
proc near_points {chosen resistance gap} {
    set rows [list {1.0 0.0 0.0} {0.0 1.0 0.0} [list 0.0 1.0 $gap]]
    set factors {{0.3 0.4} {-0.7 0.2} {0.05 -0.9}}
    lmap row $rows factor $factors {
        lassign [lmap entry $row {times $factor [real $entry]}] v2 minusV1 minusX
        set v1 [minus {0.0 0.0} $minusV1]
        set x [over [minus {0.0 0.0} $minusX] [real $resistance]]
        set v3 [minus [minus [times [dict get $chosen a1] $v2] [times [dict get $chosen a2] $v1]] \
            [times [dict get $chosen zx] $x]]
        dict create v1 $v1 v2 $v2 v3 $v3 x $x
    }
}

test tracking-x-port-separation-inside {patterns 1.001e-6 apart still solve} -body {
    port_misses [tracking::x_port [near_points $port $r2 1.001e-6] $r2] $port 1e-6
} -result {}

test tracking-x-port-separation-outside {patterns 0.999e-6 apart are refused} -body {
    tracking::x_port [near_points $port $r2 0.999e-6] $r2
} -returnCodes error -result {the three patterns do not separate alpha1, alpha2 and Zx}

# BRANCH CURRENTS
# Every current of point.txt is its own power of two, so a sum shows which
# currents went into it.
proc branch_misses {index expected} {
    set found [tracking::branches [tracking::pattern [case point.txt]] $index]
    set misses {}
    if {[lsort [dict keys $found]] ne {r2 v1 v2 v3 v4 x z1 z2}} {
        lappend misses "keys [dict keys $found]"
    }
    dict for {name value} $expected {
        if {[lindex [dict get $found $name] 0] != [lindex $value 0] || [lindex [dict get $found $name] 1] != [lindex $value 1]} {
            lappend misses "$name {[dict get $found $name]} against {$value}"
        }
    }
    return $misses
}

test tracking-branches-1 {the first point of point.txt sums into X, Z1 and Z2} -body {
    branch_misses 0 {v1 {1 -2} v2 {3 -4} v3 {5 -6} v4 {7 -8} r2 {8 0.0625}
        x {72 0.0703125} z1 {35 0.765625} z2 {20 0.15625}}
} -result {}

test tracking-branches-2 {the second point of point.txt sums into X, Z1 and Z2} -body {
    branch_misses 1 {v1 {-9 10} v2 {-11 12} v3 {-13 14} v4 {-15 16} r2 {0.0625 -8}
        x {0.0703125 -72} z1 {0.765625 -35} z2 {0.15625 -20}}
} -result {}

# ERROR AND RATIO
test tracking-error-pct-1 {the error of 1 - 0.01j is 1 %} -body {
    miss error [tracking::error_pct {1.0 -0.01}] 1.0 1e-9
} -result {}

test tracking-error-pct-real {the errors of 0.98 and 1.03 are 2 % and 3 %} -body {
    concat [miss low [tracking::error_pct {0.98 0.0}] 2.0 1e-9] [miss high [tracking::error_pct {1.03 0.0}] 3.0 1e-9]
} -result {}

test tracking-error-pct-both {the error of 1.03 + 0.04j is 5 %} -body {
    miss error [tracking::error_pct {1.03 0.04}] 5.0 1e-9
} -result {}

test tracking-ratio-1 {a Z current over the X current} -body {
    complex_miss ratio [tracking::ratio {0.0 3.0} {0.0 -1.5}] {-2.0 0.0} 1e-12
} -result {}

test tracking-ratio-zero {a zero X current is refused} -body {
    tracking::ratio {1e-5 0.0} {0.0 0.0}
} -returnCodes error -result {the X current is zero}

# PATTERN FILES
test tracking-pattern-1 {a pattern reads as its frequencies and eleven columns} -body {
    set pattern [tracking::pattern [case point.txt]]
    list [dict keys $pattern] [llength [dict get $pattern frequencies]] [dict get $pattern i(vload3)]
} -result {{frequencies v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload1) i(vload2) i(vload3)} 2 {{6.4e+01 7.8125e-03} {7.8125e-03 -6.4e+01}}}

test tracking-pattern-missing {a missing pattern file fails} -body {
    tracking::pattern [case no_such_pattern.txt]
} -returnCodes error -match glob -result {no sweep *no_such_pattern.txt}

test tracking-pattern-order {a pattern with two load currents swapped fails} -body {
    tracking::pattern [case columns_order.txt]
} -returnCodes error -match glob -result {*columns_order.txt holds v(vo1) v(vo2) v(vo3) v(vin4) i(vin1) i(vin2) i(vin3) i(vin4) i(vload2) i(vload1) i(vload3), not v(vo1) *}

test tracking-pattern-short {a pattern without v(vin4) fails} -body {
    tracking::pattern [case columns_short.txt]
} -returnCodes error -match glob -result {*columns_short.txt holds v(vo1) v(vo2) v(vo3) i(vin1) *, not v(vo1) v(vo2) v(vo3) v(vin4) *}

test tracking-pattern-garbled {a pattern with a garbled number fails} -body {
    tracking::pattern [case garbled.txt]
} -returnCodes error -match glob -result {line 3 of *garbled.txt: '6.25e-O2' is not a number}

# THREE PATTERNS
test tracking-patterns-1 {three patterns on the same frequencies are read} -setup {
    set folder [scratch]
    copy_patterns $folder _same
} -body {
    lsort [dict keys [tracking::patterns $folder _same]]
} -cleanup {
    file delete -force $folder
} -result {type_e vin3 vin4}

# The tolerance is 1e-9 of the frequency
foreach {label name row frequency} [list \
    vin3-high vin3 2 [expr {1.023292992281e+05 * (1 + 0.5e-9)}] \
    vin4-low vin4 1 [expr {1e5 * (1 - 0.5e-9)}]] {
    test tracking-patterns-inside-$label "$name 0.5e-9 off type_e at row $row is taken" -setup {
        set folder [scratch]
        copy_patterns $folder ""
        shift_frequency [file join $folder $name.txt] $row $frequency
    } -body {
        lsort [dict keys [tracking::patterns $folder ""]]
    } -cleanup {
        file delete -force $folder
    } -result {type_e vin3 vin4}
}

foreach {label name row frequency} [list \
    vin3-high vin3 2 [expr {1.023292992281e+05 * (1 + 2e-9)}] \
    vin4-low vin4 1 [expr {1e5 * (1 - 2e-9)}] \
    vin4-far vin4 2 1.1e+05] {
    test tracking-patterns-$label "$name 2e-9 or more off type_e at row $row fails" -setup {
        set folder [scratch]
        copy_patterns $folder ""
        shift_frequency [file join $folder $name.txt] $row $frequency
    } -body {
        tracking::patterns $folder ""
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -result "the sweep of $name.txt does not have the frequencies of type_e.txt"
}

test tracking-patterns-fewer {a pattern with one point fewer fails} -setup {
    set folder [scratch]
    copy_patterns $folder ""
    set channel [open [case point.txt]]
    set lines [lrange [split [read $channel] \n] 0 1]
    close $channel
    set channel [open [file join $folder vin3.txt] w]
    puts $channel [join $lines \n]
    close $channel
} -body {
    tracking::patterns $folder ""
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {the sweep of vin3.txt does not have the frequencies of type_e.txt}

test tracking-patterns-missing {a folder without vin4.txt fails} -setup {
    set folder [scratch]
    copy_patterns $folder ""
    file delete [file join $folder vin4.txt]
} -body {
    tracking::patterns $folder ""
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no sweep *vin4.txt}

# FIGURES
# The port is taken at the fitted fo, which is checked on its own
proc figure_misses {figures fo} {
    global portLow r2
    set misses [concat \
        [miss fo [dict get $figures fo] $fo 1e-6] \
        [miss r2 [dict get $figures r2] $r2 1e-9]]
    set port [port_at [dict get $figures fo]]
    foreach name {a1 a2 zx beta1 beta2} {
        lappend misses {*}[complex_miss "$name at fo" [dict get $figures at_fo $name] [dict get $port $name] 1e-9]
    }
    lappend misses {*}[complex_miss "r2 at fo" [dict get $figures at_fo r2] [real $r2] 1e-9]
    foreach name {a1 a2 zx} {
        lappend misses {*}[complex_miss "$name at 1 kHz" [dict get $figures at_low $name] [dict get $portLow $name] 1e-9]
    }
    return $misses
}

test tracking-figures-1 {a synthetic folder gives back fo, R2, alpha, beta and Zx} -setup {
    set folder [tracking_folder]
} -body {
    figure_misses [tracking::figures $folder] 420e3
} -cleanup {
    file delete -force $folder
} -result {}

test tracking-figures-other-pair {a pair at 180 kHz and Q 1.3 gives its own fo and the port there} -setup {
    set folder [tracking_folder fo 180e3 q 1.3]
} -body {
    figure_misses [tracking::figures $folder] 180e3
} -cleanup {
    file delete -force $folder
} -result {}

test tracking-figures-low-inside {a 1 kHz point 0.5 uHz off is taken} -setup {
    set folder [tracking_folder low 1000.0000005]
} -body {
    figure_misses [tracking::figures $folder] 420e3
} -cleanup {
    file delete -force $folder
} -result {}

foreach {label low} {high 1000.000002 low 999.999998 ten 1e4 pair {1e3 1.1e3}} {
    test tracking-figures-low-$label "1 kHz files at $low Hz fail" -setup {
        set folder [tracking_folder low $low]
    } -body {
        tracking::figures $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {type_e_1k.txt holds no single point at * Hz}
}

test tracking-figures-r2-negative {R2 read negative through vin4 fails} -setup {
    set folder [tracking_folder sign -1.0]
} -body {
    tracking::figures $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {R2 reads -1e+04 Ohm through vin4}

test tracking-figures-fo-outside {a pair at 1.5 MHz lies outside the patterns and fails} -setup {
    set folder [tracking_folder fo 1.5e6]
} -body {
    tracking::figures $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {* Hz lies outside the sweep from 100000 to 1e+06 Hz}

foreach name {wide type_e vin3 vin4 type_e_1k vin3_1k vin4_1k} {
    test tracking-figures-missing-$name "a folder without $name.txt fails" -setup {
        set folder [tracking_folder]
        file delete [file join $folder $name.txt]
    } -body {
        tracking::figures $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result "no sweep *$name.txt"
}

# MAIN
test tracking-main-1 {main prints the errors, Zx and R2 of a synthetic folder} -setup {
    set folder [tracking_folder flat 1]
} -body {
    tracking::main $folder
} -cleanup {
    file delete -force $folder
} -match regexp -output {^alpha1_err_pct = 1\.9209\nalpha2_err_pct = 1\.9313\nbeta1_err_pct = 0\.80623\nbeta2_err_pct = 1\.0817\nzx_fo_re_ohm = 140\nzx_fo_im_ohm = 65\nzx_fo_pct = 1\.5435\nx_error_pct = 2\.3\nr2_kohm = 10\n$}

# SCRIPT
test tracking-script "run as a script, the bench prints the figures of SIGNOFF_DIR" -setup {
    set folder [tracking_folder flat 1]
} -body {
    lassign [bench_script tracking SIGNOFF_DIR=$folder] status output
    list $status [lmap line [split $output \n] {lindex $line 0}]
} -cleanup {
    file delete -force $folder
} -result {0 {alpha1_err_pct alpha2_err_pct beta1_err_pct beta2_err_pct zx_fo_re_ohm zx_fo_im_ohm zx_fo_pct x_error_pct r2_kohm}}

test tracking-script-unset "run as a script without SIGNOFF_DIR, the bench fails" -body {
    bench_script tracking -u SIGNOFF_DIR
} -result {1 {tracking: SIGNOFF_DIR is not set}}

test tracking-script-empty "run as a script on an empty folder, the bench fails" -setup {
    set folder [scratch]
} -body {
    bench_script tracking SIGNOFF_DIR=$folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {tracking: no sweep *wide.txt}}

cleanupTests
