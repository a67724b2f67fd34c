package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set fixtures [file join $cases gmid]
set committed [file join $root gmid tables]
lappend auto_path [file join $root sizer]
package require gmid
source [file join $root sizer ngspice.tcl]
source [file join $root tests compare.tcl]
source [file join $root gmid build.tcl]

set limits [file join $root signoff dvcc_biquad.limits.toml]
set cornerNames [lmap corner [gmid::corners $limits] {dict get $corner name}]

proc with_folder {folder script} {
    set saved $gmid::folder
    set gmid::folder $folder
    set gmid::cache {}
    try {
        uplevel 1 $script
    } finally {
        set gmid::folder $saved
        set gmid::cache {}
    }
}

proc rounded {values {digits 6}} {
    return [lmap value $values {format %.${digits}g $value}]
}

set scratchFolders {}
proc scratch {} {
    global scratchFolders
    close [file tempfile folder gmid]
    file delete $folder
    file mkdir $folder
    lappend scratchFolders $folder
    return $folder
}

# NAMES
test gmid-name-1 {table names carry device, length, body bias, drain voltage and corner} {
    list [gmid::stem nfet 1 tt 0] [gmid::stem nfet 0.5 tt_cold 0.2] [gmid::stem pfet 2 ff_hot 0] \
        [gmid::stem nfet 1 tt 0 0.9] [gmid::stem nfet 1 tt 0 0.2] [gmid::stem pfet 0.5 ss_hot 0 0.2]
} {nfet_01v8_l1p0_tt nfet_01v8_l0p5_vsb0p2_tt_cold pfet_01v8_l2p0_ff_hot nfet_01v8_l1p0_tt nfet_01v8_l1p0_vds0p2_tt pfet_01v8_l0p5_vds0p2_ss_hot}

test gmid-name-2 {a pfet has no body-biased table} -body {
    gmid::stem pfet 1 tt 0.2
} -returnCodes error -result {no pfet table at Vsb = 0.2 V: use one of 0 (V)}

test gmid-name-3 {an nfet body bias off the tables is refused} -body {
    gmid::stem nfet 1 tt 0.3
} -returnCodes error -result {no nfet table at Vsb = 0.3 V: use one of 0, 0.2 (V)}

test gmid-name-4 {a garbled body bias is refused} -body {
    gmid::stem nfet 1 tt 0.2x
} -returnCodes error -result {body bias '0.2x' is not a number}

test gmid-name-5 {a length without a unit cell is refused} -body {
    gmid::stem nfet 0.7 tt 0
} -returnCodes error -match glob -result {length 0.7 um has no unit cell*}

test gmid-name-6 {a drain voltage off the tables is refused} -body {
    gmid::stem nfet 1 tt 0 0.5
} -returnCodes error -result {no table at |Vds| = 0.5 V: use one of 0.9, 0.2 (V)}

test gmid-name-7 {a lookup at a drain voltage off the tables is refused} -body {
    gmid::point pfet 2 tt gm_id 15 0 0.5
} -returnCodes error -result {no table at |Vds| = 0.5 V: use one of 0.9, 0.2 (V)}

test gmid-name-8 {a body bias together with the low drain voltage is refused} -body {
    gmid::range nfet 1 tt 0.2 0.2
} -returnCodes error -result {no nfet table at Vsb = 0.2 V and |Vds| = 0.2 V: the tables at |Vds| = 0.2 V have Vsb = 0}

test gmid-name-9 {a garbled drain voltage is refused} -body {
    gmid::across nfet 1 tt gm_id 15 vgs 0 0.2x
} -returnCodes error -result {drain voltage '0.2x' is not a number}

# LOOKUPS ON A TEST TABLE
test gmid-lookup-1 {a lookup by gm/ID interpolates between two rows} -body {
    with_folder $fixtures {
        rounded [dict values [gmid::point nfet 1 tt gm_id 24]]
    }
} -result {0.233333 2.15443e-10 24 96.6667 400000 2.33333e-15}

