package require tcltest
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
source [file join [file dirname $testsFolder] sizer ngspice.tcl]
source [file join $testsFolder compare.tcl]
set ideal [file join $testsFolder cases ideal]

proc garbled_deck {folder} {
    global ideal
    set channel [open [file join $ideal type_e.sp]]
    set text [read $channel]
    close $channel
    regsub -line {^C2 n1 vin3 \{c2\}$} $text "C2 n1 vin3 \{c2" text
    set path [file join $folder garbled.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# BATCH
test ngspice-batch-order "logs come back in the order of the jobs" -setup {
    set folder [scratch]
} -body {
    set jobs {}
    foreach name {type_f type_a type_l} {
        lappend jobs [list [file join $ideal $name.sp] [file join $folder $name] {}]
    }
    lmap log [ngspice::batch $jobs 2] {
        regexp {case (\S+),} $log -> name
        set name
    }
} -cleanup {
    file delete -force $folder
} -result {type_f type_a type_l}

test ngspice-batch-folders "every job writes into its own folder" -setup {
    set folder [scratch]
} -body {
    set jobs {}
    foreach name {type_a type_b} {
        lappend jobs [list [file join $ideal $name.sp] [file join $folder $name] {}]
    }
    ngspice::batch $jobs
    lmap name {type_a type_b} {file exists [file join $folder $name ac.txt]}
} -cleanup {
    file delete -force $folder
} -result {1 1}

test ngspice-batch-failure "a failed run fails the batch after the others ran" -setup {
    set folder [scratch]
} -body {
    set jobs [list \
        [list [garbled_deck $folder] [file join $folder bad] {}] \
        [list [file join $ideal type_a.sp] [file join $folder good] {}]]
    set code [catch {ngspice::batch $jobs 1} message]
    list $code [string match "ngspice failed on garbled.sp: *" $message] \
        [file exists [file join $folder good ac.txt]]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test ngspice-batch-missing "a missing deck fails the batch" -setup {
    set folder [scratch]
} -body {
    ngspice::batch [list [list [file join $ideal nodeck.sp] $folder {}]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {no deck at *} -match glob

test ngspice-batch-job "a job without its three parts fails" -body {
    ngspice::batch [list [list [file join $ideal type_a.sp] run]]
} -returnCodes error -result {a job is {deck folder lines}, not: *} -match glob

test ngspice-batch-lines "extra lines go below the title line" -setup {
    set folder [scratch]
} -body {
    ngspice::batch [list [list [file join $ideal type_a.sp] $folder {{* added line}}]]
    set channel [open [file join $folder type_a.sp]]
    set lines [split [read $channel] \n]
    close $channel
    lindex $lines 1
} -cleanup {
    file delete -force $folder
} -result {* added line}

test ngspice-cores "the core count is a positive whole number" -body {
    expr {[ngspice::cores] >= 1}
} -result 1

proc peak_of {count workers} {
    global ideal
    set folder [scratch]
    set jobs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend jobs [list [file join $ideal type_a.sp] [file join $folder run$index] {}]
    }
    try {
        ngspice::batch $jobs $workers
    } finally {
        file delete -force $folder
    }
    return $ngspice::peak
}

test ngspice-batch-spread "runs overlap up to the worker count and no further" -body {
    list [peak_of 4 1] [peak_of 4 3] [peak_of 2 3]
} -result {1 3 2}

test ngspice-batch-cores "without a worker count the batch takes every core" -body {
    set cores [ngspice::cores]
    expr {[peak_of [expr {$cores + 1}] 0] == $cores}
} -result 1

test ngspice-start-up "each run folder has a start-up file with one thread" -setup {
    set folder [scratch]
} -body {
    ngspice::batch [list [list [file join $ideal type_a.sp] $folder {}]]
    set channel [open [file join $folder .spiceinit]]
    set text [read $channel]
    close $channel
    string match *num_threads=1* $text
} -cleanup {
    file delete -force $folder
} -result 1

cleanupTests
