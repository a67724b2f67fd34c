package require csv
package require math::statistics

namespace eval build {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
lappend auto_path [file join $build::root sizer]
package require gmid
source [file join $build::root sizer ngspice.tcl]

namespace eval build {
    variable limits [file join $root signoff dvcc_biquad.limits.toml]
    variable width [format %g $unit_cells::width]
    variable seeds 40
    variable noiseStep 0.05   ;# V, on the 10 mV grid of the sweep
    variable noisePoints 37
    variable mismatchLevels {20 15 10 5}   ;# gm/ID (1/V) at which Vgs shifts are read

    # Deck name of each device: device, length, body bias, |Vds|
    variable sweepDevices {
        n05  {nfet 0.5 0 0.9}   n10  {nfet 1 0 0.9}   n20  {nfet 2 0 0.9}
        b05  {nfet 0.5 0.2 0.9} b10  {nfet 1 0.2 0.9} b20  {nfet 2 0.2 0.9}
        p05  {pfet 0.5 0 0.9}   p10  {pfet 1 0 0.9}   p20  {pfet 2 0 0.9}
        nl05 {nfet 0.5 0 0.2}   nl10 {nfet 1 0 0.2}   nl20 {nfet 2 0 0.2}
        pl05 {pfet 0.5 0 0.2}   pl10 {pfet 1 0 0.2}   pl20 {pfet 2 0 0.2}
    }

    # Deck name of each mismatch device: device, length, width
    variable sampleDevices {
        n05 {nfet 0.5 4} n10 {nfet 1 4} n20 {nfet 2 4}
        p05 {pfet 0.5 4} p10 {pfet 1 4} p20 {pfet 2 4}
        w20 {pfet 2 16}
    }
}

# READING NGSPICE OUTPUT
proc build::read_columns {path} {
    lassign [gmid::read_wrdata $path] header rows
    set columns [dict create]
    foreach name $header {
        dict set columns $name {}
    }
    foreach row $rows {
        foreach name $header field $row {
            dict lappend columns $name $field
        }
    }
    if {[llength $rows] < 2} {
        error "$path holds too few rows"
    }
    return $columns
}

proc build::column {columns name path} {
    if {![dict exists $columns $name]} {
        error "no vector $name in $path"
    }
    return [dict get $columns $name]
}

# Lines echoed by the deck, "WORD DEVICE VGS VALUE...", as a dict of device to
# rows of VGS and values.
proc build::read_echo {log word count} {
    set found {}
    foreach line [split $log \n] {
        if {![string match "$word *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count + 3} {
            error "unparsed $word line: $line"
        }
        foreach field [lrange $fields 2 end] {
            if {![gmid::finite $field]} {
                error "unparsed $word line: $line"
            }
        }
        dict lappend found [lindex $fields 1] [lrange $fields 2 end]
    }
    return $found
}

# Rows echoed for one device, each on the sweep grid, every step-th row.
proc build::echoed {found word deckName corner sweep step expected} {
    if {![dict exists $found $deckName] || [llength [dict get $found $deckName]] != $expected} {
        error "expected $expected $word points of $deckName at $corner"
    }
    set rows {}
    set index 0
    foreach row [dict get $found $deckName] {
        set vgs [lindex $row 0]
        if {abs([lindex $sweep [expr {$index * $step}]] - $vgs) > 1e-6} {
            error "$word point of $deckName at vgs = $vgs is off the grid"
        }
        lappend rows [list [expr {$index * $step}] {*}[lrange $row 1 end]]
        incr index
    }
    return $rows
}

# WRITING TABLES
proc build::write_csv {path comments header rows} {
    set channel [open $path w]
    foreach comment $comments {
        puts $channel "# $comment"
    }
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] ,]
    }
    close $channel
}

proc build::positive {value what where} {
    if {$value <= 0} {
        error "$what is not positive ($value) $where"
    }
    return $value
}

