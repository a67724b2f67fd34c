package require passives
package require worst
package provide sizer 1.0

namespace eval sizer {
    variable usage "usage: tclsh sizer/size.tcl -fo HZ -q Q -type a-m -out DIR"
    variable options {-fo -q -type -out}

    # Figures of the locked rows that the passives alone predict, each with
    # its key in the corner table and its scale.
    variable predicted {
        ac.fo_khz {fo_flat 1e-3} ac.q {q_flat 1.0}
        rt.fo_khz {fo 1e-3} rt.q {q 1.0}
    }

    # Exit statuses
    variable written 0
    variable refused 1
    variable unmet 2
}

# OPTIONS
# Returns a dict of option to value, or fails with the reason of the refusal.
proc sizer::options {arguments} {
    variable options
    if {[llength $arguments] % 2} {
        error "options come in pairs of name and value: $arguments"
    }
    set given {}
    foreach {name value} $arguments {
        if {$name ni $options} {
            error "unknown option $name"
        }
        if {[dict exists $given $name]} {
            error "option $name is given twice"
        }
        dict set given $name $value
    }
    foreach name $options {
        if {![dict exists $given $name]} {
            error "option $name is missing"
        }
    }
    if {![gmid::finite [dict get $given -fo]]} {
        error "fo is not a number: '[dict get $given -fo]'"
    }
    if {![gmid::finite [dict get $given -q]]} {
        error "Q is not a number: '[dict get $given -q]'"
    }
    set out [dict get $given -out]
    if {$out eq "" || ([file exists $out] && ![file isdirectory $out])} {
        error "-out must name a folder: '$out'"
    }
    return $given
}

# ROWS
# The locked rows are the type (e) block's. They hold a design whose request
# lies inside the fo and q rows, and other requests are compared with
# themselves alone.
proc sizer::applies {rows type fo q} {
    set foRow [worst::row $rows fo]
    set qRow [worst::row $rows q]
    return [expr {$type eq "e"
        && $fo / 1e3 >= [dict get $foRow min] && $fo / 1e3 <= [dict get $foRow max]
        && $q >= [dict get $qRow min] && $q <= [dict get $qRow max]}]
}

# Every row whose figure the passives predict, judged over its corners (the
# locked corners unless the row names its own).
proc sizer::judge_rows {rows corners locked} {
    variable predicted
    set results {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {![dict exists $predicted $figure]} {
            continue
        }
        lassign [dict get $predicted $figure] key scale
        set values {}
        dict for {name figures} $corners {
            dict set values $name [expr {[dict get $figures $key] * $scale}]
        }
        set judged $locked
        if {[dict exists $row corners]} {
            set judged [dict get $row corners]
        }
        set result [worst::judge $row $values $judged]
        dict set result binding [expr {![dict exists $row stretch] || [dict get $row stretch] ne "true"}]
        dict set result judged [llength $judged]
        dict set results [dict get $row name] $result
    }
    return $results
}

proc sizer::unmet_rows {results} {
    set unmet {}
    dict for {name result} $results {
        if {[dict get $result binding] && [llength [dict get $result outside]]} {
            dict set unmet $name [dict get $result value]
        }
    }
    return $unmet
}