test gmid-lookup-2 {of two Vgs with the same gm/ID the higher is taken} -body {
    with_folder $fixtures {
        rounded [dict get [gmid::point nfet 1 tt gm_id 22.5] vgs]
    }
} -result 0.403846

test gmid-lookup-3 {a lookup by current interpolates on a log scale} -body {
    with_folder $fixtures {
        rounded [dict values [gmid::point nfet 1 tt id_per_um [expr {10 ** -8.5}]]]
    }
} -result {0.35 3.16228e-09 22.5 85 5.5e+06 3.5e-15}

test gmid-lookup-4 {the range runs from the peak of gm/ID up} -body {
    with_folder $fixtures {
        gmid::range nfet 1 tt
    }
} -result {gm_id {5 25} id_per_um {1e-10 1e-6}}

test gmid-lookup-5 {the ends of the range are taken} -body {
    with_folder $fixtures {
        rounded [list \
            [dict get [gmid::point nfet 1 tt gm_id 25] vgs] \
            [dict get [gmid::point nfet 1 tt gm_id 5] vgs] \
            [dict get [gmid::point nfet 1 tt id_per_um 1e-10] vgs] \
            [dict get [gmid::point nfet 1 tt id_per_um 1e-6] vgs]]
    }
} -result {0.2 0.6 0.2 0.6}

foreach {index quantity value} {
    1 gm_id 25.001 2 gm_id 4.999 3 id_per_um 0.999e-10 4 id_per_um 1.001e-6
} {
    test gmid-range-$index "a lookup just past the end ($quantity $value) fails and names the range" -body {
        with_folder $fixtures {
            gmid::point nfet 1 tt $quantity $value
        }
    } -returnCodes error -match glob -result "* $value is outside the table of nfet_01v8 L = 1 um at tt: *"
}

test gmid-range-5 {a current on the leakage rows below the peak is outside} -body {
    with_folder $fixtures {
        gmid::point nfet 1 tt id_per_um 1e-11
    }
} -returnCodes error -result {id per um 1e-11 is outside the table of nfet_01v8 L = 1 um at tt: 1e-10 to 1e-6}

test gmid-lookup-6 {an unknown quantity is refused} -body {
    with_folder $fixtures {
        gmid::point nfet 1 tt vgs 0.5
    }
} -returnCodes error -result {unknown quantity 'vgs': use gm_id or id_per_um}

test gmid-lookup-7 {a garbled lookup value is refused} -body {
    with_folder $fixtures {
        gmid::point nfet 1 tt gm_id 15x
    }
} -returnCodes error -result {gm_id '15x' is not a number}

# BAD TABLES
foreach {index corner pattern} {
    1 nocorner {no table at *nfet_01v8_l1p0_nocorner.csv}
    2 nocolumn {no column cgg_per_um in *nfet_01v8_l1p0_nocolumn.csv}
    3 garbled  {line 4 of *nfet_01v8_l1p0_garbled.csv: '0.3x' in column vgs is not a number}
    4 fields   {line 4 of *nfet_01v8_l1p0_fields.csv has 5 fields, not 6}
    5 short    {*nfet_01v8_l1p0_short.csv holds 1 rows, too few for a table}
    6 unsorted {vgs in *nfet_01v8_l1p0_unsorted.csv does not rise steadily: 0.2 after 0.3}
    7 flat     {id_per_um in *nfet_01v8_l1p0_flat.csv does not rise steadily: 1e-9 after 1e-9}
    8 negative {id_per_um in *nfet_01v8_l1p0_negative.csv is not positive: -1e-10}
    9 nan      {line 4 of *nfet_01v8_l1p0_nan.csv: 'nan' in column gm_id is not a number}
} {
    test gmid-bad-$index "a bad table ($corner) fails" -body {
        with_folder $fixtures {
            gmid::point nfet 1 $corner gm_id 20
        }
    } -returnCodes error -match glob -result $pattern
}

# NOISE LOOKUP
test gmid-noise-1 {noise is interpolated on a log-log scale} -body {
    with_folder $fixtures {
        rounded [dict values [gmid::noise nfet 1 tt 1e-9]]
    }
} -result {1e-09 1e-26 1e-28}

