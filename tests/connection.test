package require tcltest
namespace import ::tcltest::*

set casesFolder [file join [file dirname [file normalize [info script]]] cases]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require biquad
source [file join [file dirname [file normalize [info script]]] compare.tcl]
set plannedDeck [file join $casesFolder connection_planned.sp]
set paperDeck [file join $casesFolder connection_paper.sp]

# PRODUCT POINT
set R1 50e3
set R2 50e3
set C1 10e-12
set C2 10e-12
set G1 [expr {1.0 / $R1}]
set G2 [expr {1.0 / $R2}]

# TRACKING POINTS
set points {
    ideal  {}
    beta2  {b2 1.01}
    alpha2 {a2 1.01}
    beta1  {b1 1.03}
    case4  {a1 0.97 b2 1.03}
}

# DENOMINATORS
# Coefficients are {s^2 s^1 s^0}, and a missing tracking factor is 1.
proc tracking {changes} {
    return [dict merge {a1 1.0 a2 1.0 b1 1.0 b2 1.0} $changes]
}

proc planned_denominator {changes} {
    global C1 C2 G1 G2
    set factors [tracking $changes]
    dict with factors {}
    return [list \
        [expr {$a2 * $b2 * $C1 * $C2}] \
        [expr {$C1 * $G2 + $a2 * $b2 * $C2 * $G1 - $a1 * $b1 * $C2 * $G2}] \
        [expr {$G1 * $G2}]]
}

# Equation (3) of Voltage-Mode Universal Biquadratic Filter Using Single DVCC,
# Section 3.
proc paper_denominator {changes} {
    global C1 C2 G1 G2
    set factors [tracking $changes]
    dict with factors {}
    return [list \
        [expr {$C1 * $C2}] \
        [expr {$C1 * $G2 * $a2 * $b2 + $C2 * $G1 - $C2 * $G2 * $a1 * $b1}] \
        [expr {$G1 * $G2 * $a2 * $b2}]]
}

proc pair_from_denominator {coefficients} {
    lassign $coefficients square linear constant
    set omega [expr {sqrt($constant / $square)}]
    return [list [expr {$omega / (2 * acos(-1))}] [expr {$omega * $square / $linear}]]
}

# NGSPICE OUTPUT
proc read_results {log} {
    if {![file exists $log]} {
        error "no ngspice output at $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set responses {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match frequency* $line]} {
            if {![regexp {^frequency = (\S+),} $line -> frequency] || ![gmid::finite $frequency]} {
                error "unparsable frequency line: $line"
            }
            lappend responses $frequency
        } elseif {[string match vm(* $line]} {
            if {![regexp {^vm\(n[123]\) = (\S+)$} $line -> magnitude] || ![gmid::finite $magnitude]
                    || ![llength $responses]} {
                error "unparsable magnitude line: $line"
            }
            lset responses end [concat [lindex $responses end] $magnitude]
        }
    }
    return [dict create poles [biquad::read_poles $text] responses $responses]
}

# RUNS
proc make_run_folder {} {
    close [file tempfile folder connection]
    file delete $folder
    file mkdir $folder
    return $folder
}

proc copy_with_changes {deck copy changes} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel

    set control [lsearch -regexp $lines {^\.control\s*$}]
    if {$control < 0} {
        error "no control block in $deck"
    }
    set inserted {}
    dict for {name value} $changes {
        lappend inserted "alterparam $name=$value"
    }
    if {[llength $inserted]} {
        lappend inserted reset
    }

    set channel [open $copy w]
    puts -nonewline $channel [join [linsert $lines [expr {$control + 1}] {*}$inserted] \n]
    close $channel
}

# Every run gets its own folder and runs inside it, so nothing ngspice writes
# can land in the tree or be read by a later run.
proc run_deck {deck {changes {}}} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the PATH"
    }
    if {![file exists $deck]} {
        error "no deck at $deck"
    }

    set start [pwd]
    set folder [make_run_folder]
    try {
        set copy [file join $folder [file tail $deck]]
        copy_with_changes $deck $copy $changes
        set log [file join $folder ngspice.log]
        cd $folder
        set failed [catch {exec {*}$ngspice -b [file tail $copy] >& $log} message]
        set text ""
        if {[file exists $log]} {
            set channel [open $log]
            set text [read $channel]
            close $channel
        }
        if {[regexp -line -nocase {^.*\merror\M.*$} $text line]} {
            set message [string trim $line]
            set failed 1
        }
        if {$failed} {
            error "ngspice failed on [file tail $deck]: $message"
        }
        return [read_results $log]
    } finally {
        cd $start
        file delete -force $folder
    }
}

