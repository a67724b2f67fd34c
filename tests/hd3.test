package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer ngspice.tcl]
source [file join $root tests compare.tcl]
source [file join $root benches hd3.tcl]

set pi [expr {acos(-1)}]

proc db_miss {label measured expected tolerance} {
    if {abs($measured - $expected) > $tolerance} {
        return [list [format "%s %.4f dB against %.4f dB" $label $measured $expected]]
    }
    return {}
}

proc flag {holds text} {
    if {$holds} {
        return {}
    }
    return [list $text]
}

# STAND-IN RUNS
# The bench deck runs on a dvcc_biquad whose Vo2 is gain (vin1 - vcm) plus
# cubic (vin1 - vcm)^3 about vcm. The deck drives 0.1 V / gain peak, so the
# cubic term reads cubic A^2 / (4 gain) against the tone at Vo2.
set gain 2.0
set amplitude [expr {0.1 / $gain}]

proc expected_dbc {cubic} {
    global gain amplitude
    return [expr {20 * log10($cubic * $amplitude ** 2 / (4 * $gain))}]
}

proc cubic_for {level} {
    global gain amplitude
    return [expr {4 * $gain * 10 ** ($level / 20.0) / $amplitude ** 2}]
}

set cubics [dict create cubic60 [cubic_for -60] cubic80 [cubic_for -80] linear 0]
set simulationFolder [scratch]
set jobs {}
dict for {name cubic} $cubics {
    lappend jobs [list [file join $root benches hd3.sp] [file join $simulationFolder $name] [list \
        ".param vdd=1.8" [format ".param gain=%.12g cubic=%.12g" $gain $cubic] \
        [format {.include "%s"} [file join $root tests cases hd3 standin.spice]]]]
}
if {[catch {ngspice::batch $jobs} message]} {
    set simulationError $message
}

proc run_folder {name} {
    global simulationFolder simulationError
    if {[info exists simulationError]} {
        error $simulationError
    }
    return [file join $simulationFolder $name]
}

proc run_spectra {name} {
    set folder [run_folder $name]
    set spectra {}
    foreach record {full half tight} {
        dict set spectra $record [hd3::spectrum [hd3::record [file join $folder $record.txt]]]
    }
    return $spectra
}

proc run_judged {name} {
    set spectra [run_spectra $name]
    hd3::judge [dict get $spectra full] [dict get $spectra half] [dict get $spectra tight]
}

# KNOWN CUBIC TERM
foreach {name level} {cubic60 -60 cubic80 -80} {
    test hd3-$name "a cubic term at $level dBc reads within 1 dB and falls 12 dB at half amplitude" -body {
        set judged [run_judged $name]
        concat \
            [db_miss hd3 [dict get $judged figure] [expected_dbc [dict get $cubics $name]] 1.0] \
            [db_miss "drop at half amplitude" [dict get $judged fell] [expr {20 * log10(4)}] 0.1] \
            [db_miss "move at the tighter reltol" [dict get $judged moved] 0.0 0.01] \
            [flag [expr {[dict get $judged at_floor] == 0}] "read as the floor"] \
            [flag [expr {[dict get $judged floor] < [dict get $judged reading] - 40}] \
                "floor [dict get $judged floor] dBc within 40 dB of the reading"]
    } -result {}
}

test hd3-linear "a linear Vo2 does not fall at half amplitude, so the figure is the greatest of the readings and the floor" -body {
    set spectra [run_spectra linear]
    set judged [hd3::judge [dict get $spectra full] [dict get $spectra half] [dict get $spectra tight]]
    set greatest [expr {max([hd3::dbc [dict get $spectra full]], [hd3::dbc [dict get $spectra tight]],
        [dict get $judged floor])}]
    concat \
        [flag [expr {[dict get $judged at_floor] == 1}] "not read as the floor"] \
        [flag [expr {[dict get $judged figure] == $greatest}] "figure [dict get $judged figure] dBc, not $greatest dBc"] \
        [db_miss "drop at half amplitude" [dict get $judged fell] 0.0 0.1] \
        [flag [expr {[dict get $judged figure] < -150}] "figure [dict get $judged figure] dBc above -150 dBc"]
} -result {}