# The rising run starts at the last of the two equal leakage rows.
test gmid-noise-2 {a current below the rising rows is outside the noise table} -body {
    with_folder $fixtures {
        gmid::noise nfet 1 tt 0.999e-12
    }
} -returnCodes error -result {id per um 0.999e-12 is outside the noise table of nfet_01v8 L = 1 um at tt: 1e-12 to 1e-8}

test gmid-noise-4 {a current above the noise table is outside} -body {
    with_folder $fixtures {
        gmid::noise nfet 1 tt 1.001e-8
    }
} -returnCodes error -result {id per um 1.001e-8 is outside the noise table of nfet_01v8 L = 1 um at tt: 1e-12 to 1e-8}

test gmid-noise-3 {a missing noise table fails} -body {
    with_folder $fixtures {
        gmid::noise nfet 1 ss_cold 1e-9
    }
} -returnCodes error -match glob -result {no table at *nfet_01v8_l1p0_ss_cold_noise.csv}

# MISMATCH FIGURES
test gmid-mismatch-1 {figures of one size are read} -body {
    with_folder $fixtures {
        gmid::mismatch pfet 2 16
    }
} -result {samples 40 sigma_vt_mv 1 avt_mv_um 8 sigma_beta_pct 0.05 abeta_pct_um 0.4}

test gmid-mismatch-2 {a size without figures fails} -body {
    with_folder $fixtures {
        gmid::mismatch pfet 2
    }
} -returnCodes error -match glob -result {no mismatch figures of pfet_01v8 W = 4 um L = 2 um in *mismatch.csv}

# CORNERS
test gmid-corners-1 {the locked limits give eleven corners in their order} {
    set cornerNames
} {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}

test gmid-corners-2 {a corner carries process and temperature} {
    lindex [gmid::corners $limits] 9
} {name fs_cold process fs vdd 1.8 temp -40}

foreach {index file pattern} {
    1 limits_garbled.toml   {line 7 of *limits_garbled.toml is not read: temp = 27 C}
    2 limits_no_temp.toml   {a corner in *limits_no_temp.toml ending at line 6 has no temp}
    3 limits_no_corner.toml {no corners in *limits_no_corner.toml}
    4 no_limits.toml        {no limits file at *no_limits.toml}
} {
    test gmid-corners-bad-$index "a bad limits file ($file) fails" -body {
        gmid::corners [file join $fixtures $file]
    } -returnCodes error -match glob -result $pattern
}

# LIMITS TABLES
test gmid-tables-boolean "a boolean other than true or false is not read" -body {
    gmid::tables [file join $fixtures tables_boolean.toml] spec {name figure}
} -returnCodes error -match glob -result {line 5 of *tables_boolean.toml is not read: stretch = yes}

test gmid-tables-header "only the named header's tables are read" -body {
    llength [gmid::tables [file join $fixtures tables_header.toml] spec {name figure}]
} -result 1

test gmid-tables-list "a list of three quoted strings, one with a space" -body {
    dict get [lindex [gmid::tables [file join $fixtures tables_list.toml] spec {name figure}] 0] corners
} -result {tt {ss cold} ff_hot}

# WORST CORNER
test gmid-worst-1 {the greatest of two unequal values, given in one order} {
    gmid::greatest {tt 0.66 fs_cold 0.73}
} {fs_cold 0.73}

test gmid-worst-2 {the greatest of two unequal values, given in the other order} {
    gmid::greatest {fs_cold 0.73 tt 0.66}
} {fs_cold 0.73}

test gmid-worst-3 {the least of two unequal values, given in one order} {
    gmid::least {ss_cold 0.12 ff_hot 0.31}
} {ss_cold 0.12}

test gmid-worst-4 {the least of two unequal values, given in the other order} {
    gmid::least {ff_hot 0.31 ss_cold 0.12}
} {ss_cold 0.12}

test gmid-worst-5 {negative values are compared as numbers} {
    list [gmid::least {tt -0.01 ss_cold -0.2}] [gmid::greatest {tt -0.01 ss_cold -0.2}]
} {{ss_cold -0.2} {tt -0.01}}

