source [file join [file dirname [file normalize [info script]]] command.tcl]

namespace eval noise_bench {
    variable closure 0.01           ;# device totals against the whole, in power

    # Device groups by instance name inside the block, first match wins. A
    # unit's dummy fingers go with it. A flat extracted netlist falls into
    # other.
    variable groups {
        z1 {^xdvcc\.x(output|sink|rout|rsink)_z1_\d+(_dummy[12])?$}
        z2 {^xdvcc\.x(output|sink|rout|rsink)_z2_\d+(_dummy[12])?$}
        x {^xdvcc\.x(output|sink|rout|rsink)_x_\d+(_dummy[12])?$}
        input {^xdvcc\.x(pair|load)_\w+_\d+(_dummy[12])?$}
        tails {^xdvcc\.xtail_\w+_\d+(_dummy[12])?$}
        resistors {^xpassives\.}
        bias {^(xdvcc|xreference)\.}
    }
}

# RUN
# Returns the log of .noise on a copy of the netlist with the body sources.
proc noise_bench::run {folder header netlist} {
    set folder [file normalize $folder]
    file mkdir $folder
    set section [bench::section [bench::read_text $header header]]
    set noisy [bench::write_text [file join $folder noisy.spice] \
        [ngspice::body_noise [bench::resistor_netlist $netlist $section] $section]]
    return [bench::simulate [file join $bench::root benches noise.sp] $folder [list $header $noisy] " at $section"]
}

# DEVICE TOTALS
# The summary that the deck prints: the whole output noise and each device's
# own, in V rms. A name that extends another one by a dot or an underscore is
# one generator of that device and is left out. The device totals must add up
# to the whole in power, so that a generator taken for a device fails.
proc noise_bench::totals {path} {
    variable closure
    set names {}
    set whole ""
    foreach line [split [string trim [bench::read_text $path "noise summary"]] \n] {
        if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> name value] || ![gmid::finite $value]} {
            error "unparsed line in $path: $line"
        }
        if {$name eq "onoise_total"} {
            set whole $value
        } elseif {[regexp {^onoise_total[._](.+)$} $name -> device]} {
            dict set names $device $value
        }
    }
    if {$whole eq "" || $whole <= 0} {
        error "no onoise_total in $path"
    }
    set devices {}
    dict for {device value} $names {
        set own 1
        foreach shorter [dict keys $names] {
            if {[string length $shorter] < [string length $device]
                    && [string first $shorter $device] == 0
                    && [string index $device [string length $shorter]] in {. _}} {
                set own 0
                break
            }
        }
        if {$own} {
            dict set devices $device $value
        }
    }
    set power 0.0
    dict for {device value} $devices {
        set power [expr {$power + $value * $value}]
    }
    if {abs($power / ($whole * $whole) - 1) > $closure} {
        error [format "the device totals of %s add up to %.4g V rms, not %.4g" $path [expr {sqrt($power)}] $whole]
    }
    return [dict create whole $whole devices $devices]
}

# Share of the output power of each group in %, from the device totals
proc noise_bench::shares {totals} {
    variable groups
    set power [dict create]
    foreach group [concat [dict keys $groups] other] {
        dict set power $group 0.0
    }
    set whole [dict get $totals whole]
    dict for {device value} [dict get $totals devices] {
        # m.xdut.xdvcc.xoutput_z1_1.msky130_fd_pr__pfet_01v8, and the body
        # source of XR1_1 as r.xdut.xpassives.rxr1_1_body
        set path [regsub {^[a-z]\.xdut\.} $device {}]
        lassign [split $path .] block instance
        regsub {^r(x\S+)_body$} $instance {\1} instance
        set instance $block.$instance
        set taken other
        dict for {group pattern} $groups {
            if {[regexp $pattern $instance]} {
                set taken $group
                break
            }
        }
        dict set power $taken [expr {[dict get $power $taken] + $value * $value}]
    }
    return [dict map {group value} $power {expr {100 * $value / ($whole * $whole)}}]
}

proc noise_bench::main {} {
    set values [bench::environment {DIR HEADER NETLIST}]
    set log [run [dict get $values DIR] [dict get $values HEADER] [dict get $values NETLIST]]
    set totals [totals [file join [file normalize [dict get $values DIR]] totals.txt]]
    set printed [bench::printed $log vn_lp_uvrms]
    if {abs($printed / (1e6 * [dict get $totals whole]) - 1) > 1e-6} {
        error "the printed noise $printed uV rms is not the summary's [dict get $totals whole] V rms"
    }
    puts [format "vn_lp_uvrms = %.6g" $printed]
}

bench::main noise noise_bench::main