test hd3-main "main prints the six figures of the -60 dBc run" -body {
    hd3::main [run_folder cubic60]
} -match regexp -output {^hd3_lp_dbc = -60\.0\d\nhd3_floor_dbc = -1\d\d\.\d\d\nhd3_half_drop_db = 12\.0\d\nhd3_reltol_move_db = -?0\.000\nhd3_at_floor = 0\nvo2_mvpp = 200\.\d\d\n$}

test hd3-main-floor "main names the floor on the linear run" -body {
    hd3::main [run_folder linear]
} -match glob -output {*hd3_at_floor = 1
vo2_mvpp = 200.00
hd3: the reading of * dBc does not move as a third harmonic (* dB at half amplitude, * dB at the tighter reltol), so the figure is the floor of the run
}

test hd3-script "run as a script, the bench prints the figures of SIGNOFF_DIR" -body {
    lassign [bench_script hd3 SIGNOFF_DIR=[run_folder cubic80]] status output
    list $status [lmap line [split $output \n] {lindex $line 0}]
} -result {0 {hd3_lp_dbc hd3_floor_dbc hd3_half_drop_db hd3_reltol_move_db hd3_at_floor vo2_mvpp}}

test hd3-script-unset "run as a script without SIGNOFF_DIR, the bench fails" -body {
    bench_script hd3 -u SIGNOFF_DIR
} -result {1 {hd3: SIGNOFF_DIR is not set}}

test hd3-script-empty "run as a script on an empty folder, the bench fails" -setup {
    set folder [scratch]
} -body {
    bench_script hd3 SIGNOFF_DIR=$folder
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {hd3: no record at *full.txt}}

# RECORDS
# As ngspice writes them with wr_singlescale and wr_vecnames after linearize
proc write_record {path times values {header " time                v(vo2)"}} {
    set channel [open $path w]
    puts $channel $header
    foreach time $times value $values {
        puts $channel [format " %.12e  %.12e " $time $value]
    }
    close $channel
}

proc grid {first steps step} {
    set times {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend times [expr {$first + $index * $step}]
    }
    return $times
}

# The bench's own record: one period settled, two written at 0.2 us
proc bench_grid {} {
    grid 100e-6 1000 0.2e-6
}

# A tone of amplitude volts about 0.9 V with a third harmonic of third volts
proc tone_values {times amplitude third {frequency 10e3} {phase 0.7}} {
    global pi
    lmap time $times {
        set angle [expr {2 * $pi * $frequency * $time}]
        expr {0.9 + $amplitude * sin($angle) + $third * sin(3 * $angle + $phase)}
    }
}

proc spectrum_of {times values} {
    set folder [scratch]
    try {
        set path [file join $folder full.txt]
        write_record $path $times $values
        return [hd3::spectrum [hd3::record $path]]
    } finally {
        file delete -force $folder
    }
}

proc record_text {text} {
    set folder [scratch]
    try {
        set path [file join $folder full.txt]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return [hd3::record $path]
    } finally {
        file delete -force $folder
    }
}

# DFT
foreach {label level phase} {60 -60 0.7 100 -100 2.1} {
    test hd3-dft-$label "a third harmonic at $level dBc reads within 0.01 dB, the tone at 100 mV" -body {
        set times [bench_grid]
        set spectrum [spectrum_of $times [tone_values $times 0.1 [expr {0.1 * 10 ** ($level / 20.0)}] 10e3 $phase]]
        concat \
            [db_miss third [hd3::dbc $spectrum] $level 0.01] \
            [miss tone [hd3::magnitude [dict get $spectrum fundamental]] 0.1 1e-6] \
            [flag [expr {[dict get $spectrum settled] == 1 && [dict get $spectrum periods] == 2}] \
                "[dict get $spectrum settled] periods settled and [dict get $spectrum periods] read"]
    } -result {}
}

test hd3-dft-periods "a record settled two periods and three long reads as such" -body {
    set times [grid 200e-6 1500 0.2e-6]
    set spectrum [spectrum_of $times [tone_values $times 0.1 1e-4]]
    list [dict get $spectrum settled] [dict get $spectrum periods] [format %.4f [hd3::dbc $spectrum]]
} -result {2 3 -60.0000}

