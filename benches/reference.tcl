namespace eval reference_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable schematic [file join $root build product bias_reference.spice]
    variable cell bias_reference

    # Nets of each start-up device and the deck's nets that it is copied
    # onto. Each drain sits behind its own 0 V source.
    variable copies {
        startup_pulldown {start pulldown_drain ng copy_ng vss 0}
        startup_inject {pg inject_drain start copy_start vss 0}
    }
    variable labels {ng pg start}
    variable figures {idd_ua iref_ua idvcc_ua itail_na isink_na ipulldown_na iinject_na istart_na}
}
source [file join $reference_bench::root benches command.tcl]

# COPIES
# The start-up devices of the sizer's subcircuit, each unit on the deck's
# nets with its model and parameters as written.
proc reference_bench::copy_lines {text} {
    variable copies
    set lines {}
    set counts [dict map {role nets} $copies {expr 0}]
    set copying 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\+} $line] && $copying} {
            error "a continuation of a start-up device is not read: [string trim $line]"
        }
        set copying 0
        if {![regexp -nocase {^\s*x(startup_[a-z]+)_\d+\s} $line -> role] || ![dict exists $copies [string tolower $role]]} {
            continue
        }
        set role [string tolower $role]
        set copying 1
        set fields [regexp -all -inline {\S+} $line]
        set parameters [lrange $fields 6 end]
        if {[llength $fields] < 8 || [string match *=* [lindex $fields 5]]} {
            error "unparsed start-up device: [string trim $line]"
        }
        foreach key {w l} {
            set found [lsearch -all -inline -regexp $parameters "(?i)^$key="]
            if {[llength $found] != 1} {
                error "the start-up device has [llength $found] values of $key: [string trim $line]"
            }
            set value [lindex [split [lindex $found 0] =] 1]
            if {![gmid::finite $value] || $value <= 0} {
                error "the start-up device's $key is no length: [string trim $line]"
            }
        }
        set nets {}
        foreach net [lrange $fields 1 4] {
            if {![dict exists $copies $role [string tolower $net]]} {
                error "the start-up device is on $net, which the deck does not copy: [string trim $line]"
            }
            lappend nets [dict get $copies $role [string tolower $net]]
        }
        lappend lines [join [list [lindex $fields 0]_copy {*}$nets {*}[lrange $fields 5 end]]]
        dict incr counts $role
    }
    dict for {role count} $counts {
        if {$count == 0} {
            error "no $role in the reference"
        }
    }
    return $lines
}

# LABELLED NETS
# A net that the cell does not hold becomes a node of its own under the E
# source. A plain run refuses it as singular, but under a shunt option it
# reads 0 V and the copy a plausible current, so every copied net must stand
# in the cell's subcircuit.
proc reference_bench::check_labels {text} {
    variable cell
    variable labels
    set inside 0
    set found 0
    set nets {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match {\**} [lindex $fields 0]]} {
            continue
        }
        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            set inside [string equal -nocase [lindex $fields 1] $cell]
            if {$inside} {
                set found 1
                lappend nets {*}[string tolower [lrange $fields 2 end]]
            }
        } elseif {[string equal -nocase [lindex $fields 0] .ends]} {
            set inside 0
        } elseif {$inside} {
            foreach field [lrange $fields 1 end] {
                if {![string match *=* $field]} {
                    lappend nets [string tolower $field]
                }
            }
        }
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    foreach net $labels {
        if {$net ni $nets} {
            error "the netlist's $cell holds no net $net"
        }
    }
}

# FIGURES
proc reference_bench::figures {log} {
    variable figures
    set values {}
    foreach name $figures {
        dict set values $name [bench::printed $log $name]
    }
    return $values
}

# RUN
# The figures at a corner, from the deck on the header and the cells
proc reference_bench::run {corner folder header netlist} {
    variable schematic
    set folder [file normalize $folder]
    file mkdir $folder
    check_labels [bench::read_text $netlist netlist]
    if {![file readable $schematic]} {
        error "no reference at $schematic, run make netlist"
    }
    set copies [bench::write_text [file join $folder copies.spice] \
        [join [copy_lines [bench::read_text $schematic reference]] \n]]
    return [figures [bench::simulate [file join $bench::root benches reference.sp] $folder \
        [list $header $netlist $copies] " at $corner"]]
}

proc reference_bench::main {corner folder header netlist} {
    dict for {name value} [run $corner $folder $header $netlist] {
        puts "$name = $value"
    }
}

bench::main reference reference_bench::main {CORNER DIR HEADER NETLIST}
