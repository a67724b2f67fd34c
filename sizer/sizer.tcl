package require passives
package require worst
package require dvcc
package require reference
package require emitter
package require tcl::chan::memchan
package provide sizer 1.0

namespace eval sizer {
    variable usage "usage: tclsh sizer/size.tcl -fo HZ -q Q -type a-m -out DIR"
    variable options {-fo -q -type -out}

    # Figures of the locked rows that the sizer predicts, each with its key
    # in the corner table and its scale. The DVCC's keys are there only where
    # it was sized.
    variable predicted {
        ac.fo_khz {fo_flat 1e-3} ac.q {q_flat 1.0}
        rt.fo_khz {fo 1e-3} rt.q {q 1.0}
        ac.notch_db {notch_flat 1.0} rt.notch_db {notch 1.0}
        supply.idd_ua {current_flat 1e6} rt.idd_ua {current 1e6}
        noise.vn_lp_uvrms {noise 1e6}
    }

    # The sizer's own rules for the DVCC: the judged figure that each names,
    # its scale and what the figure is
    variable own {
        x_port {worst_zx_pct 1 "|Zx(fo)| over R2 in %, worst corner"}
        margin {least_margin 1 "phase margin of the X loop in degrees, least corner"}
        headroom {least_headroom 1 "saturation headroom in V, least device and corner"}
        class_a {least_class_a 1e6 "standing current of the output stages at the signal's peak in uA, least corner"}
        current {held_current 1e6 "current from vdd in uA, worst corner, with the reference's leg current at three sigma"}
    }