# PERIODS
foreach {label count} {inside-above 2.0000009 inside-below 1.9999991} {
    test hd3-periods-$label "$count periods count as 2" -body {
        hd3::periods [expr {$count / 10e3}] "the record"
    } -result 2
}

foreach {label count} {outside-above 2.0000011 outside-below 1.9999989 zero 0 near-zero 0.4 negative -1} {
    test hd3-periods-$label "$count periods fail" -body {
        hd3::periods [expr {$count / 10e3}] "the record"
    } -returnCodes error -match glob -result {the record is * periods of 10000 Hz, not a whole number of one or more}
}

# SPECTRUM REFUSALS
proc stepped {times index shift} {
    lset times $index [expr {[lindex $times $index] + $shift}]
    return $times
}

foreach {label times message} [list \
    span [grid 100e-6 1001 0.2e-6] {the record is 2.002 periods of 10000 Hz, *} \
    settling [grid 150e-6 1000 0.2e-6] {the settling time is 1.5 periods of 10000 Hz, *} \
    unsettled [grid 0 1000 0.2e-6] {the settling time is 0 periods of 10000 Hz, *} \
    step [stepped [bench_grid] 500 2e-9] {the record's step changes from 2e-07 s to 2.02e-07 s at *} \
    step-outside [stepped [bench_grid] 500 [expr {1.2e-6 * 0.2e-6}]] {the record's step changes from 2e-07 s to *} \
    flat [stepped [bench_grid] 1 -0.2e-6] {the record's time does not rise} \
] {
    test hd3-spectrum-$label "a record with times of $label fails" -body {
        spectrum_of $times [tone_values $times 0.1 1e-4]
    } -returnCodes error -match glob -result $message
}

test hd3-spectrum-step-inside "a step 0.8 ppm off passes" -body {
    set times [stepped [bench_grid] 500 [expr {0.8e-6 * 0.2e-6}]]
    dict get [spectrum_of $times [tone_values $times 0.1 1e-4]] periods
} -result 2

test hd3-spectrum-20k "a tone at 20 kHz is no tone" -body {
    set times [bench_grid]
    spectrum_of $times [tone_values $times 0.1 1e-4 20e3]
} -returnCodes error -match glob -result {no tone of 10000 Hz in the record: its line is * V where the largest is 0.1 V}

test hd3-spectrum-zeros "a record of zeros is no tone" -body {
    set times [bench_grid]
    spectrum_of $times [lmap time $times {expr 0.0}]
} -returnCodes error -result {no tone of 10000 Hz in the record: its line is 0 V where the largest is 0 V}

# At seven points a period the fourth harmonic folds onto the third. Here
# it cancels a third harmonic of -40 dBc at every sample.
test hd3-spectrum-coarse "a record of seven points a period fails" -body {
    set times [grid 100e-6 14 [expr {100e-6 / 7}]]
    set values [lmap time $times {
        set angle [expr {2 * $pi * 10e3 * $time}]
        expr {0.9 + 0.1 * sin($angle) + 1e-3 * sin(3 * $angle + 0.7) + 1e-3 * sin(4 * $angle - 0.7)}
    }]
    hd3::dbc [spectrum_of $times $values]
} -returnCodes error -match glob -result {the record holds 7 points a period*}

# Eleven points a period keep the fifth harmonic under the Nyquist rate, ten do not
foreach {points code expected} {10 error {the record holds 10 points a period*} 11 ok -60.00} {
    test hd3-spectrum-points-$points "a record of $points points a period [expr {$code eq {ok} ? {reads} : {fails}}]" -body {
        set times [grid 100e-6 [expr {2 * $points}] [expr {100e-6 / $points}]]
        set values [lmap time $times {expr {0.9 + 0.1 * sin(2 * $pi * 10e3 * $time) + 1e-4 * sin(6 * $pi * 10e3 * $time)}}]
        format %.2f [hd3::dbc [spectrum_of $times $values]]
    } -returnCodes $code -match glob -result $expected
}

# RECORD REFUSALS
set goodRows [join [lmap time [grid 100e-6 4 50e-6] {format " %.12e  %.12e " $time 0.9}] \n]

test hd3-record-1 "a record reads as times and values" -body {
    record_text " time                v(vo2)\n$goodRows\n"
} -result {{1.000000000000e-04 1.500000000000e-04 2.000000000000e-04 2.500000000000e-04 3.000000000000e-04} {9.000000000000e-01 9.000000000000e-01 9.000000000000e-01 9.000000000000e-01 9.000000000000e-01}}

test hd3-record-missing "a missing record fails" -setup {
    set folder [scratch]
} -body {
    hd3::record [file join $folder full.txt]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no record at *full.txt}

foreach {label header message} {
    vo1 " time v(vo1)" {*full.txt holds no time and v(vo2) columns}
    frequency " frequency v(vo2)" {*full.txt holds no time and v(vo2) columns}
    extra " time v(vo2) v(vo1)" {line 2 of *full.txt has 2 fields, not 3}
    none "" {line 2 of *full.txt has 2 fields, not 0}
} {
    test hd3-record-header-$label "a record with a header of $label fails" -body {
        record_text "$header\n$goodRows\n"
    } -returnCodes error -match glob -result $message
}

foreach {label row message} {
    unit " 1.750000000000e-04  9.0e-01V" {line 3 of *full.txt: '9.0e-01V' is not a number}
    nan " 1.750000000000e-04  nan" {line 3 of *full.txt: 'nan' is not a number}
    short " 1.750000000000e-04" {line 3 of *full.txt has 1 fields, not 2}
    long " 1.750000000000e-04  9.0e-01  9.0e-01" {line 3 of *full.txt has 3 fields, not 2}
    blank "" {line 3 of *full.txt has 0 fields, not 2}
} {
    test hd3-record-row-$label "a record with a row of $label fails" -body {
        record_text " time v(vo2)\n[lindex [split $goodRows \n] 0]\n$row\n[lindex [split $goodRows \n] 1]\n"
    } -returnCodes error -match glob -result $message
}

test hd3-record-short "a record of two points fails" -body {
    record_text " time v(vo2)\n[join [lrange [split $goodRows \n] 0 1] \n]\n"
} -returnCodes error -match glob -result {*full.txt holds 2 points}

test hd3-record-three "a record of three points is read" -body {
    llength [lindex [record_text " time v(vo2)\n[join [lrange [split $goodRows \n] 0 2] \n]\n"] 0]
} -result 3

# SWING
proc line {magnitude phase} {
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

# A spectrum of a tone swinging swing volts peak to peak with a third
# harmonic at dbc
proc tone_spectrum {swing dbc {phase 0.0}} {
    set tone [expr {$swing / 2}]
    dict create fundamental [line $tone 0.3] third [line [expr {$tone * 10 ** ($dbc / 20.0)}] $phase]
}

foreach {label ratio} {inside-above 1.049 inside-below 0.951} {
    test hd3-swing-$label "a swing of $ratio times 200 mVpp passes" -body {
        format %.4f [hd3::check_swing [tone_spectrum [expr {0.2 * $ratio}] -80] 0.2 full]
    } -result [format %.4f [expr {0.2 * $ratio}]]
}

foreach {label ratio} {outside-above 1.051 outside-below 0.949} {
    test hd3-swing-$label "a swing of $ratio times 200 mVpp fails" -body {
        hd3::check_swing [tone_spectrum [expr {0.2 * $ratio}] -80] 0.2 full
    } -returnCodes error -result [format "Vo2 swings %.4g mVpp in the full record, not 200 mVpp" [expr {200 * $ratio}]]
}

# JUDGE
# The three spectra at their swings, the half and tight thirds turned by
# their phases against the full one
proc judged {fullDbc halfDbc tightDbc {halfPhase 0.0} {tightPhase 0.0}} {
    hd3::judge [tone_spectrum 0.2 $fullDbc] [tone_spectrum 0.1 $halfDbc $halfPhase] \
        [tone_spectrum 0.2 $tightDbc $tightPhase]
}

proc figure_of {judged} {
    list [dict get $judged at_floor] [format %.2f [dict get $judged figure]]
}

set cubicDrop [expr {20 * log10(4)}]

foreach {label drop result} {
    inside-above 13.9 {0 -80.00} outside-above 14.1 {1 -80.00}
    inside-below 10.1 {0 -80.00} outside-below 9.9 {1 -80.00}
} {
    test hd3-judge-drop-$label "a drop of $drop dB at half amplitude" -body {
        figure_of [judged -80 [expr {-80 - $drop}] -80]
    } -result $result
}

foreach {label move result} {
    inside-above 0.9 {0 -80.00} outside-above 1.1 {1 -78.90}
    inside-below -0.9 {0 -80.00} outside-below -1.1 {1 -80.00}
} {
    test hd3-judge-move-$label "a move of $move dB at the tighter reltol" -body {
        figure_of [judged -80 [expr {-80 - $cubicDrop}] [expr {-80 + $move}]]
    } -result $result
}

test hd3-judge-tight-above "at the floor, a tight reading above the full one is the figure" -body {
    figure_of [judged -80 [expr {-80 - $cubicDrop}] -78]
} -result {1 -78.00}

test hd3-judge-full-above "at the floor, a full reading above the tight one is the figure" -body {
    figure_of [judged -78 [expr {-78 - $cubicDrop}] -80]
} -result {1 -78.00}

# The tight third turned half a turn moves nothing in dBc and changes by
# twice the full third, 6.02 dB above both readings.
test hd3-judge-floor-tight "a floor from the tight run above both readings is the figure" -body {
    set judged [judged -80 -80 -80 0.0 $pi]
    concat \
        [flag [expr {[dict get $judged at_floor] == 1}] "not read as the floor"] \
        [db_miss floor [dict get $judged floor] [expr {-80 + 20 * log10(2)}] 1e-9] \
        [db_miss figure [dict get $judged figure] [dict get $judged floor] 0]
} -result {}

# The half third 10 dB up in dBc and half a turn round gives a fixed level
# of (1e-5 + 8 x 0.05 x 10^-3.5) / 7 V against 0.1 V.
test hd3-judge-floor-half "a floor from the half run above both readings is the figure" -body {
    set judged [judged -80 -70 -80 $pi 0.0]
    set expected [expr {20 * log10((1e-5 + 8 * 0.05 * 10 ** -3.5) / 7 / 0.1)}]
    concat \
        [flag [expr {[dict get $judged at_floor] == 1}] "not read as the floor"] \
        [db_miss floor [dict get $judged floor] $expected 1e-9] \
        [db_miss figure [dict get $judged figure] $expected 1e-9]
} -result {}

test hd3-judge-cubic "a true cubic term's phasors give no floor" -body {
    set judged [judged -80 [expr {-80 - $cubicDrop}] -80]
    list [dict get $judged at_floor] [expr {[dict get $judged floor] < -200}] \
        [format %.2f [dict get $judged fell]] [format %.2f [dict get $judged swing]]
} -result {0 1 12.04 0.20}

foreach {label full half tight message} {
    full 0.22 0.1 0.2 {Vo2 swings 220 mVpp in the full record, not 200 mVpp}
    half 0.2 0.2 0.2 {Vo2 swings 200 mVpp in the half record, not 100 mVpp}
    tight 0.2 0.1 0.18 {Vo2 swings 180 mVpp in the tight record, not 200 mVpp}
} {
    test hd3-judge-swing-$label "judge refuses the $label record's swing" -body {
        hd3::judge [tone_spectrum $full -80] [tone_spectrum $half -92] [tone_spectrum $tight -80]
    } -returnCodes error -result $message
}

# SUMMARY
if {![info exists simulationError]} {
    foreach name {cubic60 cubic80 linear} {
        if {[catch {run_judged $name} judged]} {
            puts "no summary of the $name run: $judged"
            continue
        }
        set expected [expr {[dict get $cubics $name] == 0 ? "no cubic term" : [format "%.2f dBc from a3 A^2 / (4 a1)" [expected_dbc [dict get $cubics $name]]]}]
        puts [format "hd3 stand-in %s: %.2f dBc against %s, fell %.2f dB at half amplitude, moved %.3f dB with reltol, floor %.2f dBc, at floor %d" \
            $name [dict get $judged figure] $expected \
            [dict get $judged fell] [dict get $judged moved] [dict get $judged floor] [dict get $judged at_floor]]
    }
}

file delete -force $simulationFolder
cleanupTests
