# Runs every tests/*.test in its own tclsh and holds failures to the listed misses.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# LISTED MISSES
proc listed_misses {pending} {
    set misses {}
    if {![file readable $pending]} {
        error "no pending list at $pending"
    }
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:miss:(\S+)\s} "$line " -> name]} {
            lappend misses $name
        }
    }
    close $channel
    return $misses
}

set misses [listed_misses [file join $root signoff pending]]
set passed 0
set failed {}
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set start [clock milliseconds]
    catch {exec tclsh $file 2>@1} output
    puts $output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        puts "$name: no summary line, counted as a failure"
        continue
    }
    incr passed $pass
    set names [regexp -all -inline {==== (\S+) FAILED} $output]
    set found {}
    foreach {match test} $names {
        lappend found $test
    }
    if {[llength $found] != $fail} {
        lappend broken $name
        puts "$name: $fail failures counted but [llength $found] named"
    }
    foreach test $found {
        lappend failed $test
    }
    puts [format "%s: %d passed, %d failed in %.1f s" $name $pass $fail $seconds]
}

# FAILURES AGAINST THE LIST
set unlisted {}
set missed {}
foreach test $failed {
    if {$test in $misses} {
        lappend missed $test
    } else {
        lappend unlisted $test
    }
}
set stale {}
foreach test $misses {
    if {$test ni $failed} {
        lappend stale $test
    }
}

if {[llength $missed]} {
    puts "listed misses that failed as listed: [join $missed {, }]"
}
if {[llength $stale]} {
    puts "listed misses that did not fail (remove their tests:miss rows): [join $stale {, }]"
}
if {[llength $broken]} {
    puts "test files that did not finish: [join $broken {, }]"
}
puts "[expr {$passed}] passed, [expr {[llength $unlisted] + [llength $broken] + [llength $stale]}] failed"
exit [expr {[llength $unlisted] + [llength $broken] + [llength $stale] > 0}]
