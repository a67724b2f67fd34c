package require tcltest
namespace import ::tcltest::*

set testsFolder [file dirname [file normalize [info script]]]
set root [file dirname $testsFolder]
source [file join $root sizer sweep.tcl]

set stubs [file join $testsFolder cases sweep]
set scratchRoot /tmp
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratchRoot $env(TMPDIR)
}
set scratch [file join $scratchRoot sweep_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc stub {name} {
    global stubs
    return [list tclsh [file join $stubs $name.tcl]]
}

proc names {requests} {
    return [lmap request $requests {dict get $request name}]
}

# A made-up design.tcl with the given predicted and unmet values
proc design_text {predicted unmet} {
    return [join [list [list generator "tclsh sizer/size.tcl"] [list predicted $predicted] [list unmet $unmet]] \n]
}

set goodPredicted {tt {fo 318200.0 q 1.001} ss {fo 301000.0 q 0.97}}

# The failure judged for made-up output, with design.tcl written from
# designText unless it is empty.
proc failure {status stdout stderr {designText ""}} {
    global scratch
    set out [file join $scratch judged]
    file delete -force $out
    if {$designText ne ""} {
        file mkdir $out
        sweep::write_text [file join $out design.tcl] $designText
    }
    return [dict get [sweep::judge $status $stdout $stderr $out] failure]
}

# Runs each named request on its stub, pairs of name and stub
proc run_stubs {folder pairs} {
    set requests {}
    foreach {name stub} $pairs {
        set request [lindex [sweep::select [sweep::requests] [list $name]] 0]
        lappend requests [dict merge $request [dict create command [stub $stub]]]
    }
    return [sweep::run $requests $folder]
}

# Runs sweep.tcl as a command and returns its exit status and output
proc sweep_command {args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root sizer sweep.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "sweep.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# REQUESTS
test sweep-1 {the list holds 46 requests} -body {
    llength [sweep::requests]
} -result 46

test sweep-2 {the list begins with type e at the lowest fo and Q and ends with type m at 100 kHz} -body {
    set names [names [sweep::requests]]
    list [lindex $names 0] [lindex $names end]
} -result {e_31.83e3_q0.5 m_100e3_q0.707}

test sweep-3 {type e runs Q fastest, then fo, before the types a to m} -body {
    set names [names [sweep::requests]]
    list [lindex $names 1] [lindex $names 4] [lindex $names 10] [lindex $names 19] \
        [lindex $names 20] [lindex $names 24] [lindex $names 32] [lindex $names 33] [lindex $names 37]
} -result {e_31.83e3_q0.707 e_100e3_q0.5 e_318.3e3_q1 e_3.183e6_q2 a_318.3e3_q1 e_318.3e3_q1_2 m_318.3e3_q1 a_100e3_q0.707 e_100e3_q0.707_2}

test sweep-4 {a request carries its type, fo and Q as the sizer takes them} -body {
    lindex [sweep::requests] 10
} -result {name e_318.3e3_q1 type e fo 318.3e3 q 1}

test sweep-5 {each type a to m comes once at each of the two points} -body {
    lmap request [lrange [sweep::requests] 20 end] {dict get $request type}
} -result {a b c d e f g h i j k l m a b c d e f g h i j k l m}

test sweep-6 {patterns choose requests in the order of the list} -body {
    names [sweep::select [sweep::requests] {m_100e3_q0.707 e_1e6_*}]
} -result {e_1e6_q0.5 e_1e6_q0.707 e_1e6_q1 e_1e6_q2 m_100e3_q0.707}

test sweep-7 {a pattern that matches no request is an error} -body {
    sweep::select [sweep::requests] {e_318.3e3_q1 e_318e3_q1}
} -returnCodes error -result {no request matches e_318e3_q1}

test sweep-8 {the two requests that come twice keep the same options under names of their own} -body {
    set requests [sweep::requests]
    list [llength [lsort -unique [names $requests]]] \
        [expr {[dict remove [lindex $requests 24] name] eq [dict remove [lindex $requests 10] name]}] \
        [expr {[dict remove [lindex $requests 37] name] eq [dict remove [lindex $requests 5] name]}]
} -result {46 1 1}

# JUDGEMENT
test sweep-10 {status 0 with a met line and nothing unmet passes} -body {
    failure 0 "report\nmet: every row and rule\n" "" [design_text $goodPredicted {}]
} -result {}

test sweep-11 {status 2 with an unmet line and unmet rows passes} -body {
    failure 2 "report\nunmet: x_port\n" "" [design_text $goodPredicted {x_port 0.03212}]
} -result {}

test sweep-12 {status 1 with a refusal passes} -body {
    failure 1 "" "refused: fo must be positive\n"
} -result {}

test sweep-13 {status 1 with a failure after a report on stdout passes} -body {
    failure 1 "type (e)\nR1 10 units\n" "failed: no candidate inside the trim range\n"
} -result {}

test sweep-14 {a while executing trace fails a request that is otherwise right} -body {
    failure 1 "" "no candidate\n    while executing\n\"error {no candidate}\"\nfailed: no candidate\n"
} -result {a Tcl trace in the output}

test sweep-15 {an invoked from within trace on stdout fails the request} -body {
    failure 2 "x\n    invoked from within\n\"sizer::main\"\nunmet: x_port\n" "" [design_text $goodPredicted {x_port 0.03212}]
} -result {a Tcl trace in the output}

test sweep-16 {exit status 3 fails} -body {
    failure 3 "met: every row and rule\n" "" [design_text $goodPredicted {}]
} -result {exit status 3}

test sweep-17 {a child killed by a signal fails} -body {
    failure SIGKILL "" ""
} -result {exit status SIGKILL; the output does not end in a met, unmet, refused or failed line}

test sweep-18 {status 1 with an empty output fails} -body {
    failure 1 "" ""
} -result {the output does not end in a met, unmet, refused or failed line}

test sweep-19 {status 1 with a refused line but no text fails} -body {
    failure 1 "" "refused: \n"
} -result {the verdict line has no text: refused:}

test sweep-20 {status 1 with the usage below the refusal fails} -body {
    failure 1 "" "refused: fo must be positive\nusage: tclsh sizer/size.tcl -fo HZ -q Q -type a-m -out DIR\n"
} -result {the output does not end in a met, unmet, refused or failed line}

test sweep-21 {status 1 that ends in a met line fails} -body {
    failure 1 "met: every row and rule\n" ""
} -result {status 1 but a verdict of met}

test sweep-22 {status 1 with a design.tcl written fails} -body {
    failure 1 "" "failed: could not write dvcc.spice\n" [design_text $goodPredicted {}]
} -result {status 1 with a design.tcl written}

test sweep-23 {status 0 that ends in an unmet line fails} -body {
    failure 0 "unmet: x_port\n" "" [design_text $goodPredicted {}]
} -result {status 0 but a verdict of unmet}

test sweep-24 {status 2 that ends in a met line fails} -body {
    failure 2 "met: every row and rule\n" "" [design_text $goodPredicted {x_port 0.03212}]
} -result {status 2 but a verdict of met}

test sweep-25 {status 2 with nothing unmet fails} -body {
    failure 2 "unmet: x_port\n" "" [design_text $goodPredicted {}]
} -result {status 2 with nothing unmet}

test sweep-26 {status 0 with an unmet row fails} -body {
    failure 0 "met: every row and rule\n" "" [design_text $goodPredicted {x_port 0.03212}]
} -result {status 0 with unmet x_port}

test sweep-27 {status 2 without design.tcl fails} -body {
    failure 2 "unmet: x_port\n" ""
} -result {no design.tcl}

test sweep-28 {a garbled design.tcl fails} -body {
    failure 0 "met: every row and rule\n" "" "generator \{tclsh sizer/size.tcl\npredicted {tt {fo 1 q 1}}\nunmet {}"
} -result {design.tcl is not a Tcl dict}

test sweep-29 {a design.tcl without predicted tt fails} -body {
    failure 0 "met: every row and rule\n" "" [design_text {ss {fo 301000.0 q 0.97}} {}]
} -result {design.tcl has no predicted tt fo}

test sweep-30 {a design.tcl without q at tt fails} -body {
    failure 0 "met: every row and rule\n" "" [design_text {tt {fo 318200.0}} {}]
} -result {design.tcl has no predicted tt q}

test sweep-31 {a design.tcl without unmet fails} -body {
    failure 0 "met: every row and rule\n" "" \
        [join [list {generator {tclsh sizer/size.tcl}} [list predicted $goodPredicted]] \n]
} -result {design.tcl has no unmet}

test sweep-32 {a design.tcl that does not begin with generator fails} -body {
    failure 0 "met: every row and rule\n" "" [join [list [list predicted $goodPredicted] {unmet {}}] \n]
} -result {design.tcl does not begin with generator}

test sweep-33 {an fo at tt that is not a number fails} -body {
    failure 0 "met: every row and rule\n" "" [design_text {tt {fo {} q 1.0}} {}]
} -result {predicted tt fo in design.tcl is not a number: }

test sweep-34 {an unmet figure that is not a number fails} -body {
    failure 2 "unmet: x_port\n" "" [design_text $goodPredicted {x_port high}]
} -result {unmet x_port in design.tcl is not a number: high}

test sweep-34-nan {an fo at tt or an unmet figure of NaN or Inf fails} -body {
    list [failure 2 "unmet: x_port\n" "" [design_text {tt {fo NaN q 1.0}} {x_port 3.2}]] \
        [failure 2 "unmet: x_port\n" "" [design_text $goodPredicted {x_port Inf}]]
} -result {{predicted tt fo in design.tcl is not a number: NaN} {unmet x_port in design.tcl is not a number: Inf}}

test sweep-35 {an unreadable design.tcl fails} -constraints unix -body {
    file mkdir [file join $scratch judged_folder design.tcl]
    dict get [sweep::judge 0 "met: every row and rule\n" "" [file join $scratch judged_folder]] failure
} -cleanup {
    file delete -force [file join $scratch judged_folder]
} -match glob -result {design.tcl is unreadable: *}

test sweep-36 {stdout and stderr both ending in a verdict fail} -body {
    failure 1 "met: every row and rule\n" "refused: fo must be positive\n"
} -result {stdout and stderr both end in a verdict line}

test sweep-37 {a passing request gives its figures at tt and its verdict line} -body {
    set judged [sweep::judge 2 "unmet: x_port\n" "" [file join $scratch judged]]
    list [dict get $judged fo_tt] [dict get $judged q_tt] [dict get $judged unmet] [dict get $judged line]
} -setup {
    file mkdir [file join $scratch judged]
    sweep::write_text [file join $scratch judged design.tcl] [design_text $goodPredicted {x_port 0.03212}]
} -cleanup {
    file delete -force [file join $scratch judged]
} -result {318200.0 1.001 {x_port 0.03212} {unmet: x_port}}

test sweep-38 {an unmet in design.tcl with a name alone or an empty figure fails} -body {
    list [failure 2 "unmet: x_port\n" "" [design_text $goodPredicted {x_port}]] \
        [failure 2 "unmet: x_port\n" "" [design_text $goodPredicted {x_port {}}]]
} -result {{unmet in design.tcl is not a dict} {unmet x_port in design.tcl is not a number: }}

# The last case leaves an out folder without design.tcl, as a refusal into
# a folder that was there does.
test sweep-39 {a last line that is no verdict, or a verdict that status 1 does not allow, fails with one reason} -body {
    file mkdir [file join $scratch judged_empty]
    list [failure 0 "report\nrow q unmet: 1.0101\n" "" [design_text $goodPredicted {}]] \
        [failure 1 "" "refused:fo must be positive\n"] \
        [dict get [sweep::judge 1 "" "unmet: x_port\n" [file join $scratch judged_empty]] failure]
} -cleanup {
    file delete -force [file join $scratch judged_empty]
} -result {{the output does not end in a met, unmet, refused or failed line} {the verdict line has no text: refused:fo must be positive} {status 1 but a verdict of unmet}}

# RUNS
test sweep-40 {the runner records the status and judgement of each stub} -body {
    set results [run_stubs [file join $scratch mixed] {
        e_318.3e3_q1 unmet a_318.3e3_q1 trace b_318.3e3_q1 status3
        c_318.3e3_q1 refused d_318.3e3_q1 met f_318.3e3_q1 killed
    }]
    lmap result $results {
        list [dict get $result name] [dict get $result status] [expr {[dict get $result failure] eq "" ? "ok" : "failed"}]
    }
} -cleanup {
    file delete -force [file join $scratch mixed]
} -output * -match glob -result {{e_318.3e3_q1 2 ok} {a_318.3e3_q1 1 failed} {b_318.3e3_q1 3 failed} {c_318.3e3_q1 1 ok} {d_318.3e3_q1 0 ok} {f_318.3e3_q1 SIGKILL failed}}

test sweep-41 {each run keeps its stdout, stderr and output folder in its own folder} -body {
    set results [run_stubs [file join $scratch kept] {e_318.3e3_q1 unmet a_318.3e3_q1 trace}]
    set run [file join $scratch kept e_318.3e3_q1]
    list [sweep::read_text [file join $run stdout.txt]] \
        [file exists [file join $run out design.tcl]] \
        [string match "*while executing*" [sweep::read_text [file join $scratch kept a_318.3e3_q1 stderr.txt]]]
} -cleanup {
    file delete -force [file join $scratch kept]
} -output * -match glob -result {{unmet row x_port: 0.03212
unmet: x_port, hd3
} 1 1}

test sweep-42 {the child runs with one thread} -body {
    run_stubs [file join $scratch threads] {d_318.3e3_q1 met}
    sweep::read_text [file join $scratch threads d_318.3e3_q1 stdout.txt]
} -cleanup {
    file delete -force [file join $scratch threads]
} -output * -match glob -result "threads 1\n*"

test sweep-43 {four children run at once and never more} -body {
    set pairs {}
    foreach type {a b c d e f g h i} {
        lappend pairs ${type}_318.3e3_q1 timed
    }
    set results [run_stubs [file join $scratch timed] $pairs]
    set spans {}
    foreach result $results {
        lappend spans [sweep::read_text [file join [dict get $result out] times.txt]]
    }
    set most 0
    foreach span $spans {
        set start [lindex $span 0]
        set count 0
        foreach other $spans {
            lassign $other from to
            if {$from <= $start && $start < $to} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    set most
} -cleanup {
    file delete -force [file join $scratch timed]
} -output * -match glob -result 4

test sweep-44 {the wall time of each run is kept} -body {
    set result [lindex [run_stubs [file join $scratch wall] {a_318.3e3_q1 timed}] 0]
    expr {[dict get $result seconds] >= 0.3}
} -cleanup {
    file delete -force [file join $scratch wall]
} -output * -match glob -result 1

test sweep-45 {a design.tcl left from an earlier sweep is removed before the run} -body {
    set old [file join $scratch stale c_318.3e3_q1 out]
    file mkdir $old
    sweep::write_text [file join $old design.tcl] [design_text $goodPredicted {}]
    set result [lindex [run_stubs [file join $scratch stale] {c_318.3e3_q1 refused}] 0]
    list [dict get $result failure] [file exists [file join $old design.tcl]]
} -cleanup {
    file delete -force [file join $scratch stale]
} -output * -match glob -result {{} 0}

test sweep-46 {a command that is not there fails its request} -body {
    set request [dict merge [sweep::request e 318.3e3 1] [dict create command [list [file join $scratch no_such_command]]]]
    set result [lindex [sweep::run [list $request] [file join $scratch missing]] 0]
    list [dict get $result status] [string match "exit status 127;*" [dict get $result failure]]
} -cleanup {
    file delete -force [file join $scratch missing]
} -output * -match glob -result {127 1}

# REPORT
test sweep-50 {the report names the command, the time and the cores, then a table} -body {
    set results [list \
        [dict create name e_318.3e3_q1 type e fo 318.3e3 q 1 status 2 fo_tt 318200.0 q_tt 1.0012 \
            unmet {x_port 0.032123 hd3 -41.27} line "unmet: x_port, hd3" failure "" seconds 18.24] \
        [dict create name a_100e3_q0.707 type a fo 100e3 q 0.707 status 1 fo_tt "" q_tt "" \
            unmet {} line "refused: no R2 | C2 pair" failure "" seconds 0.12]]
    split [sweep::report $results "tclsh sizer/sweep.tcl" "2026-01-05 14:02" 8] \n
} -result [list \
    "# Sweep of sizer requests" \
    "" \
    "Generated by `make sweep` (`tclsh sizer/sweep.tcl`) on 2026-01-05 14:02 UTC, on a machine where `nproc` gives 8, four requests at a time." \
    "" \
    "Each row is one request of `tclsh sizer/size.tcl`: the type, fo and Q asked for, the exit status, fo and Q as the design predicts them at tt, the unmet rows and rules with their figures, the message of a refusal or a failure, and the wall time of the run." \
    "" \
    "| Type | fo request (Hz) | Q request | Status | fo at tt (kHz) | Q at tt | Unmet | Message | Time (s) |" \
    "|---|---|---|---|---|---|---|---|---|" \
    "| e | 318.3e3 | 1 | 2 | 318.2 | 1.001 | x_port = 0.03212, hd3 = -41.27 |  | 18.2 |" \
    "| a | 100e3 | 0.707 | 1 |  |  |  | refused: no R2 \\| C2 pair | 0.1 |" \
    ""]

test sweep-51 {the report of a sweep with failures names them below the table} -body {
    set results [list [dict create name b_318.3e3_q1 type b fo 318.3e3 q 1 status 3 fo_tt "" q_tt "" \
        unmet {} line "" failure "exit status 3" seconds 0.5]]
    lrange [split [sweep::report $results "tclsh sizer/sweep.tcl b_*" "2026-01-05 14:02" 8] \n] end-3 end
} -result {{These requests failed:} {} {- b_318.3e3_q1: exit status 3} {}}

test sweep-52 {a sweep on a subset names its own command} -body {
    lindex [split [sweep::report {} "tclsh sizer/sweep.tcl b_*" "2026-01-05 14:02" 8] \n] 2
} -result "Generated by `tclsh sizer/sweep.tcl b_*` on 2026-01-05 14:02 UTC, on a machine where `nproc` gives 8, four requests at a time."

# COMMAND LINE
test sweep-60 {by default the whole list runs on the sizer and the report is copied to doc} -body {
    set settings [sweep::settings {}]
    list [dict get $settings command] [dict get $settings build] [dict get $settings doc] [dict get $settings patterns]
} -result [list [list tclsh [file join $root sizer size.tcl]] [file join $root build sweep] [file join $root doc sweep.md] {}]

test sweep-61 {a subset or a stand-in command is not copied to doc unless a path is given} -body {
    list [dict get [sweep::settings {e_*}] doc] [dict get [sweep::settings {-command {tclsh stub.tcl}}] doc] \
        [dict get [sweep::settings [list -doc [file join $scratch doc.md] e_*]] doc]
} -result [list {} {} [file join $scratch doc.md]]

test sweep-62 {an unknown option is refused with the usage} -body {
    sweep::settings {-jobs 8}
} -returnCodes error -result "unknown option -jobs\n$sweep::usage"

test sweep-63 {an option without its value is refused} -body {
    sweep::settings {e_* -build}
} -returnCodes error -result "-build needs a value\n$sweep::usage"

test sweep-64 {a passing sweep exits 0 and copies its report to the doc path} -body {
    lassign [sweep_command -command [stub unmet] -build [file join $scratch passing build] \
        -doc [file join $scratch passing doc sweep.md] e_318.3e3_q1 a_100e3_q0.707] status output
    list $status [lindex [split $output \n] end] \
        [expr {[sweep::read_text [file join $scratch passing doc sweep.md]] eq
            [sweep::read_text [file join $scratch passing build sweep.md]]}]
} -cleanup {
    file delete -force [file join $scratch passing]
} -result {0 {0 of 2 requests failed} 1}

test sweep-65 {a failing sweep exits 1, keeps its report in build and writes no doc copy} -body {
    lassign [sweep_command -command [stub status3] -build [file join $scratch failing build] \
        -doc [file join $scratch failing doc sweep.md] e_318.3e3_* a_100e3_q0.707] status output
    list $status [llength [split $output \n]] [lindex [split $output \n] end] \
        [file exists [file join $scratch failing build sweep.md]] [file exists [file join $scratch failing doc]]
} -cleanup {
    file delete -force [file join $scratch failing]
} -result {1 7 {6 of 6 requests failed} 1 0}

test sweep-66 {a request that fails keeps the doc copy of an earlier sweep as it was} -body {
    file mkdir [file join $scratch earlier doc]
    sweep::write_text [file join $scratch earlier doc sweep.md] "earlier\n"
    lassign [sweep_command -command [stub trace] -build [file join $scratch earlier build] \
        -doc [file join $scratch earlier doc sweep.md] c_100e3_q0.707] status output
    list $status [sweep::read_text [file join $scratch earlier doc sweep.md]]
} -cleanup {
    file delete -force [file join $scratch earlier]
} -result [list 1 "earlier\n"]

test sweep-67 {a bad argument exits 1 with the usage and runs nothing} -body {
    sweep_command -build [file join $scratch bad] e_318e3_q1
} -cleanup {
    file delete -force [file join $scratch bad]
} -result {1 {sweep: no request matches e_318e3_q1}}

file delete -force $scratch
cleanupTests