# DESIGN
# The first candidate that meets every binding row the passives predict, or
# else the first one with its unmet rows. Returns the design dict.
proc sizer::design {type fo q candidates limits} {
    set rows [worst::rows $limits]
    set lockedCorners [gmid::corners $limits]
    set locked [lmap corner $lockedCorners {dict get $corner name}]
    set applies [applies $rows $type $fo $q]

    set allCorners [concat $lockedCorners [passives::extra_corners]]
    set chosen {}
    foreach candidate $candidates {
        set corners [passives::over_corners [lindex $candidate 0] $allCorners]
        set results {}
        if {$applies} {
            set results [judge_rows $rows $corners $locked]
        }
        set unmet [unmet_rows $results]
        if {![llength $chosen] || ![dict size $unmet]} {
            set chosen [list $candidate $corners $results $unmet]
        }
        if {![dict size $unmet]} {
            break
        }
    }
    lassign $chosen candidate corners results unmet
    lassign $candidate passives foSized qSized

    set signals [dict get [biquad::type $type] signals]
    set grounds {}
    foreach input $biquad::inputs {
        if {$input ni $signals} {
            lappend grounds $input
        }
    }
    dict for {part value} [passives::values $passives tt 27.0] {
        dict set passives $part [expr {[string match R* $part] ? "ohm" : "farad"}] $value
    }
    set bodies {}
    foreach part {R1 R2} {
        set length [expr {[dict get $passives $part units] * [dict get $passives::units R l]
            + [dict get $passives $part trim]}]
        lappend bodies [expr {$length * [dict get $passives::units R w]}]
    }
    lassign [passives::trim_range] shortest longest

    return [dict create \
        type $type \
        request [dict create fo $fo q $q] \
        inputs [dict create signal $signals ground $grounds] \
        units [dict create \
            R [dict merge [dict get $passives::units R] [dict create ohm [passives::unit_resistance]]] \
            C [dict merge [dict get $passives::units C] [dict create farad [passives::unit_capacitance]]] \
            trim [dict create w [dict get $passives::units R w] grid [dict get $passives::trim grid] \
                shortest $shortest longest $longest]] \
        passives $passives \
        sized [dict create fo $foSized q $qSized] \
        matching [dict create r1_r2_sigma_pct [expr {100 * [passives::ratio_sigma {*}$bodies]}]] \
        locked $locked \
        predicted $corners \
        applies $applies \
        rows $results \
        unmet $unmet]
}

# design.tcl is written beside and then renamed, so that a failed write
# leaves no half file.
proc sizer::write {design folder generator} {
    file mkdir $folder
    set path [file join $folder design.tcl]
    set channel [open $path.part w]
    try {
        puts $channel [list generator $generator]
        dict for {key value} $design {
            puts $channel [list $key $value]
        }
    } on error {message options} {
        close $channel
        file delete $path.part
        return -options $options $message
    }
    close $channel
    file rename -force $path.part $path
    return $path
}

# REPORT
proc sizer::corner_text {corners all} {
    if {[llength $corners] > 1 && [llength $corners] == [llength $all]} {
        return "every corner"
    }
    return [join $corners {, }]
}