test gmid-worst-6 {of equal values the first given is kept} {
    list [gmid::least {tt 0.5 ss_cold 0.5}] [gmid::greatest {ss_cold 0.5 tt 0.5}]
} {{tt 0.5} {ss_cold 0.5}}

test gmid-worst-7 {no values fail} -body {
    gmid::least {}
} -returnCodes error -result {no values to choose from}

test gmid-worst-8 {a garbled value fails} -body {
    gmid::greatest {tt 0.66 fs_cold 0.7x}
} -returnCodes error -result {value of fs_cold is not a number: '0.7x'}

test gmid-worst-9 {an odd list fails} -body {
    gmid::greatest {tt 0.66 fs_cold}
} -returnCodes error -result {values are not corner and number pairs: tt 0.66 fs_cold}

test gmid-worst-10 {the highest Vgs over corners, corners in one order} -body {
    with_folder $fixtures {
        lassign [gmid::greatest [gmid::across nfet 1 {tt ss_cold} gm_id 24 vgs]] corner vgs
        list $corner [rounded $vgs]
    }
} -result {ss_cold 0.283333}

test gmid-worst-11 {the highest Vgs over corners, corners in the other order} -body {
    with_folder $fixtures {
        lassign [gmid::greatest [gmid::across nfet 1 {ss_cold tt} gm_id 24 vgs]] corner vgs
        list $corner [rounded $vgs]
    }
} -result {ss_cold 0.283333}