set results [dict create]

proc deck_pair {deck point} {
    global results points
    if {![dict exists $results $deck $point]} {
        set run [run_deck $deck [dict get $points $point]]
        set pair [biquad::pair_from_poles [dict get $run poles]]
        dict set results $deck $point [list [dict get $pair fo] [dict get $pair q]]
        dict set results $deck $point,responses [dict get $run responses]
    }
    return [dict get $results $deck $point]
}

proc deck_responses {deck} {
    global results
    deck_pair $deck ideal
    return [dict get $results $deck ideal,responses]
}

# COMPARISON
proc pair_misses {measured expected tolerance} {
    lassign $measured fo q
    lassign $expected foExpected qExpected
    return [concat \
        [miss fo $fo $foExpected $tolerance] \
        [miss Q $q $qExpected $tolerance]]
}

# EQUATION (1), TYPE (E)
proc magnitude {coefficients omega} {
    lassign $coefficients square linear constant
    return [expr {hypot($constant - $square * $omega * $omega, $linear * $omega)}]
}

proc type_e_magnitudes {frequency} {
    global C1 C2 G1 G2
    set omega [expr {2 * acos(-1) * $frequency}]
    set denominator [magnitude [paper_denominator {}] $omega]
    set numerators [list \
        [list [expr {$C1 * $C2}] [expr {$C2 * $G1 - $C2 * $G2}] [expr {$G1 * $G2}]] \
        [list 0.0 [expr {$C2 * $G1 - $C2 * $G2}] [expr {$G1 * $G2}]] \
        [list [expr {-$C1 * $C2}] 0.0 0.0]]
    set magnitudes {}
    foreach numerator $numerators {
        lappend magnitudes [expr {[magnitude $numerator $omega] / $denominator}]
    }
    return $magnitudes
}

# The notch at Vo1 is near 1e-6 at fo, so magnitudes get a small absolute floor.
proc response_misses {label responses expected} {
    set misses {}
    if {[llength $responses] != 3} {
        return [list "$label: expected three ac points, found [llength $responses]"]
    }
    foreach response $responses reference $expected {
        set frequency [lindex $response 0]
        foreach output {1 2 3} value [lrange $response 1 end] wanted [lrange $reference 1 end] {
            if {$value eq "" || abs($value - $wanted) > 1e-4 * abs($wanted) + 1e-9} {
                lappend misses [format "%s Vo%d at %g Hz: %s against %.6g" $label $output $frequency $value $wanted]
            }
        }
    }
    return $misses
}

# IDEAL POINT
foreach {deck name} [list $plannedDeck planned $paperDeck paper] {
    test connection-ideal-$name "$name deck at a = b = 1 has fo 318.31 kHz and Q 1.000" -body {
        pair_misses [deck_pair $deck ideal] {318.31e3 1.000} 0.001
    } -result {}
}

# TRACKING ERRORS
foreach point {beta2 alpha2 beta1} {
    test connection-$point-paper "paper deck at $point follows equation (3)" -body {
        pair_misses [deck_pair $paperDeck $point] [pair_from_denominator [paper_denominator [dict get $points $point]]] 0.0005
    } -result {}

    test connection-$point-planned "planned deck at $point follows the planned denominator" -body {
        pair_misses [deck_pair $plannedDeck $point] [pair_from_denominator [planned_denominator [dict get $points $point]]] 0.0005
    } -result {}
}

foreach point {beta2 alpha2} {
    test connection-$point-apart "the two decks differ in fo by more than 0.5 % at $point" -body {
        set planned [lindex [deck_pair $plannedDeck $point] 0]
        set paper [lindex [deck_pair $paperDeck $point] 0]
        if {abs($planned - $paper) / $paper > 0.005} {
            return {}
        }
        format "planned %.6g Hz, paper %.6g Hz" $planned $paper
    } -result {}
}