proc build::corner_of {name} {
    variable limits
    foreach corner [gmid::corners $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in $limits"
}

# Simulates one corner and writes its gm/ID and noise tables.
proc build::corner {name tables run} {
    variable here
    variable sweepDevices
    variable width
    variable noiseStep
    variable noisePoints
    set corner [corner_of $name]
    set process [dict get $corner process]
    set temperature [dict get $corner temp]
    set log [ngspice::run [file join $here sweep.sp] $run $process $temperature]
    set noise [read_echo $log noise 2]
    set gates [read_echo $log gate 1]
    file mkdir $tables

    dict for {deckName device} $sweepDevices {
        lassign $device type length vsb vds
        set stem [gmid::stem $type $length $name $vsb $vds]
        set path [file join $run sweep_$deckName.txt]
        set columns [read_columns $path]
        set sweep [column $columns v-sweep $path]
        set current [column $columns id_$deckName $path]
        set gm [column $columns gm_$deckName $path]
        set gds [column $columns gds_$deckName $path]
        set capacitance [lmap row [echoed $gates gate $deckName $name $sweep 1 [llength $sweep]] {lindex $row 1}]

        set rows {}
        foreach vgs $sweep id $current g $gm d $gds c $capacitance {
            set where "in $path at vgs = $vgs"
            positive $id "drain current" $where
            positive $g gm $where
            positive $d gds $where
            positive $c "gate capacitance" $where
            lappend rows [list $vgs [expr {$id / $width}] [expr {$g / $id}] [expr {$g / $d}] \
                [expr {$g / (2 * acos(-1) * $c)}] [expr {$c / $width}]]
        }
        set about [list \
            "generated by gmid/build.tcl from gmid/sweep.sp (ngspice, sky130A section $process, $temperature C)" \
            "${type}_01v8 W = $width um L = $length um, |Vds| = $vds V, Vsb = $vsb V, corner $name" \
            "vgs is |Vgs| in V, id_per_um in A/um, gm_id in 1/V, ft in Hz, cgg_per_um in F/um"]
        write_csv [file join $tables $stem.csv] $about {vgs id_per_um gm_id gm_gds ft cgg_per_um} $rows

        # NOISE, AT 0.9 V ONLY
        if {$vds != 0.9} {
            continue
        }
        set rows {}
        foreach row [echoed $noise noise $deckName $name $sweep [expr {round($noiseStep / 0.01)}] $noisePoints] {
            lassign $row index low high
            set vgs [lindex $sweep $index]
            set where "of $deckName at vgs = $vgs"
            lappend rows [list $vgs [expr {[lindex $current $index] / $width}] \
                [expr {[positive $low "noise at 1 kHz" $where] ** 2 / $width}] \
                [expr {[positive $high "noise at 1 MHz" $where] ** 2 / $width}]]
        }
        set about [list \
            "generated by gmid/build.tcl from gmid/sweep.sp (ngspice .noise, sky130A section $process, $temperature C)" \
            "${type}_01v8 W = $width um L = $length um, |Vds| = $vds V, Vsb = $vsb V, corner $name" \
            "vgs is |Vgs| in V, id_per_um in A/um, drain current noise densities in A^2/Hz per um of width"]
        write_csv [file join $tables ${stem}_noise.csv] $about \
            {vgs id_per_um sid_1k_per_um sid_1meg_per_um} $rows
    }
}

# MISMATCH
proc build::sample {seed run} {
    variable here
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed '$seed' is not a whole number from 1"
    }
    ngspice::run [file join $here mismatch.sp] $run tt_mm 27 [list ".option seed=$seed"]
}

# Vgs at which one sample's drain current reaches a target, read on a log
# scale over the top of the sweep, where the current rises steadily.
proc build::vgs_at {sweep currents target} {
    set first [gmid::rising_tail $currents]
    set currents [lrange $currents $first end]
    if {[lindex $currents 0] <= 0} {
        error "drain current is not positive: [lindex $currents 0]"
    }
    if {$target < [lindex $currents 0] || $target > [lindex $currents end]} {
        error "target current $target is outside the rising part of the sweep:\
            [lindex $currents 0] to [lindex $currents end]"
    }
    set logCurrent [lmap current $currents {expr {log($current)}}]
    return [gmid::interpolate $logCurrent [lrange $sweep $first end] [expr {log($target)}]]
}