# TABLE COMPARISON
proc copy_with {folder name line value} {
    global fixtures
    file mkdir $folder
    set channel [open [file join $fixtures $name]]
    set lines [split [read $channel] \n]
    close $channel
    if {$value eq "-"} {
        set lines [lreplace $lines $line $line]
    } elseif {$line ne ""} {
        lset lines $line $value
    }
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc fresh_copy {line value} {
    set folder [scratch]
    copy_with $folder nfet_01v8_l1p0_tt_noise.csv {} {}
    copy_with $folder nfet_01v8_l1p0_tt.csv $line $value
    return $folder
}

test gmid-compare-1 {an equal copy shows no differences} -body {
    gmid::compare $fixtures [fresh_copy {} {}] tt 0.001
} -result {}

# Line 4 of the test table is 0.2,1e-10,25,100,1e5,2e-15.
test gmid-compare-2 {a value 0.09 % off passes} -body {
    gmid::compare $fixtures [fresh_copy 4 0.2,1e-10,25.0225,100,1e5,2e-15] tt 0.001
} -result {}

test gmid-compare-3 {a value 0.11 % off fails} -body {
    gmid::compare $fixtures [fresh_copy 4 0.2,1e-10,25.0275,100,1e5,2e-15] tt 0.001
} -result {{nfet_01v8_l1p0_tt.csv row 3 gm_id: 25.0275 against 25}}

test gmid-compare-4 {a value 0.11 % low fails} -body {
    gmid::compare $fixtures [fresh_copy 4 0.2,1e-10,24.9725,100,1e5,2e-15] tt 0.001
} -result {{nfet_01v8_l1p0_tt.csv row 3 gm_id: 24.9725 against 25}}

test gmid-compare-5 {a garbled number fails} -body {
    gmid::compare $fixtures [fresh_copy 4 0.2,1e-10,25x,100,1e5,2e-15] tt 0.001
} -result {{nfet_01v8_l1p0_tt.csv row 3 gm_id: '25' against '25x' is not a pair of numbers}}

test gmid-compare-6 {a missing row fails} -body {
    gmid::compare $fixtures [fresh_copy 4 -] tt 0.001
} -result {{nfet_01v8_l1p0_tt.csv: header or row count differs}}

test gmid-compare-7 {a missing fresh table fails} -body {
    set folder [fresh_copy {} {}]
    file delete [file join $folder nfet_01v8_l1p0_tt_noise.csv]
    gmid::compare $fixtures $folder tt 0.001
} -result {{no table nfet_01v8_l1p0_tt_noise.csv in *}} -match glob

test gmid-compare-8 {a corner without committed tables fails} -body {
    gmid::compare $fixtures $fixtures nocorner 0.001
} -result {{no committed tables of nocorner in *}} -match glob

# MISMATCH REDUCTION
# A long-channel model, I = Is (1 + dBeta) ln^2(1 + exp((V - VT - dVT) / (2 n UT))),
# with threshold and current factor shifts of known spread.
proc model_current {vgs threshold factor} {
    set slope [expr {2 * 1.4 * 0.02585}]
    return [expr {1e-6 * (1 + $factor) * log(1 + exp(($vgs - 0.5 - $threshold) / $slope)) ** 2}]
}

proc model_gm_id {vgs} {
    set slope [expr {2 * 1.4 * 0.02585}]
    set x [expr {exp(($vgs - 0.5) / $slope)}]
    return [expr {2 * $x / ((1 + $x) * log(1 + $x) * $slope)}]
}

# Forty shifts with a mean of 0 and a sample deviation of exactly 1. The current
# factor shifts are the same set in reverse order.
proc unit_shifts {} {
    set values {}
    for {set index 0} {$index < 40} {incr index} {
        lappend values [expr {sin(0.7 * $index + 0.3)}]
    }
    set mean [math::statistics::mean $values]
    set values [lmap value $values {expr {$value - $mean}}]
    set deviation [math::statistics::stdev $values]
    return [lmap value $values {expr {$value / $deviation}}]
}

proc model_samples {sigmaThreshold sigmaFactor} {
    set sweep {}
    for {set step 0} {$step <= 1200} {incr step} {
        lappend sweep [expr {$step * 0.001}]
    }
    set thresholds [unit_shifts]
    set index 0
    set samples {}
    foreach unit $thresholds {
        set factor [expr {[lindex $thresholds end-$index] * $sigmaFactor}]
        incr index
        lappend samples [list $sweep [lmap vgs $sweep {model_current $vgs [expr {$unit * $sigmaThreshold}] $factor}]]
    }
    return $samples
}

proc model_levels {} {
    return [lmap vgs {0.4 0.55 0.7 0.9} {list [model_gm_id $vgs] [model_current $vgs 0 0]}]
}

test gmid-reduce-1 {a threshold spread alone is found, with no current factor term} -body {
    set figures [build::figures [model_samples 0.003 0] [model_levels] 4 1]
    concat \
        [miss "sigma VT" [dict get $figures sigma_vt_mv] 3.0 0.02] \
        [miss "AVT" [dict get $figures avt_mv_um] [expr {3.0 * sqrt(8)}] 0.02] \
        [expr {[dict get $figures sigma_beta_pct] < 0.05 ? {} : "sigma beta [dict get $figures sigma_beta_pct] %"}]
} -result {}

test gmid-reduce-2 {a current factor spread alone is found, with no threshold term} -body {
    set figures [build::figures [model_samples 0 0.01] [model_levels] 4 1]
    concat \
        [miss "sigma beta" [dict get $figures sigma_beta_pct] 1.0 0.05] \
        [miss "Abeta" [dict get $figures abeta_pct_um] [expr {1.0 * sqrt(8)}] 0.05] \
        [expr {[dict get $figures sigma_vt_mv] < 0.1 ? {} : "sigma VT [dict get $figures sigma_vt_mv] mV"}]
} -result {}

test gmid-reduce-3 {two terms together are parted} -body {
    set figures [build::figures [model_samples 0.002 0.01] [model_levels] 4 1]
    concat \
        [miss "sigma VT" [dict get $figures sigma_vt_mv] 2.0 0.05] \
        [miss "sigma beta" [dict get $figures sigma_beta_pct] 1.0 0.1]
} -result {}

test gmid-reduce-4 {two samples are too few} -body {
    build::figures [lrange [model_samples 0.003 0] 0 1] [model_levels] 4 1
} -returnCodes error -result {2 samples are too few}

test gmid-reduce-5 {one level cannot part the two terms} -body {
    build::figures [model_samples 0.003 0] [lrange [model_levels] 0 0] 4 1
} -returnCodes error -result {at least two levels are needed to part threshold and current factor}

test gmid-reduce-6 {a level above the sweep fails} -body {
    build::figures [model_samples 0.003 0] [list {5 1} {10 1e-6}] 4 1
} -returnCodes error -match glob -result {target current 1 is outside the rising part of the sweep:*}

test gmid-reduce-7 {a garbled sample file fails} -body {
    build::read_columns [file join $fixtures sample_garbled.txt]
} -returnCodes error -match glob -result {line 3 of *sample_garbled.txt: 'x' is not a number}

test gmid-reduce-8 {a missing sample file fails} -body {
    build::read_columns [file join $fixtures no_sample.txt]
} -returnCodes error -match glob -result {no ngspice output at *no_sample.txt}

test gmid-echo-1 {a short noise line fails} -body {
    build::read_echo "noise n10 0.6 1.3e-11\nnoise n10 0.65 1.4e-11 1.2e-12" noise 2
} -returnCodes error -result {unparsed noise line: noise n10 0.6 1.3e-11}

test gmid-echo-2 {a garbled gate line fails} -body {
    build::read_echo "gate n10 0.6 2.1e-14x" gate 1
} -returnCodes error -result {unparsed gate line: gate n10 0.6 2.1e-14x}

test gmid-echo-3 {echoed lines are read per device} -body {
    build::read_echo "gate n10 0 2e-14\nother\ngate p10 0 3e-14\ngate n10 0.01 2.1e-14" gate 1
} -result {n10 {{0 2e-14} {0.01 2.1e-14}} p10 {{0 3e-14}}}

test gmid-echo-4 {a point off the sweep grid fails} -body {
    build::echoed {n10 {{0 1e-20 1e-21} {0.06 1e-20 1e-21}}} noise n10 tt {0 0.01 0.02 0.03 0.04 0.05 0.06} 5 2
} -returnCodes error -result {noise point of n10 at vgs = 0.06 is off the grid}

test gmid-echo-5 {a missing point fails} -body {
    build::echoed {n10 {{0 1e-20 1e-21}}} noise n10 tt {0 0.01 0.02 0.03 0.04 0.05} 5 2
} -returnCodes error -result {expected 2 noise points of n10 at tt}

# COMMITTED TABLES
# Device, length, body bias and |Vds| of every gm/ID table of a corner. Those
# at 0.9 V also have a noise table.
set tableSet {
    nfet 0.5 0 0.9   nfet 1 0 0.9   nfet 2 0 0.9
    nfet 0.5 0.2 0.9 nfet 1 0.2 0.9 nfet 2 0.2 0.9
    pfet 0.5 0 0.9   pfet 1 0 0.9   pfet 2 0 0.9
    nfet 0.5 0 0.2   nfet 1 0 0.2   nfet 2 0 0.2
    pfet 0.5 0 0.2   pfet 1 0 0.2   pfet 2 0 0.2
}

# Where 1/(n UT) puts the peak of gm/ID at 27 C for n from 1.1 to 1.6.
set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
foreach {device length vsb vds} $tableSet {
    set name gmid-peak-$device-$length-$vsb
    if {$vds != 0.9} {
        append name -vds$vds
    }
    test $name "the peak of gm/ID of $device L = $length, Vsb = $vsb, |Vds| = $vds lies at 1/(n UT)" -body {
        set peak [lindex [dict get [gmid::range $device $length tt $vsb $vds] gm_id] 1]
        set slope [expr {1.0 / ($peak * $thermal)}]
        expr {$slope >= 1.1 && $slope <= 1.6 ? "" : "n = $slope from a peak of $peak"}
    } -result {}
}

test gmid-tables-1 {every corner has all twenty-four tables, and each loads} -body {
    set missing {}
    set count 0
    foreach corner $cornerNames {
        foreach {device length vsb vds} $tableSet {
            if {[catch {gmid::range $device $length $corner $vsb $vds} range]} {
                lappend missing $range
                continue
            }
            incr count
            if {$vds != 0.9} {
                continue
            }
            if {[catch {gmid::noise $device $length $corner [lindex [dict get $range id_per_um] 1] $vsb} message]} {
                lappend missing $message
            } else {
                incr count
            }
        }
    }
    list $count $missing
} -result {264 {}}

# The second comment line of each table names the biases it was run at.
test gmid-tables-2 {every gm/ID table states its own drain voltage and body bias} -body {
    set wrong {}
    foreach corner $cornerNames {
        foreach {device length vsb vds} $tableSet {
            set path [file join $committed [gmid::stem $device $length $corner $vsb $vds].csv]
            set channel [open $path]
            gets $channel
            gets $channel line
            close $channel
            if {![string match "*, |Vds| = $vds V, Vsb = $vsb V, corner $corner" $line]} {
                lappend wrong "[file tail $path]: $line"
            }
        }
    }
    set wrong
} -result {}

# Nearer the edge of saturation the output conductance is higher. Swapped
# files would show the opposite.
test gmid-tables-3 {gm/gds at |Vds| = 0.2 V is below that at 0.9 V for the same gm/ID} -body {
    set wrong {}
    foreach corner $cornerNames {
        foreach {device length vsb vds} $tableSet {
            if {$vds == 0.9} {
                continue
            }
            foreach level {10 15} {
                set low [dict get [gmid::point $device $length $corner gm_id $level 0 0.2] gm_gds]
                set high [dict get [gmid::point $device $length $corner gm_id $level 0 0.9] gm_gds]
                if {$low >= $high} {
                    lappend wrong "$device L = $length at $corner, gm/ID = $level: $low at 0.2 V, $high at 0.9 V"
                }
            }
        }
    }
    set wrong
} -result {}

# The kit's card gives each device a threshold sigma of A / sqrt(W L), with
# A = 3.356 mV um for nfet_01v8, times three size factors, and 5.856 mV um for
# pfet_01v8. The pair coefficient is sqrt(2) A.
proc card_avt {device width length} {
    if {$device eq "pfet"} {
        return [expr {sqrt(2) * 5.856}]
    }
    return [expr {sqrt(2) * 3.356 * (0.008 * 8 / $length + 0.992) * (0.035 * 7 / $width + 0.965)
        * (0.001 * 56 / ($width * $length) + 0.999)}]
}

test gmid-avt-1 {every AVT lies within 25 % of the kit's card} -body {
    set misses {}
    foreach {device length width} {nfet 0.5 4 nfet 1 4 nfet 2 4 pfet 0.5 4 pfet 1 4 pfet 2 4 pfet 2 16} {
        lappend misses {*}[miss "$device $width/$length AVT" [dict get [gmid::mismatch $device $length $width] avt_mv_um] \
            [card_avt $device $width $length] 0.25]
    }
    set misses
} -result {}

test gmid-avt-2 {the unit pfet's AVT agrees with a device of four times the area} -body {
    set unit [dict get [gmid::mismatch pfet 2 4] sigma_vt_mv]
    set large [dict get [gmid::mismatch pfet 2 16] sigma_vt_mv]
    miss "AVT of pfet 4/2 against 16/2 scaled by sqrt(4)" [expr {$unit * sqrt(4 * 2)}] [expr {$large * sqrt(16 * 2)}] 0.25
} -result {}

# SECOND SIMULATION AT ONE POINT
# One operating point, ac and noise run of single devices at gm/ID = 15, tt,
# against the committed tables.
set rload 100e3
set points [dict create \
    n [gmid::point nfet 1 tt gm_id 15] \
    b [gmid::point nfet 1 tt gm_id 15 0.2] \
    p [gmid::point pfet 2 tt gm_id 15] \
    nl [gmid::point nfet 1 tt gm_id 15 0 0.2] \
    pl [gmid::point pfet 2 tt gm_id 15 0 0.2]]

proc point_run {} {
    global cases points rload
    set width 4
    set parameters [format ".param vgn=%.6f vgb=%.6f vgp=%.6f vgnl=%.6f vgpl=%.6f vln=%.6f vlp=%.6f rload=%g" \
        [dict get $points n vgs] [dict get $points b vgs] [dict get $points p vgs] \
        [dict get $points nl vgs] [dict get $points pl vgs] \
        [expr {0.9 + [dict get $points n id_per_um] * $width * $rload}] \
        [expr {0.9 + [dict get $points p id_per_um] * $width * $rload}] $rload]
    set folder [scratch]
    try {
        set log [ngspice::run [file join $cases gmid_point.sp] $folder tt 27 [list $parameters]]
    } finally {
        file delete -force $folder
    }
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} [string trim $line] -> name value] && [gmid::finite $value]} {
            dict set values $name $value
        }
    }
    foreach name {id_n id_b id_p gm_n gm_b gm_p gds_n gds_b gds_p gds_ln gds_lp vd_ln vd_lp
            id_nl id_pl gm_nl gm_pl gds_nl gds_pl cgg_n cgg_p ft_n ft_p sv_n_1k sv_n_1meg sv_p_1k sv_p_1meg} {
        if {![dict exists $values $name]} {
            error "no $name in the output of gmid_point.sp"
        }
    }
    return $values
}
set runError ""
if {[catch {point_run} run]} {
    set runError $run
}