# TYPE (E) TRANSFER FUNCTIONS
test connection-type-e-equation "both decks follow equation (1) at the three outputs" -body {
    set expected {}
    foreach response [deck_responses $paperDeck] {
        set frequency [lindex $response 0]
        lappend expected [concat $frequency [type_e_magnitudes $frequency]]
    }
    concat \
        [response_misses planned [deck_responses $plannedDeck] $expected] \
        [response_misses paper [deck_responses $paperDeck] $expected]
} -result {}

test connection-type-e-decks "the two decks give the same type (e) magnitudes" -body {
    response_misses planned [deck_responses $plannedDeck] [deck_responses $paperDeck]
} -result {}

# FAILURES
test connection-reader-missing "a missing ngspice output is an error" -setup {
    set folder [make_run_folder]
} -body {
    read_results [file join $folder ngspice.log]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {no ngspice output at *}

test connection-reader-garbled "an unparsable pole line is an error" -setup {
    set folder [make_run_folder]
    set log [file join $folder ngspice.log]
    set channel [open $log w]
    puts $channel "pole(1) = -1.000000000e+06,1.7320508076e+06"
    puts $channel "pole(2) = -1.000000000e+06 -1.732050808e+06"
    close $channel
} -body {
    read_results $log
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {unparsable pole line: *}

test connection-reader-nan "a pole that is not a number is an error" -setup {
    set folder [make_run_folder]
    set log [file join $folder ngspice.log]
    set channel [open $log w]
    puts $channel "pole(1) = nan,nan"
    puts $channel "pole(2) = -1.000000000e+06,-1.732050808e+06"
    close $channel
} -body {
    read_results $log
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {unparsable pole line: *}

test connection-reader-count "a single pole is an error" -setup {
    set folder [make_run_folder]
    set log [file join $folder ngspice.log]
    set channel [open $log w]
    puts $channel "pole(1) = -1.000000000e+06,1.7320508076e+06"
    close $channel
} -body {
    read_results $log
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {expected 2 poles, found 1}

proc edited_copy {deck pattern replacement {name garbled.sp}} {
    set folder [make_run_folder]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement garbled]} {
        file delete -force $folder
        error "no line of $deck matches $pattern"
    }
    set copy [file join $folder $name]
    set channel [open $copy w]
    puts -nonewline $channel $garbled
    close $channel
    return $copy
}

test connection-deck-syntax "a deck with a broken value is an error" -setup {
    set copy [edited_copy $paperDeck {^C2 n1 vin3 \{c2\}$} "C2 n1 vin3 \{c2"]
} -body {
    run_deck $copy
} -cleanup {
    file delete -force [file dirname $copy]
} -returnCodes error -match glob -result {ngspice failed on garbled.sp: *}

# Without its sense source ngspice still runs the control block and prints the
# constant plot where the poles would be.
test connection-deck-sense "a deck without the X sense source is an error" -setup {
    set copy [edited_copy $paperDeck {^Vx .*$} {}]
} -body {
    run_deck $copy
} -cleanup {
    file delete -force [file dirname $copy]
} -returnCodes error -match glob -result {ngspice failed on garbled.sp: *}

# CASE 4 OF THE DESIGN REVIEW
# The review's 23.7 dB for a1 = 0.97 with b2 = 1.03 is the planned
# connection's notch. Each deck runs again with its middle ac point moved to
# its own pole frequency, and the notch is Vo1 at 100 Hz over Vo1 there.
proc notch_at_poles {deck point} {
    global points
    set fo [lindex [deck_pair $deck $point] 0]
    set copy [edited_copy $deck {^ac lin 1 318\.31k 318\.31k$} [format "ac lin 1 %.9g %.9g" $fo $fo] poles.sp]
    try {
        set responses [dict get [run_deck $copy [dict get $points $point]] responses]
    } finally {
        file delete -force [file dirname $copy]
    }
    return [format %.1f [expr {20 * log10([lindex $responses 0 1] / [lindex $responses 1 1])}]]
}

test connection-case-4 "a1 = 0.97 with b2 = 1.03 gives 23.7 dB in the planned connection, 27.6 dB in the paper's" -body {
    list [notch_at_poles $plannedDeck case4] [notch_at_poles $paperDeck case4]
} -result {23.7 27.6}

cleanupTests
