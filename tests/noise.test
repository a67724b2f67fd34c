package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise.tcl]
package require dvcc
source [file join $root tests compare.tcl]
set casesFolder [file join $root tests cases noise]
set script [file join $root benches noise.tcl]

proc case {name} {
    global casesFolder
    return [file join $casesFolder $name]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# RUNS
# The product point is sized into a folder of its own and the bench runs on
# its four netlists at tt and tt_hot as the sign-off runs it, through the
# command and the SIGNOFF_ variables.
set work [scratch]
set corners {tt {name tt process tt temp 27} tt_hot {name tt_hot process tt temp 125}}
set setupError {}
set simulated 0

proc bench_command {folder header netlist} {
    global script
    return [exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist tclsh $script 2>@1]
}

proc noise_runs {} {
    global root work corners design runs sizer
    set product [file join $work product]
    # status 2 names the unmet x_port rule
    if {[catch {exec tclsh [file join $root sizer size.tcl] -fo 318.3e3 -q 1 -type e -out $product 2>@1} output options]
            && [lindex [dict get $options -errorcode] 2] != 2} {
        error "the sizer failed: $output"
    }
    set design [read_text [file join $product design.tcl]]

    set netlist [file join $work netlist.spice]
    write_text $netlist [join [lmap name {dvcc bias_reference biquad_passives dvcc_biquad} {
        read_text [file join $product $name.spice]
    }] \n]

    set runs {}
    set sizer {}
    dict for {name corner} $corners {
        set folder [file join $work $name]
        file mkdir $folder
        set header [file join $folder header.spice]
        write_text $header [join [concat [ngspice::kit_lines tt [dict get $corner temp]] {{.param vdd=1.8}}] \n]
        set output [bench_command [file join $folder run] $header $netlist]
        if {![regexp -line {^vn_lp_uvrms = (\S+)$} $output -> total] || ![gmid::finite $total]} {
            error "no vn_lp_uvrms from the bench at $name: $output"
        }
        set totals [noise_bench::totals [file join $folder run totals.txt]]
        dict set runs $name [dict create total $total shares [noise_bench::shares $totals]]

        # the sizer's model at the corner, flat as the corner runs read the kit
        set model [dvcc::noise [dvcc::operating [dict get $design dvcc sizing] $corner 1] [dict get $design passives] $corner 1]
        dict set sizer $name [dict create total [expr {1e6 * [dict get $design predicted $name noise]}] \
            model [expr {1e6 * [dict get $model rms]}] shares [dict get $model shares]]
    }
}

proc setup_ok {} {
    global setupError simulated
    if {!$simulated} {
        set simulated 1
        if {[catch noise_runs message]} {
            set setupError $message
        }
    }
    if {$setupError ne ""} {
        error "the noise runs did not run: $setupError"
    }
}

# Shares of the groups that the sizer models, in points of the output power
proc share_misses {name} {
    global runs sizer
    set misses {}
    foreach group {z1 z2 x input resistors} {
        set expected [dict get $sizer $name shares $group]
        set measured [dict get $runs $name shares $group]
        if {abs($measured - $expected) > 5} {
            lappend misses [format "%s %.1f %% against %.1f %%" $group $measured $expected]
        }
    }
    return $misses
}

# ONE POINT AGAINST THE SIZER
test noise-tt-total {the bench at tt against the sizer's prediction within 5 %} -body {
    setup_ok
    miss "noise at tt" [dict get $runs tt total] [dict get $sizer tt total] 0.05
} -result {}

test noise-tt-shares {the shares of z1, z2, x, input and resistors at tt within 5 points of the sizer's} -body {
    setup_ok
    share_misses tt
} -result {}

test noise-tt_hot-total {the bench at tt_hot against the sizer's prediction within 5 %} -body {
    setup_ok
    miss "noise at tt_hot" [dict get $runs tt_hot total] [dict get $sizer tt_hot total] 0.05
} -result {}

test noise-tt_hot-shares {the shares of z1, z2, x, input and resistors at tt_hot within 5 points of the sizer's} -body {
    setup_ok
    share_misses tt_hot
} -result {}

# The sizer's shares come from dvcc::noise here, so its totals at both
# corners and its shares at tt must be the ones that the sizer wrote.
test noise-sizer-model {dvcc::noise gives the totals and the tt shares of design.tcl} -body {
    setup_ok
    set misses {}
    foreach name {tt tt_hot} {
        lappend misses {*}[miss "model at $name" [dict get $sizer $name model] [dict get $sizer $name total] 1e-9]
    }
    dict for {group value} [dict get $design dvcc typical noise shares] {
        lappend misses {*}[miss $group [dict get $sizer tt shares $group] $value 1e-9]
    }
    set misses
} -result {}

# DEVICE TOTALS
test noise-totals-closes {a summary that closes gives the whole and each device} -body {
    noise_bench::totals [case closes.txt]
} -result {whole 1.000000000000e-04 devices {m.xdut.xdvcc.xpair_y1_1.msky130_fd_pr__nfet_01v8 6.000000000000e-05 r.xdut.xpassives.rxr1_1_body 8.000000000000e-05}}

test noise-totals-high-inside {device totals 0.99 % above the whole in power pass} -body {
    dict size [dict get [noise_bench::totals [case high_inside.txt]] devices]
} -result 3

test noise-totals-high-outside {device totals 1.01 % above the whole in power fail} -body {
    noise_bench::totals [case high_outside.txt]
} -returnCodes error -match glob -result {the device totals of *high_outside.txt add up to 0.0001005 V rms, not 0.0001}

test noise-totals-low-inside {device totals 0.99 % below the whole in power pass} -body {
    dict size [dict get [noise_bench::totals [case low_inside.txt]] devices]
} -result 2

test noise-totals-low-outside {device totals 1.01 % below the whole in power fail} -body {
    noise_bench::totals [case low_outside.txt]
} -returnCodes error -match glob -result {the device totals of *low_outside.txt add up to 9.949e-05 V rms, not 0.0001}

# A generator line comes before its device here, and the generators alone
# would not close.
test noise-totals-generators {names that extend a device by a dot or an underscore are left out} -body {
    dict get [noise_bench::totals [case generators.txt]] devices
} -result {m.xdut.xdvcc.xpair_y1_1.msky130_fd_pr__nfet_01v8 6.000000000000e-05 r.xdut.xpassives.rxr1_1_body 8.000000000000e-05}

test noise-totals-no-whole {a summary without onoise_total fails} -body {
    noise_bench::totals [case no_whole.txt]
} -returnCodes error -match glob -result {no onoise_total in *no_whole.txt}

test noise-totals-unparsed {a line without a value fails} -body {
    noise_bench::totals [case unparsed.txt]
} -returnCodes error -match glob -result {unparsed line in *unparsed.txt: onoise_total_r.xdut.xpassives.rxr2_trim_body 1.0e-06}

test noise-totals-not-a-number {a value that is not a number fails} -body {
    noise_bench::totals [case not_a_number.txt]
} -returnCodes error -match glob -result {unparsed line in *not_a_number.txt: onoise_total_r.xdut.xpassives.rxr2_trim_body = nan}

test noise-totals-missing {a missing summary fails} -body {
    noise_bench::totals [case no_such_totals.txt]
} -returnCodes error -match glob -result {no noise summary at *no_such_totals.txt}

# GROUPS
# Each name alone carries the whole output power.
proc group_of {device} {
    set taken {}
    dict for {group share} [noise_bench::shares [dict create whole 1e-4 devices [dict create $device 1e-4]]] {
        if {$share != 0} {
            lappend taken $group [format %.1f $share]
        }
    }
    return $taken
}

foreach {index device group} {
    1 m.xdut.xdvcc.xoutput_z1_1.msky130_fd_pr__pfet_01v8 z1
    2 r.xdut.xdvcc.rxrsink_z1_1_body z1
    3 r.xdut.xdvcc.xrout_z1_1.rend1 z1
    4 m.xdut.xdvcc.xsink_z2_4.msky130_fd_pr__nfet_01v8 z2
    5 r.xdut.xdvcc.rxrout_x_1_body x
    6 r.xdut.xpassives.rxr2_trim_body resistors
    7 r.xdut.xpassives.xr1_12.rend2 resistors
    8 m.xdut.xdvcc.xpair_y1_1.msky130_fd_pr__nfet_01v8 input
    9 m.xdut.xdvcc.xload_diode_1.msky130_fd_pr__pfet_01v8 input
    10 m.xdut.xdvcc.xtail_y_32.msky130_fd_pr__nfet_01v8 tails
    11 m.xdut.xreference.xcore_m1_1.msky130_fd_pr__nfet_01v8 bias
    12 r.xdut.xdvcc.rxrleg_3_body bias
    13 m.xdut.xdvcc.xbias_sink_1.msky130_fd_pr__nfet_01v8 bias
    14 m.xdut.x12.msky130_fd_pr__nfet_01v8 other
    15 m.xdut.xdvcc.xoutput_z1_1_dummy1.msky130_fd_pr__pfet_01v8 z1
    16 m.xdut.xdvcc.xsink_x_4_dummy2.msky130_fd_pr__nfet_01v8 x
    17 m.xdut.xdvcc.xpair_vcm_2_dummy1.msky130_fd_pr__nfet_01v8 input
    18 m.xdut.xdvcc.xtail_x_32_dummy2.msky130_fd_pr__nfet_01v8 tails
    19 m.xdut.xdvcc.xbias_tail_1_dummy1.msky130_fd_pr__nfet_01v8 bias
    20 m.xdut.xdvcc.xoutput_z1_1_dummy3.msky130_fd_pr__pfet_01v8 bias
} {
    test noise-group-$index "$device goes to $group" -body {
        group_of $device
    } -result [list $group 100.0]
}

test noise-shares-sum {the shares of a summary that closes add up to 100} -body {
    set shares [noise_bench::shares [noise_bench::totals [case shares.txt]]]
    set sum 0.0
    dict for {group share} $shares {
        set sum [expr {$sum + $share}]
    }
    list [dict map {group share} $shares {format %.3f $share}] [format %.6f $sum]
} -result {{z1 30.000 z2 0.000 x 0.000 input 25.000 tails 0.000 resistors 15.000 bias 5.000 other 25.000} 100.000000}

# RESISTOR CORNER OF THE HEADER
test noise-section-lib {a .lib line of the kit gives its section} -body {
    bench::section [join [concat [ngspice::kit_lines ll 125] {{.param vdd=1.8}}] \n]
} -result ll

foreach {corner section} {low ll nom tt high hh} {
    test noise-section-res-$corner "parameters_res_$corner.spice of the model set gives $section" -body {
        bench::section [read_text [case header_res_$corner.spice]]
    } -result $section
}

test noise-section-agree {a .lib line and a parameter file that agree give their section} -body {
    bench::section ".lib sky130.lib.spice ll\n.include continuous/parameters_res_low.spice"
} -result ll

test noise-section-none {a header without a section or a parameter file fails} -body {
    bench::section [read_text [case header_none.spice]]
} -returnCodes error -result {the header names no kit section or resistor corner}

test noise-section-disagree {a .lib line and a parameter file that disagree fail} -body {
    bench::section [read_text [case header_disagree.spice]]
} -returnCodes error -result {the header names the sections hh and tt}

test noise-section-unknown-corner {an unknown resistor corner fails} -body {
    bench::section [read_text [case header_res_unknown.spice]]
} -returnCodes error -result {unknown resistor corner mid in the header: .include continuous/parameters_res_mid.spice}

test noise-section-unknown-section {an unknown kit section on the .lib line fails} -body {
    bench::section ".lib sky130.lib.spice nokit"
} -returnCodes error -match glob -result {unknown kit section nokit*}

# ENVIRONMENT
# The test's own SIGNOFF_ variables are put back after each case.
proc save_signoff {} {
    global env savedSignoff
    set savedSignoff [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
}

proc restore_signoff {} {
    global env savedSignoff
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $savedSignoff
}

test noise-environment-set {every variable set gives its value} -setup save_signoff -body {
    array set env {SIGNOFF_DIR run SIGNOFF_HEADER header.spice SIGNOFF_NETLIST netlist.spice}
    bench::environment {DIR HEADER NETLIST}
} -cleanup restore_signoff -result {DIR run HEADER header.spice NETLIST netlist.spice}

test noise-environment-unset {an unset variable fails} -setup save_signoff -body {
    array set env {SIGNOFF_DIR run SIGNOFF_HEADER header.spice}
    bench::environment {DIR HEADER NETLIST}
} -cleanup restore_signoff -returnCodes error -result {SIGNOFF_NETLIST is not set}

test noise-environment-empty {an empty variable fails} -setup save_signoff -body {
    array set env {SIGNOFF_DIR run SIGNOFF_HEADER {} SIGNOFF_NETLIST netlist.spice}
    bench::environment {DIR HEADER NETLIST}
} -cleanup restore_signoff -returnCodes error -result {SIGNOFF_HEADER is not set}

# COMMAND
test noise-command-missing-netlist {the bench command exits with 1 and a message on a missing netlist} -body {
    set netlist [file join $work no_such_netlist.spice]
    set code [catch {bench_command [file join $work missing] [case header_res_nom.spice] $netlist} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] 2] \
        [expr {$output eq "noise: no netlist at $netlist" ? "message" : $output}]
} -result {1 CHILDSTATUS 1 message}

# A netlist that reads another file, or holds no res_xhigh_po, would run with
# resistors that have no body noise.
foreach {name netlistName message} {
    included included.spice {the netlist reads another file, whose resistors would pass unseen: .include "biquad_passives.spice"}
    no-resistor no_resistor.spice {the netlist holds no res_xhigh_po}
} {
    test noise-refused-$name "the bench refuses: $message" -body {
        set folder [file join $work refused_$name]
        list [catch {noise_bench::run $folder [case header_res_nom.spice] \
            [file join $root tests cases rt_bench $netlistName]} message] $message [file exists [file join $folder noise.log]]
    } -result [list 1 $message 0]
}

# SUMMARY
if {$simulated && [catch {
    setup_ok
    puts [format "output noise at Vo2, 1 kHz to 1 MHz: %.2f uVrms at tt against the sizer's %.2f, %.2f at tt_hot against %.2f" \
        [dict get $runs tt total] [dict get $sizer tt total] [dict get $runs tt_hot total] [dict get $sizer tt_hot total]]
    puts "share of the output power in %"
    puts [format "%-10s %8s %8s %8s %8s" group tt sizer tt_hot sizer]
    foreach group [dict keys [dict get $runs tt shares]] {
        set row [list $group]
        foreach name {tt tt_hot} {
            lappend row [format %.2f [dict get $runs $name shares $group]]
            if {[dict exists $sizer $name shares $group]} {
                lappend row [format %.2f [dict get $sizer $name shares $group]]
            } else {
                lappend row -
            }
        }
        puts [format "%-10s %8s %8s %8s %8s" {*}$row]
    }
} message]} {
    puts "no summary of the noise runs: $message"
}

if {$setupError eq ""} {
    file delete -force $work
} else {
    puts "the runs are kept in $work"
}
cleanupTests