# Each sample's Vgs shift at the levels is fitted as shift = dVT - (ID/gm) dBeta,
# with dBeta the relative current factor error. Levels are pairs of gm/ID and
# drain current; samples are pairs of sweep and current lists. Returns the
# sigma of one device and the pair coefficients in mV um and % um.
proc build::figures {samples levels width length} {
    if {[llength $samples] < 3} {
        error "[llength $samples] samples are too few"
    }
    if {[llength $levels] < 2} {
        error "at least two levels are needed to part threshold and current factor"
    }
    set shifts {}
    foreach sample $samples {
        lassign $sample sweep currents
        lappend shifts [lmap level $levels {vgs_at $sweep $currents [lindex $level 1]}]
    }

    set inverse [lmap level $levels {expr {1.0 / [lindex $level 0]}}]
    set thresholds {}
    set factors {}
    foreach shift $shifts {
        lassign [math::statistics::linear-model $inverse $shift 1] intercept slope
        lappend thresholds $intercept
        lappend factors [expr {-$slope}]
    }
    set sigmaThreshold [math::statistics::stdev $thresholds]
    set sigmaFactor [math::statistics::stdev $factors]
    set root [expr {sqrt(2.0 * $width * $length)}]
    return [dict create \
        sigma_vt_mv [expr {1e3 * $sigmaThreshold}] \
        avt_mv_um [expr {1e3 * $sigmaThreshold * $root}] \
        sigma_beta_pct [expr {100 * $sigmaFactor}] \
        abeta_pct_um [expr {100 * $sigmaFactor * $root}]]
}

proc build::mismatch {runs tables} {
    variable sampleDevices
    variable seeds
    variable mismatchLevels
    set gmid::folder $tables
    set rows {}
    dict for {deckName device} $sampleDevices {
        lassign $device type length size
        set levels [lmap level $mismatchLevels {
            list $level [expr {[dict get [gmid::point $type $length tt gm_id $level] id_per_um] * $size}]
        }]
        set samples {}
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set path [file join $runs $seed sample.txt]
            set columns [read_columns $path]
            lappend samples [list [column $columns v-sweep $path] [column $columns id_$deckName $path]]
        }
        set figures [figures $samples $levels $size $length]
        lappend rows [list ${type}_01v8 $length $size $seeds {*}[dict values $figures]]
    }

    set channel [open [file join $tables mismatch.csv] w]
    puts $channel "# generated by gmid/build.tcl from gmid/mismatch.sp (ngspice, sky130A section tt_mm, 27 C, seeds 1 to $seeds)"
    puts $channel "# Vgs shifts at gm/ID of [join $mismatchLevels {, }] (tt table) fitted as dVT - (ID/gm) dBeta"
    puts $channel "# sigma of one device; avt and abeta are the pair coefficients, sigma of a difference times sqrt(W L)"
    puts $channel "device,length_um,width_um,samples,sigma_vt_mv,avt_mv_um,sigma_beta_pct,abeta_pct_um"
    foreach row $rows {
        lassign $row type length size count sigmaThreshold threshold sigmaFactor factor
        puts $channel [format "%s,%g,%g,%d,%.4g,%.4g,%.4g,%.4g" \
            $type $length $size $count $sigmaThreshold $threshold $sigmaFactor $factor]
    }
    close $channel
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh build.tcl corners | corner NAME TABLES RUN | sample SEED RUN | mismatch RUNS TABLES"
    try {
        switch -- [lindex $argv 0] {
            corners {
                puts [join [lmap corner [gmid::corners $build::limits] {dict get $corner name}]]
            }
            corner {
                if {[llength $argv] != 4} { error $usage }
                build::corner {*}[lrange $argv 1 end]
            }
            sample {
                if {[llength $argv] != 3} { error $usage }
                build::sample {*}[lrange $argv 1 end]
            }
            mismatch {
                if {[llength $argv] != 3} { error $usage }
                build::mismatch {*}[lrange $argv 1 end]
            }
            default {
                error $usage
            }
        }
    } on error message {
        puts stderr $message
        exit 1
    }
}