proc sizer::report {design rows channel} {
    set passives [dict get $design passives]
    set corners [dict get $design predicted]
    set locked [dict get $design locked]
    set foSized [dict get $design sized fo]
    set qSized [dict get $design sized q]
    set foRequest [dict get $design request fo]
    set qRequest [dict get $design request q]

    puts $channel [format "type (%s), inputs %s, ground %s" [dict get $design type] \
        [join [dict get $design inputs signal] {, }] [join [dict get $design inputs ground] {, }]]
    foreach part {R1 R2} {
        set text [format "%s %3d units" $part [dict get $passives $part units]]
        if {[dict get $passives $part trim] != 0} {
            append text [format " and a %.3f um segment" [dict get $passives $part trim]]
        }
        puts $channel [format "%-38s %9.3f kOhm" $text [expr {[dict get $passives $part ohm] / 1e3}]]
    }
    foreach part {C1 C2} {
        puts $channel [format "%-38s %9.3f pF" [format "%s %3d units" $part [dict get $passives $part units]] \
            [expr {[dict get $passives $part farad] * 1e12}]]
    }
    puts $channel [format "fo %.3f kHz (%+.3f %% of the request) and Q %.4f (%+.3f %%) at tt and 27 C" \
        [expr {$foSized / 1e3}] [expr {100 * ($foSized / $foRequest - 1)}] \
        $qSized [expr {100 * ($qSized / $qRequest - 1)}]]
    puts $channel [format "R1 to R2 mismatch %.3f %% sigma" [dict get $design matching r1_r2_sigma_pct]]
    puts $channel ""

    puts $channel [format "%-8s %-4s %5s %9s %9s %7s %7s %9s %8s %7s %11s" \
        corner kit temp "R1 kOhm" "R2 kOhm" "C1 pF" "C2 pF" "fo kHz" "drift %" Q "flat fo kHz"]
    dict for {name figures} $corners {
        set fo [dict get $figures fo]
        puts $channel [format "%-8s %-4s %5s %9.3f %9.3f %7.3f %7.3f %9.2f %+8.2f %7.4f %11.2f" \
            $name [dict get $figures kit] [dict get $figures temp] \
            [expr {[dict get $figures R1] / 1e3}] [expr {[dict get $figures R2] / 1e3}] \
            [expr {[dict get $figures C1] * 1e12}] [expr {[dict get $figures C2] * 1e12}] \
            [expr {$fo / 1e3}] [expr {100 * ($fo / $foSized - 1)}] [dict get $figures q] \
            [expr {[dict get $figures fo_flat] / 1e3}]]
    }
    puts $channel "fo takes R(T) of the card's res_xhigh_po body, flat fo the body as ngspice runs it."
    puts $channel "ll_hot, ll, hl, lh and hh are outside the locked corners."
    puts $channel ""

    foreach {key target unit scale} [list fo $foRequest " kHz" 1e-3 q $qRequest "" 1.0] {
        set values {}
        dict for {name figures} $corners {
            dict set values $name [dict get $figures $key]
        }
        set found [worst::pick $values [dict keys $corners] [list farthest $target]]
        set value [dict get $found value]
        puts $channel [format "worst %s: %.5g%s at %s, %+.2f %% from the request" [string map {q Q} $key] \
            [expr {$value * $scale}] $unit [corner_text [dict get $found corners] [dict keys $corners]] \
            [expr {100 * ($value / $target - 1)}]]
    }
    if {![dict get $design applies]} {
        puts $channel "The locked rows hold type (e) inside the fo and q rows, so this request is held to itself alone."
        return
    }
    dict for {name result} [dict get $design rows] {
        set row [worst::row $rows $name]
        set band [list]
        lappend band [expr {[dict exists $row min] ? [dict get $row min] : "-"}]
        lappend band [expr {[dict exists $row max] ? [dict get $row max] : "-"}]
        set outside [dict get $result outside]
        set verdict met
        if {[llength $outside]} {
            set verdict "outside at [llength $outside] of [dict get $result judged] corners"
        }
        puts $channel [format "row %-15s %-8s %s to %s: worst %.5g at %s, %s" $name \
            [expr {[dict get $result binding] ? "binding" : "stretch"}] {*}$band \
            [dict get $result value] [corner_text [dict get $result corners] $locked] $verdict]
    }
    puts $channel "The other rows need the DVCC, which is not sized yet."
}

# COMMAND
# Returns the exit status. A refusal writes nothing.
proc sizer::main {arguments limits {channel stdout}} {
    variable usage
    variable written
    variable refused
    variable unmet
    if {[catch {
        set given [options $arguments]
        set type [dict get $given -type]
        set fo [dict get $given -fo]
        set q [dict get $given -q]
        set candidates [passives::candidates $type $fo $q]
    } message]} {
        puts stderr "refused: $message"
        puts stderr $usage
        return $refused
    }
    set design [design $type $fo $q $candidates $limits]
    set path [write $design [dict get $given -out] "tclsh sizer/size.tcl $arguments"]
    report $design [worst::rows $limits] $channel
    puts $channel "design written to $path"
    if {[dict size [dict get $design unmet]]} {
        dict for {name value} [dict get $design unmet] {
            puts $channel [format "unmet binding row %s: %.5g" $name $value]
        }
        return $unmet
    }
    return $written
}
