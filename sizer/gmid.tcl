package require csv
package require math::interpolate
package provide gmid 1.0

namespace eval gmid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root gmid tables]
    variable cache {}
    variable columns {vgs id_per_um gm_id gm_gds ft cgg_per_um}
    variable noiseColumns {vgs id_per_um sid_1k_per_um sid_1meg_per_um}
    variable mismatchColumns {device length_um width_um samples sigma_vt_mv avt_mv_um sigma_beta_pct abeta_pct_um}
    variable bodyBiases {nfet {0 0.2} pfet {0}}
    variable drainVoltages {0.9 0.2}   ;# |Vds| (V), tables at 0.2 V have Vsb = 0
}
source [file join $gmid::root layout unit_cells.tcl]

# NAMES
proc gmid::body_bias {device vsb} {
    variable bodyBiases
    unit_cells::check_device $device
    if {![string is double -strict $vsb]} {
        error "body bias '$vsb' is not a number"
    }
    foreach allowed [dict get $bodyBiases $device] {
        if {abs($vsb - $allowed) < 1e-9} {
            return $allowed
        }
    }
    error "no $device table at Vsb = $vsb V: use one of [join [dict get $bodyBiases $device] {, }] (V)"
}

proc gmid::drain_voltage {vds} {
    variable drainVoltages
    if {![string is double -strict $vds]} {
        error "drain voltage '$vds' is not a number"
    }
    foreach allowed $drainVoltages {
        if {abs($vds - $allowed) < 1e-9} {
            return $allowed
        }
    }
    error "no table at |Vds| = $vds V: use one of [join $drainVoltages {, }] (V)"
}

proc gmid::stem {device length corner vsb {vds 0.9}} {
    set vsb [body_bias $device $vsb]
    set vds [drain_voltage $vds]
    if {$vsb != 0 && $vds != 0.9} {
        error "no $device table at Vsb = $vsb V and |Vds| = $vds V: the tables at |Vds| = $vds V have Vsb = 0"
    }
    set name [string map {unit_ {}} [unit_cells::cell_name $device $length]]
    set name [string map {nfet_ nfet_01v8_ pfet_ pfet_01v8_} $name]
    if {$vsb != 0} {
        append name _vsb[string map {. p} [format %.1f $vsb]]
    }
    if {$vds != 0.9} {
        append name _vds[string map {. p} [format %.1f $vds]]
    }
    return ${name}_$corner
}

proc gmid::describe {device length corner vsb {vds 0.9}} {
    set text "${device}_01v8 L = [unit_cells::check_length $length] um"
    if {$vsb != 0} {
        append text ", Vsb = $vsb V"
    }
    if {$vds != 0.9} {
        append text ", |Vds| = $vds V"
    }
    return "$text at $corner"
}

# READING
# A plain decimal number, as ngspice and the tables write them.
proc gmid::finite {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && abs($text) < 1e300}]
}