test gmid-point-1 {id and gm of each device, at 0.9 V and 0.2 V, agree with its table within 1 %} -body {
    if {$runError ne ""} {
        error $runError
    }
    set misses {}
    foreach device {n b p nl pl} {
        lappend misses {*}[miss "$device id per um" [expr {[dict get $run id_$device] / 4}] [dict get $points $device id_per_um] 0.01]
        lappend misses {*}[miss "$device gm/ID" [expr {[dict get $run gm_$device] / [dict get $run id_$device]}] 15 0.01]
        lappend misses {*}[miss "$device gm/gds" [expr {[dict get $run gm_$device] / [dict get $run gds_$device]}] [dict get $points $device gm_gds] 0.01]
    }
    set misses
} -result {}

# The gate current at 1 MHz is capacitive, and the unity current gain frequency
# differs from gm / (2 pi Cgg) only by the gate-drain current.
test gmid-point-2 {cgg agrees with the gate current of an ac run, and ft with its unity current gain} -body {
    if {$runError ne ""} {
        error $runError
    }
    set misses {}
    foreach device {n p} {
        lappend misses {*}[miss "$device cgg per um" [expr {[dict get $run cgg_$device] / 4}] [dict get $points $device cgg_per_um] 0.02]
        lappend misses {*}[miss "$device ft" [dict get $run ft_$device] [dict get $points $device ft] 0.10]
    }
    set misses
} -result {}