    # The same for the reference
    variable ownReference {
        reference_sigma {1e2 "sigma of the reference's leg current in %"}
        reference_startup {1e9 "bound on the start-up leg's current once running in nA, worst corner"}
        reference_pull_down {1 "pull-down over the start-up pull-up's bound, least corner"}
        reference_current {1e6 "current from vdd through the sized reference in uA, worst corner"}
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
        return -code error -errorcode {SIZER REFUSED} "options come in pairs of name and value: $arguments"
    }
    set given {}
    foreach {name value} $arguments {
        if {$name ni $options} {
            return -code error -errorcode {SIZER REFUSED} "unknown option $name"
        }
        if {[dict exists $given $name]} {
            return -code error -errorcode {SIZER REFUSED} "option $name is given twice"
        }
        dict set given $name $value
    }
    foreach name $options {
        if {![dict exists $given $name]} {
            return -code error -errorcode {SIZER REFUSED} "option $name is missing"
        }
    }
    if {![gmid::finite [dict get $given -fo]]} {
        return -code error -errorcode {SIZER REFUSED} "fo is not a number: '[dict get $given -fo]'"
    }
    if {![gmid::finite [dict get $given -q]]} {
        return -code error -errorcode {SIZER REFUSED} "Q is not a number: '[dict get $given -q]'"
    }
    set out [dict get $given -out]
    if {$out eq "" || ([file exists $out] && ![file isdirectory $out])} {
        return -code error -errorcode {SIZER REFUSED} "-out must name a folder: '$out'"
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
        set judged $locked
        if {[dict exists $row corners]} {
            set judged [dict get $row corners]
        }
        # a mismatch row is predicted at tt from the random part at three sigma
        if {[dict exists $row samples]} {
            set key notch_mc
            set judged tt
        }
        set values {}
        dict for {name figures} $corners {
            if {[dict exists $figures $key]} {
                dict set values $name [expr {[dict get $figures $key] * $scale}]
            }
        }
        if {[llength [lmap name $judged {expr {[dict exists $values $name] ? $name : [continue]}}]] < [llength $judged]} {
            continue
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

    # The DVCC is sized for the type (e) block. Its cancellation moves R2,
    # so the passives are predicted again with it.
    set section {}
    set referenceSection {}
    set chosenFigures [dict create fo $foSized q $qSized rows $results unmet $unmet]
    if {$type eq "e"} {
        set table {}
        foreach corner $allCorners {
            set name [dict get $corner name]
            dict set table $name [dict merge $corner [dict create locked [expr {$name in $locked}]]]
        }
        set found [dvcc::search $passives $table]
        set passives [dict get $found passives]
        set pair [biquad::pair [biquad::design [passives::values $passives tt 27.0]]]
        set foSized [dict get $pair fo]
        set qSized [dict get $pair q]
        set corners [passives::over_corners $passives $allCorners]
        dict for {name figures} $corners {
            foreach key {fo q fo_flat q_flat} {
                dict set corners $name ideal_$key [dict get $figures $key]
            }
        }
        set judged [dict get $found judged]
        dict for {name figures} [dict get $judged figures] {
            foreach {key mode figure} {
                fo rt fo q rt q notch rt notch current rt current zx_pct rt zx_pct
                x_error_pct rt x_error_pct margin rt margin
                fo_flat flat fo q_flat flat q notch_flat flat notch current_flat flat current
            } {
                dict set corners $name $key [dict get $figures $mode $figure]
            }
            dict set corners $name noise [dict get $judged noise $name rms]
        }
        dict set corners tt notch_mc [dict get $judged notch_mc]
        set section [dvcc_section $found]

        # The block's current follows the sized reference's own leg current
        set referenceSection [reference_section [dict get $found sizing] $fo $table \
            [dict get $judged figures tt rt current]]
        dict for {name figures} [dict get $referenceSection figures] {
            dict set corners $name current [dict get $referenceSection block $name rt]
            dict set corners $name current_flat [dict get $referenceSection block $name flat]
        }
        set results {}
        if {$applies} {
            set results [judge_rows $rows $corners $locked]
        }
        set unmet [dict merge [unmet_rows $results] [own_unmet $judged] \
            [reference_unmet [dict get $referenceSection misses]]]
    }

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
        matching [dict create r1_r2_sigma_pct [expr {100 * [passives::matching $passives]}]] \
        locked $locked \
        predicted $corners \
        applies $applies \
        rows $results \
        unmet $unmet \
        chosen $chosenFigures \
        dvcc $section \
        reference $referenceSection]
}

# REFERENCE SECTION
# The reference sized for the DVCC's bias legs, its leg current at every
# corner, and the block's current there: the current at tt and 27 C scaled by
# the reference's own ratio, with R(T) and flat.
proc sizer::reference_section {sizing fo corners typicalCurrent} {
    set design [dvcc::reference $sizing $fo]
    set figures [reference::judge $design $corners]
    set block {}
    dict for {name figure} $figures {
        foreach mode {rt flat} {
            dict set block $name $mode [expr {[dict get $figure $mode ratio] * $typicalCurrent}]
        }
    }
    set worst {}
    dict for {name modes} $block {
        dict set worst $name [dict get $modes rt]
    }
    return [dict create design $design figures $figures block $block \
        misses [reference::misses $design $figures $worst]]
}

proc sizer::reference_unmet {misses} {
    variable ownReference
    set unmet {}
    dict for {name value} $misses {
        set key reference_$name
        dict set unmet $key [expr {$value * [lindex [dict get $ownReference $key] 0]}]
    }
    return $unmet
}

# The sizer's own rules that the DVCC misses, each with its figure.
proc sizer::own_unmet {judged} {
    variable own
    set unmet {}
    foreach name [dict get $judged misses] {
        if {![dict exists $own $name]} {
            continue
        }
        lassign [dict get $own $name] key scale
        set value [dict get $judged $key]
        # the least headroom comes with its corner and device
        if {$key eq "least_headroom"} {
            set value [lindex $value 2]
        }
        dict set unmet $name [expr {$value * $scale}]
    }
    return $unmet
}

# DVCC SECTION
proc sizer::dvcc_section {found} {
    set sizing [dict get $found sizing]
    set judged [dict get $found judged]
    set typical [dict get $judged figures tt rt]
    return [dict create \
        sizing $sizing \
        devices [dvcc::devices $sizing] \
        degeneration [dict create output [dict get $sizing degeneration] sink [dict get $sizing sink_degeneration] \
            ohm [dvcc::chain [dict get $sizing degeneration] {name tt process tt temp 27}]] \
        compensation [dict get $sizing compensation] \
        added [dict create cn3 [dict get $sizing cn3] cn1 [dict get $sizing cn1]] \
        cancellation [dict get $sizing cancellation] \
        bias_lines [dvcc::bias_lines $sizing] \
        budget [dvcc::budget $sizing [dict get $found passives]] \
        random [dict get $judged random] \
        notch_mc [dict get $judged notch_mc] \
        typical [dict create zx [dict get $typical zx] zx_pct [dict get $typical zx_pct] \
            x_error_pct [dict get $typical x_error_pct] \
            crossover [dict get $typical crossover] margin [dict get $typical margin] \
            dvcc_current [dict get $typical dvcc_current] bias_current [dict get $typical bias_current] \
            reference_current [dict get $typical reference_current] current [dict get $typical current] \
            amplifier [dict get $typical amplifier] headroom [dict get $typical headroom] \
            noise [dict get $judged noise tt]] \
        worst [dict create zx_pct [dict get $judged worst_zx_pct] x_error_pct [dict get $judged worst_x_error_pct] \
            margin [dict get $judged least_margin] \
            headroom [dict get $judged least_headroom] current [dict get $judged worst_current]] \
        misses [dict get $judged misses] \
        screened [llength [dict get $found screened]] \
        dropped [dict get $found dropped]]
}

# design.tcl and, for a design with a DVCC, the emitter's files, all
# written at once
proc sizer::write {design folder generator} {
    set text [list [list generator $generator]]
    dict for {key value} $design {
        lappend text [list $key $value]
    }
    set files [list design.tcl [join $text \n]]
    if {[dict size [dict get $design dvcc]]} {
        lappend files {*}[emitter::files $design $generator]
    }
    emitter::write $folder $files

    # files of an earlier type (e) design would stand beside this one
    if {![dict size [dict get $design dvcc]]} {
        foreach name {dvcc.spice bias_reference.spice biquad_passives.spice dvcc_biquad.spice dvcc_biquad_allpass.spice tiles.tcl} {
            file delete [file join $folder $name]
        }
    }
    return [file join $folder design.tcl]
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
    set prefix [expr {[dict size [dict get $design dvcc]] ? "ideal_" : ""}]
    dict for {name figures} $corners {
        set fo [dict get $figures ${prefix}fo]
        puts $channel [format "%-8s %-4s %5s %9.3f %9.3f %7.3f %7.3f %9.2f %+8.2f %7.4f %11.2f" \
            $name [dict get $figures kit] [dict get $figures temp] \
            [expr {[dict get $figures R1] / 1e3}] [expr {[dict get $figures R2] / 1e3}] \
            [expr {[dict get $figures C1] * 1e12}] [expr {[dict get $figures C2] * 1e12}] \
            [expr {$fo / 1e3}] [expr {100 * ($fo / $foSized - 1)}] [dict get $figures ${prefix}q] \
            [expr {[dict get $figures ${prefix}fo_flat] / 1e3}]]
    }
    puts $channel "fo and Q of the passives with the DVCC ideal. fo takes R(T) of the card's res_xhigh_po body, flat fo the body as ngspice runs it."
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
    if {[dict size [dict get $design dvcc]]} {
        puts $channel "The hd3 and tracking rows are not predicted."
    } else {
        puts $channel "The other rows need the DVCC, which is sized for type (e) alone."
    }
}

proc sizer::report_dvcc {design channel} {
    set section [dict get $design dvcc]
    if {![dict size $section]} {
        return
    }
    puts $channel ""
    puts $channel [format "%-11s %-22s %5s %5s %6s %9s %7s" role device w l units "ID uA" gm/ID]
    foreach device [dict get $section devices] {
        puts $channel [format "%-11s %-22s %5g %5g %6d %9.3f %7.2f" [dict get $device role] \
            [dict get $device device] [dict get $device w] [dict get $device l] [dict get $device units] \
            [expr {1e6 * [dict get $device current]}] [dict get $device gm_id]]
    }
    set degeneration [dict get $section degeneration]
    puts $channel [format "degeneration: %d R units at each output device, %d at each sink" \
        [dict get $degeneration output] [dict get $degeneration sink]]
    puts $channel [format "compensation %.0f fF from the amplifier output to vdd, %.0f fF added at X and %.0f fF at Z2" \
        [expr {1e15 * [dict get $section compensation]}] [expr {1e15 * [dict get $section added cn3]}] \
        [expr {1e15 * [dict get $section added cn1]}]]
    set cancellation [dict get $section cancellation]
    puts $channel [format "cancellation at tt: %.1f dB with %.0f fF at X, %.1f dB with %.0f fF at Z2, %s taken" \
        [dict get $cancellation cn3 notch] [expr {1e15 * [dict get $cancellation cn3 added]}] \
        [dict get $cancellation cn1 notch] [expr {1e15 * [dict get $cancellation cn1 added]}] \
        [dict get {cn3 X cn1 Z2} [dict get $cancellation taken]]]
    puts $channel [format "bias legs: %.4g uA into the tail diode and %.4g uA into the sink leg" \
        {*}[lmap value [dict get $section bias_lines] {expr {1e6 * $value}}]]
    set typical [dict get $section typical]
    lassign [dict get $typical zx] real imaginary
    puts $channel [format "at tt and 27 C: Zx(fo) %.0f + j%.0f Ohm (%.2f %% of R2), X-port error 1/(gm R2) %.2f %%, crossover %.2f MHz, margin %.1f degrees" \
        $real $imaginary [dict get $typical zx_pct] [dict get $typical x_error_pct] \
        [expr {[dict get $typical crossover] / 1e6}] [dict get $typical margin]]
    puts $channel [format "current %.2f uA: DVCC %.2f, bias legs %.3f, reference core %.2f" \
        [expr {1e6 * [dict get $typical current]}] [expr {1e6 * [dict get $typical dvcc_current]}] \
        [expr {1e6 * [dict get $typical bias_current]}] [expr {1e6 * [dict get $typical reference_current]}]]
    set random [dict get $section random]
    puts $channel [format "random part (sigma): beta1 %.2f %%, tail ratio %.2f %%, R1 to R2 %.2f %%, e %.2f %%, notch at three sigma %.1f dB" \
        [dict get $random beta1_pct] [dict get $random tail_pct] [dict get $random r1_r2_pct] \
        [dict get $random e_pct] [dict get $section notch_mc]]
    dict for {line value} [dict get $section budget e_pct] {
        puts $channel [format "notch budget %-8s e = %+.3f %+.3fj %%" $line {*}$value]
    }
    set dropped [dict get $section dropped]
    if {[llength $dropped]} {
        puts $channel [format "%d of %d candidates dropped, the first because %s" \
            [llength $dropped] [dict get $section screened] [lindex $dropped 0 1]]
    }
    set worst [dict get $section worst]
    lassign [dict get $worst headroom] corner part headroom
    puts $channel [format "worst corners: Zx %.2f %% of R2, X-port error %.2f %%, margin %.1f degrees, headroom %.3f V (%s at %s), current %.2f uA" \
        [dict get $worst zx_pct] [dict get $worst x_error_pct] [dict get $worst margin] $headroom $part $corner \
        [expr {1e6 * [dict get $worst current]}]]
    puts $channel ""
    puts $channel [format "%-8s %9s %7s %8s %8s %8s %8s %9s %9s" corner "fo kHz" Q "notch dB" "Zx %" "1/gmR %" \
        "margin" "I uA" "noise uV"]
    dict for {name figures} [dict get $design predicted] {
        puts $channel [format "%-8s %9.2f %7.4f %8.1f %8.2f %8.2f %8.1f %9.2f %9.1f" $name \
            [expr {[dict get $figures fo] / 1e3}] [dict get $figures q] [dict get $figures notch] \
            [dict get $figures zx_pct] [dict get $figures x_error_pct] [dict get $figures margin] \
            [expr {1e6 * [dict get $figures current]}] [expr {1e6 * [dict get $figures noise]}]]
    }
    puts $channel "Figures with R(T); Zx at fo and the X-port error 1/(gm R2) as Re(Zx) at 1 kHz, both over R2; currents through the sized reference; noise at the flat body."
}

proc sizer::report_reference {design channel} {
    set section [dict get $design reference]
    if {![dict size $section]} {
        return
    }
    set reference [dict get $section design]
    set resistor [dict get $reference resistor]
    puts $channel ""
    puts $channel [format "reference: K = %d, M1 %d units, M2 %d units, PMOS legs %d units each, all %gx%g um" \
        [dict get $reference ratio] [dict get $reference core_units] \
        [expr {[dict get $reference core_units] * [dict get $reference ratio]}] [dict get $reference leg_units] \
        $reference::unitWidth $reference::length]
    puts $channel [format "Rref %.1f kOhm: %d R units and a %.3f um segment; leg %.3f uA, sigma %.2f %%" \
        [expr {[dict get $resistor ohm] / 1e3}] [dict get $resistor units] [dict get $resistor trim] \
        [expr {1e6 * [dict get $reference leg]}] [expr {100 * [dict get $reference sigma]}]]
    puts $channel [format "lines: tail %d units, sink %d units at %.4g uA each; decoupling %d and %d C units" \
        [dict get $reference tail_units] [dict get $reference sink_units] \
        [expr {1e6 * [dict get $reference unit_current]}] \
        [dict get $reference decoupling tail] [dict get $reference decoupling sink]]
    puts $channel [format "%-8s %9s %9s %9s %9s %9s" corner "leg uA" "flat uA" "block uA" "flat uA" "start nA"]
    dict for {name figures} [dict get $section figures] {
        puts $channel [format "%-8s %9.3f %9.3f %9.2f %9.2f %9.3f" $name \
            [expr {1e6 * [dict get $figures rt leg]}] [expr {1e6 * [dict get $figures flat leg]}] \
            [expr {1e6 * [dict get $section block $name rt]}] [expr {1e6 * [dict get $section block $name flat]}] \
            [expr {1e9 * [dict get $figures startup bound]}]]
    }
    puts $channel "Leg and block currents with R(T) and flat; the start-up figure is a bound from the pfet table."
}

# COMMAND
# Returns the exit status. Every request ends with one line that starts
# with met, unmet, refused or failed. A refusal or a failure writes nothing,
# and a failure names the procedure it came from instead of a trace.
proc sizer::main {arguments limits {channel stdout}} {
    variable own
    variable ownReference
    variable usage
    variable written
    variable refused
    variable unmet
    try {
        set given [options $arguments]
        set type [dict get $given -type]
        set fo [dict get $given -fo]
        set q [dict get $given -q]
        set candidates [passives::candidates $type $fo $q]
    } trap {SIZER REFUSED} message {
        puts stderr $usage
        puts stderr "refused: $message"
        return $refused
    } on error {message options} {
        puts stderr "failed: [failure $message [dict get $options -errorinfo]]"
        return $refused
    }
    try {
        set design [design $type $fo $q $candidates $limits]
        set buffer [tcl::chan::memchan]
        try {
            report $design [worst::rows $limits] $buffer
            report_dvcc $design $buffer
            report_reference $design $buffer
            seek $buffer 0
            set text [read $buffer]
        } finally {
            close $buffer
        }
        set path [write $design [dict get $given -out] "tclsh sizer/size.tcl $arguments"]
    } trap {SIZER REFUSED} message {
        puts stderr "refused: $message"
        return $refused
    } on error {message options} {
        puts stderr "failed: [failure $message [dict get $options -errorinfo]]"
        return $refused
    }
    puts -nonewline $channel $text
    puts $channel "design written to $path"
    dict for {name value} [dict get $design unmet] {
        set line [format "unmet row %s: %.5g" $name $value]
        if {[dict exists $own $name]} {
            append line " ([lindex [dict get $own $name] 2])"
        } elseif {[dict exists $ownReference $name]} {
            append line " ([lindex [dict get $ownReference $name] 1])"
        }
        puts $channel $line
    }
    puts $channel [verdict $design]
    if {[dict size [dict get $design unmet]]} {
        return $unmet
    }
    return $written
}

# The message of an error that is no refusal, with the innermost procedure
# of its trace.
proc sizer::failure {message trace} {
    set message [lindex [split $message \n] 0]
    if {[regexp {\(procedure "([^"]+)" line (\d+)\)} $trace -> name line]} {
        append message " (in $name, line $line)"
    }
    return $message
}

# The last line of a written design: the unmet rows and rules with their
# figures, or that all were met.
proc sizer::verdict {design} {
    set request [format "type (%s) at %s Hz and Q %s" [dict get $design type] \
        [dict get $design request fo] [dict get $design request q]]
    set unmet [dict get $design unmet]
    if {![dict size $unmet]} {
        if {[dict get $design applies]} {
            set held "every locked row and every rule of the sizer met"
        } elseif {[dict size [dict get $design dvcc]]} {
            set held "every rule of the sizer met, and fo and Q within 1 % (no locked row holds this request)"
        } else {
            set held "fo and Q within 1 % (no locked row holds this request, and the DVCC is sized for type (e) alone)"
        }
        return "met: $request, $held"
    }
    set named {}
    dict for {name value} $unmet {
        lappend named [format "%s %.5g" $name $value]
    }
    return [format "unmet: %s, %d unmet: %s" $request [dict size $unmet] [join $named {, }]]
}