proc gmid::read_lines {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# wrdata with one scale and vector names: the header's names and the rows of
# numbers. Blank lines at the end are dropped, and any other line must hold a
# number under every name.
proc gmid::read_wrdata {path} {
    set lines [read_lines $path "ngspice output"]
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "line $number of $path has [llength $fields] fields, not [llength $header]"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "line $number of $path: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    return [list $header $rows]
}

# Returns a dict of column name to list of values. Columns named in text may
# hold any word; every other field must be a finite number.
proc gmid::read_table {path wanted {text {}}} {
    set lines [read_lines $path table]

    set header {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set fields [csv::split $line]
        if {![llength $header]} {
            set header $fields
            foreach column $wanted {
                if {$column ni $header} {
                    error "no column $column in $path"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "line $number of $path has [llength $fields] fields, not [llength $header]"
        }
        foreach column $header field $fields {
            if {$column ni $text && ![finite $field]} {
                error "line $number of $path: '$field' in column $column is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows, too few for a table"
    }

    set table {}
    foreach column $wanted {
        set index [lsearch -exact $header $column]
        dict set table $column [lmap row $rows {lindex $row $index}]
    }
    return $table
}

proc gmid::check_rising {path table column {first 0}} {
    set last {}
    foreach value [lrange [dict get $table $column] $first end] {
        if {$last ne "" && $value <= $last} {
            error "$column in $path does not rise steadily: $value after $last"
        }
        set last $value
    }
}

proc gmid::load {path wanted} {
    variable cache
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    set table [read_table $path $wanted]
    check_rising $path $table vgs
    foreach current [dict get $table id_per_um] {
        if {$current <= 0} {
            error "id_per_um in $path is not positive: $current"
        }
    }
    dict set cache $path $table
    return $table
}

proc gmid::table {device length corner {vsb 0} {vds 0.9}} {
    variable folder
    variable columns
    set path [file join $folder [stem $device $length $corner $vsb $vds].csv]
    set table [load $path $columns]

    # Lookups read only the rows from the peak of gm/ID up. Below it the drain
    # current is junction leakage, flat to six digits, and on the branch the
    # current must rise steadily.
    set values [dict get $table gm_id]
    set peak [lsearch -exact $values [tcl::mathfunc::max {*}$values]]
    check_rising $path $table id_per_um $peak
    dict set table peak $peak
    dict set table path $path
    return $table
}

# INTERPOLATION
# Index of the first value of the run at the end of a list that rises steadily.
proc gmid::rising_tail {values} {
    set first [expr {[llength $values] - 1}]
    while {$first > 0 && [lindex $values $first-1] < [lindex $values $first]} {
        incr first -1
    }
    return $first
}

# Both lists rise. A point outside them is the caller's error, checked before.
proc gmid::interpolate {xs ys x} {
    set pairs {}
    foreach xValue $xs yValue $ys {
        lappend pairs $xValue $yValue
    }
    return [math::interpolate::interp-linear $pairs $x]
}

proc gmid::at_vgs {table vgs} {
    variable columns
    set result [dict create vgs $vgs]
    set logCurrent [lmap value [dict get $table id_per_um] {expr {log($value)}}]
    dict set result id_per_um [expr {exp([interpolate [dict get $table vgs] $logCurrent $vgs])}]
    foreach column [lrange $columns 2 end] {
        dict set result $column [interpolate [dict get $table vgs] [dict get $table $column] $vgs]
    }
    return $result
}

proc gmid::check_value {quantity value} {
    if {![finite $value]} {
        error "$quantity '$value' is not a number"
    }
}

# LOOKUPS
# quantity is gm_id (1/V) or id_per_um (A/um). Returns a dict of every column
# at that point: vgs (|Vgs| for pfet, V), id_per_um (A/um), gm_id (1/V),
# gm_gds, ft (Hz) and cgg_per_um (F/um).
proc gmid::point {device length corner quantity value {vsb 0} {vds 0.9}} {
    check_value $quantity $value
    set table [table $device $length $corner $vsb $vds]
    set where [describe $device $length $corner $vsb $vds]
    switch -- $quantity {
        gm_id {
            set peak [dict get $table peak]
            set branch [lrange [dict get $table gm_id] $peak end]
            set voltages [lrange [dict get $table vgs] $peak end]
            set lowest [tcl::mathfunc::min {*}$branch]
            set highest [lindex $branch 0]
            if {$value < $lowest || $value > $highest} {
                error "gm/ID $value is outside the table of $where: $lowest to $highest"
            }

            # The pfet model has a shoulder near threshold where gm/ID rises
            # again by a few percent, so a value can occur more than once.
            # The highest Vgs that gives it is taken, the smallest device.
            for {set index [expr {[llength $branch] - 1}]} {$index > 0} {incr index -1} {
                set above [lindex $branch $index]
                set below [lindex $branch $index-1]
                if {$above <= $value && $value <= $below} {
                    break
                }
            }
            set vgs [interpolate [list $above $below] \
                [list [lindex $voltages $index] [lindex $voltages $index-1]] $value]
        }
        id_per_um {
            set peak [dict get $table peak]
            set currents [lrange [dict get $table id_per_um] $peak end]
            set lowest [lindex $currents 0]
            set highest [lindex $currents end]
            if {$value < $lowest || $value > $highest} {
                error "id per um $value is outside the table of $where: $lowest to $highest"
            }
            set logCurrent [lmap current $currents {expr {log($current)}}]
            set vgs [interpolate $logCurrent [lrange [dict get $table vgs] $peak end] [expr {log($value)}]]
        }
        default {
            error "unknown quantity '$quantity': use gm_id or id_per_um"
        }
    }
    return [at_vgs $table $vgs]
}

proc gmid::range {device length corner {vsb 0} {vds 0.9}} {
    set table [table $device $length $corner $vsb $vds]
    set peak [dict get $table peak]
    set branch [lrange [dict get $table gm_id] $peak end]
    return [dict create \
        gm_id [list [lindex $branch end] [lindex $branch 0]] \
        id_per_um [list [lindex [dict get $table id_per_um] $peak] [lindex [dict get $table id_per_um] end]]]
}

# Drain current noise densities in A^2/Hz per um of width at 1 kHz and 1 MHz,
# interpolated on a log-log scale against the drain current, over the rows at
# the top of the table where the current rises steadily.
proc gmid::noise {device length corner idPerUm {vsb 0}} {
    variable folder
    variable noiseColumns
    check_value "id per um" $idPerUm
    set path [file join $folder [stem $device $length $corner $vsb]_noise.csv]
    set table [load $path $noiseColumns]
    set currents [dict get $table id_per_um]
    set first [rising_tail $currents]
    set currents [lrange $currents $first end]
    set lowest [lindex $currents 0]
    set highest [lindex $currents end]
    if {$idPerUm < $lowest || $idPerUm > $highest} {
        error "id per um $idPerUm is outside the noise table of [describe $device $length $corner $vsb]: $lowest to $highest"
    }
    set logCurrent [lmap current $currents {expr {log($current)}}]
    set result [dict create id_per_um $idPerUm]
    foreach column {sid_1k_per_um sid_1meg_per_um} {
        set logDensity {}
        foreach density [lrange [dict get $table $column] $first end] {
            if {$density <= 0} {
                error "$column in $path is not positive: $density"
            }
            lappend logDensity [expr {log($density)}]
        }
        dict set result $column [expr {exp([interpolate $logCurrent $logDensity [expr {log($idPerUm)}]])}]
    }
    return $result
}

# Pelgrom figures of one device size: sigma of one device's threshold and
# current factor, and the pair coefficients (sigma of a difference times
# sqrt(W L)).
proc gmid::mismatch {device length {width 4}} {
    variable folder
    variable mismatchColumns
    set length [unit_cells::check_length $length]
    set path [file join $folder mismatch.csv]
    set table [read_table $path $mismatchColumns device]
    set found {}
    set index 0
    foreach name [dict get $table device] size [dict get $table length_um] across [dict get $table width_um] {
        if {$name eq "${device}_01v8" && abs($size - $length) < 1e-9 && abs($across - $width) < 1e-9} {
            foreach column [lrange $mismatchColumns 3 end] {
                dict set found $column [lindex [dict get $table $column] $index]
            }
        }
        incr index
    }
    if {![dict size $found]} {
        error "no mismatch figures of ${device}_01v8 W = $width um L = $length um in $path"
    }
    return $found
}

# LIMITS FILE
# Reads every [[header]] table of a limits file into a list of dicts. A value
# is a quoted string, a plain number, true or false, or a list of quoted
# strings in brackets. Any other line of such a table fails, and so does a
# table that lacks one of the keys named in needed.
proc gmid::tables {path header needed} {
    set lines [read_lines $path "limits file"]

    set tables {}
    set inside 0
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                foreach key $needed {
                    if {![dict exists $table $key]} {
                        error "a $header in $path ending at line $number has no $key"
                    }
                }
                lappend tables $table
            }
            set inside [expr {$line eq "\[\[$header\]\]"}]
            set table {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set table $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value]
                && ([finite $value] || $value in {true false})} {
            dict set table $key $value
        } elseif {[regexp {^(\w+)\s*=\s*\[\s*("[^"]*"(\s*,\s*"[^"]*")*)\s*\]$} $line -> key items]} {
            dict set table $key [regexp -all -inline {[^",\s][^"]*} $items]
        } else {
            error "line $number of $path is not read: $line"
        }
    }
    if {![llength $tables]} {
        error "no ${header}s in $path"
    }
    return $tables
}

# The [[corner]] tables, each with name, process, vdd and temp.
proc gmid::corners {path} {
    return [tables $path corner {name process vdd temp}]
}

# WORST CORNER
# values is a dict of corner to number. Returns the corner and its value; of
# equal values the first one given is kept.
proc gmid::pick {values greater} {
    if {[llength $values] % 2} {
        error "values are not corner and number pairs: $values"
    }
    if {![dict size $values]} {
        error "no values to choose from"
    }
    set best {}
    dict for {corner value} $values {
        if {![finite $value]} {
            error "value of $corner is not a number: '$value'"
        }
        if {![llength $best]
                || ($greater && $value > [lindex $best 1])
                || (!$greater && $value < [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}

proc gmid::least {values} {
    return [pick $values 0]
}

proc gmid::greatest {values} {
    return [pick $values 1]
}

# One column of a lookup at every corner, as a dict of corner to value.
proc gmid::across {device length corners quantity value column {vsb 0} {vds 0.9}} {
    set result {}
    foreach corner $corners {
        dict set result $corner [dict get [point $device $length $corner $quantity $value $vsb $vds] $column]
    }
    return $result
}

# REGENERATED TABLES
# Holds every table of one corner in a fresh folder to the committed one, each
# number within a relative tolerance. Returns the differences found.
proc gmid::compare {committed fresh corner tolerance} {
    set found {}
    set names [lsort [glob -nocomplain -tails -directory $committed *_$corner.csv *_${corner}_noise.csv]]
    if {![llength $names]} {
        return [list "no committed tables of $corner in $committed"]
    }
    foreach name $names {
        set fields {}
        foreach folder [list $committed $fresh] {
            set path [file join $folder $name]
            if {![file readable $path]} {
                lappend found "no table $name in $folder"
                break
            }
            set channel [open $path]
            lappend fields [lmap line [split [string trim [read $channel]] \n] {
                if {[string match #* $line]} continue
                csv::split $line
            }]
            close $channel
        }
        if {[llength $fields] < 2} {
            continue
        }
        lassign $fields old new
        if {[llength $old] != [llength $new] || [lindex $old 0] ne [lindex $new 0]} {
            lappend found "$name: header or row count differs"
            continue
        }
        set row 0
        foreach oldRow [lrange $old 1 end] newRow [lrange $new 1 end] {
            incr row
            if {[llength $oldRow] != [llength $newRow]} {
                lappend found "$name row $row: field count differs"
                continue
            }
            foreach a $oldRow b $newRow column [lindex $old 0] {
                if {![finite $a] || ![finite $b]} {
                    lappend found "$name row $row $column: '$a' against '$b' is not a pair of numbers"
                } elseif {abs($a - $b) > $tolerance * max(abs($a), abs($b))} {
                    lappend found "$name row $row $column: $b against $a"
                }
            }
        }
    }
    return $found
}