test gmid-point-3 {noise densities agree with the noise across a noiseless load} -body {
    if {$runError ne ""} {
        error $runError
    }
    set misses {}
    foreach device {n p} {
        set resistance [expr {1.0 / (1.0 / $rload + [dict get $run gds_l$device])}]
        set table [gmid::noise [dict get {n nfet p pfet} $device] [dict get {n 1 p 2} $device] tt \
            [dict get $points $device id_per_um]]
        foreach frequency {1k 1meg} {
            lappend misses {*}[miss "$device at $frequency" \
                [expr {[dict get $run sv_${device}_$frequency] / $resistance ** 2 / 4}] \
                [dict get $table sid_${frequency}_per_um] 0.05]
        }
    }
    set misses
} -result {}

test gmid-point-4 {the loaded drains sit near 0.9 V} -body {
    if {$runError ne ""} {
        error $runError
    }
    list [expr {abs([dict get $run vd_ln] - 0.9) < 0.02}] [expr {abs([dict get $run vd_lp] + 0.9) < 0.02}]
} -result {1 1}

# REGENERATED TT TABLES
test gmid-regenerate-1 {the tt tables regenerated now agree with the committed ones within 0.1 %} -body {
    set folder [scratch]
    try {
        build::corner tt [file join $folder tables] [file join $folder run]
        list [llength [glob -nocomplain -directory [file join $folder tables] *_tt.csv *_tt_noise.csv]] \
            [gmid::compare $committed [file join $folder tables] tt 0.001]
    } finally {
        file delete -force $folder
    }
} -result {24 {}}

foreach folder $scratchFolders {
    file delete -force $folder
}
cleanupTests
