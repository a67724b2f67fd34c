source [file join [file dirname [file normalize [info script]]] command.tcl]
package require gmid

namespace eval hd3 {
    variable tone 10e3              ;# Hz
    variable swing 0.2              ;# V peak to peak at Vo2
    variable swingBand 0.05         ;# of the swing
    variable harmonics 5            ;# bins searched for the tone
    variable drop 12.0              ;# dB, a cubic term's fall in dBc at half amplitude
    variable dropBand 2.0           ;# dB
    variable moveBand 1.0           ;# dB, at the tighter reltol
    variable whole 1e-6             ;# of a period, for counts of periods
}

# RECORD
# A wrdata file of v(vo2) on a linearized time scale, as {times values}
proc hd3::record {path} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    lassign [gmid::read_wrdata $path] header rows
    if {$header ne {time v(vo2)}} {
        error "$path holds no time and v(vo2) columns"
    }
    if {[llength $rows] < 3} {
        error "$path holds [llength $rows] points"
    }
    return [list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]
}

# A count of periods of the tone, refused unless whole and at least one
proc hd3::periods {seconds what} {
    variable tone
    variable whole
    set count [expr {$seconds * $tone}]
    set rounded [expr {round($count)}]
    if {abs($count - $rounded) > $whole || $rounded < 1} {
        error [format "%s is %.9g periods of %g Hz, not a whole number of one or more" $what $count $tone]
    }
    return $rounded
}

# SPECTRUM
# The complex amplitude at each multiple of the tone up to harmonics, from a
# DFT of the record without its last point, which repeats the first. The
# record must start after whole periods, span whole periods at one step, and
# hold the tone as its largest line.
proc hd3::spectrum {record} {
    variable harmonics
    lassign $record times values
    set first [lindex $times 0]
    set step [expr {[lindex $times 1] - $first}]
    if {$step <= 0} {
        error "the record's time does not rise"
    }
    foreach before [lrange $times 0 end-1] after [lrange $times 1 end] {
        if {abs($after - $before - $step) > 1e-6 * $step} {
            error [format "the record's step changes from %.6g s to %.6g s at %.9g s" $step [expr {$after - $before}] $before]
        }
    }
    set settled [periods $first "the settling time"]
    set count [periods [expr {[lindex $times end] - $first}] "the record"]
    set values [lrange $values 0 end-1]
    set samples [llength $values]

    # Fewer points would fold a higher harmonic onto the third
    if {$samples <= 2 * $harmonics * $count} {
        error [format "the record holds %d points a period, and the harmonics up to the %dth need more than %d" \
            [expr {$samples / $count}] $harmonics [expr {2 * $harmonics}]]
    }

    set pi [expr {acos(-1)}]
    set lines {}
    for {set bin 1} {$bin <= $harmonics * $count} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set angle [expr {2 * $pi * $bin * $index / $samples}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr index
        }
        lappend lines [list [expr {2 * $real / $samples}] [expr {2 * $imaginary / $samples}]]
    }

    set largest 0
    foreach line $lines {
        set largest [expr {max($largest, [magnitude $line])}]
    }
    set fundamental [lindex $lines $count-1]
    if {$largest == 0 || [magnitude $fundamental] < $largest} {
        error [format "no tone of %g Hz in the record: its line is %.3g V where the largest is %.3g V" \
            $hd3::tone [magnitude $fundamental] $largest]
    }
    return [dict create settled $settled periods $count fundamental $fundamental third [lindex $lines [expr {3 * $count - 1}]]]
}

proc hd3::magnitude {complex} {
    lassign $complex real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc hd3::decibels {ratio} {
    return [expr {20 * log10(max($ratio, 1e-30))}]
}

proc hd3::dbc {spectrum} {
    return [decibels [expr {[magnitude [dict get $spectrum third]] / [magnitude [dict get $spectrum fundamental]]}]]
}

# The tone's swing peak to peak, refused outside its band
proc hd3::check_swing {spectrum expected what} {
    variable swingBand
    set swing [expr {2 * [magnitude [dict get $spectrum fundamental]]}]
    if {abs($swing / $expected - 1) > $swingBand} {
        error [format "Vo2 swings %.4g mVpp in the %s record, not %.4g mVpp" [expr {1e3 * $swing}] $what [expr {1e3 * $expected}]]
    }
    return $swing
}

# FLOOR
# A true third harmonic falls by 12 dB in dBc at half the amplitude and stays
# at a tighter reltol. The floor is the larger of two estimates of what is no
# cubic term: the third harmonic at full amplitude less eight times that at
# half, over seven, which is exactly a floor of fixed level, and the change
# with reltol. Where the reading does not move as a cubic term does, the
# bench reports the highest of the readings and the floor, as the floor.
proc hd3::judge {full half tight} {
    variable swing
    variable drop
    variable dropBand
    variable moveBand
    check_swing $full $swing full
    check_swing $half [expr {$swing / 2}] half
    check_swing $tight $swing tight

    set reading [dbc $full]
    set fell [expr {$reading - [dbc $half]}]
    set moved [expr {[dbc $tight] - $reading}]
    lassign [dict get $full third] fullReal fullImaginary
    lassign [dict get $half third] halfReal halfImaginary
    lassign [dict get $tight third] tightReal tightImaginary
    set scaled [expr {hypot($fullReal - 8 * $halfReal, $fullImaginary - 8 * $halfImaginary) / 7}]
    set changed [expr {hypot($fullReal - $tightReal, $fullImaginary - $tightImaginary)}]
    set floor [decibels [expr {max($scaled, $changed) / [magnitude [dict get $full fundamental]]}]]

    set atFloor [expr {abs($fell - $drop) > $dropBand || abs($moved) > $moveBand}]
    set figure [expr {$atFloor ? max($reading, [dbc $tight], $floor) : $reading}]
    return [dict create figure $figure reading $reading floor $floor fell $fell moved $moved at_floor $atFloor \
        swing [expr {2 * [magnitude [dict get $full fundamental]]}]]
}

proc hd3::main {folder} {
    foreach name {full half tight} {
        set $name [spectrum [record [file join $folder $name.txt]]]
    }
    set judged [judge $full $half $tight]
    puts [format "hd3_lp_dbc = %.2f" [dict get $judged figure]]
    puts [format "hd3_floor_dbc = %.2f" [dict get $judged floor]]
    puts [format "hd3_half_drop_db = %.2f" [dict get $judged fell]]
    puts [format "hd3_reltol_move_db = %.3f" [dict get $judged moved]]
    puts [format "hd3_at_floor = %d" [dict get $judged at_floor]]
    puts [format "vo2_mvpp = %.2f" [expr {1e3 * [dict get $judged swing]}]]
    if {[dict get $judged at_floor]} {
        puts [format "hd3: the reading of %.2f dBc does not move as a third harmonic (%.2f dB at half amplitude, %.3f dB at the tighter reltol), so the figure is the floor of the run" \
            [dict get $judged reading] [dict get $judged fell] [dict get $judged moved]]
    }
}

bench::main hd3 hd3::main DIR
