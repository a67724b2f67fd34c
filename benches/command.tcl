lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] sizer]
package require ngspice
package require passives

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable resistorSections {nom tt low ll high hh}
}

# SIGNOFF ENVIRONMENT
# The values of SIGNOFF_NAME for each name, every one set and not empty
proc bench::environment {names} {
    global env
    set values {}
    foreach name $names {
        if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set"
        }
        dict set values $name $env(SIGNOFF_$name)
    }
    return $values
}

proc bench::read_text {path what} {
    return [join [gmid::read_lines $path $what] \n]
}

proc bench::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# RESISTOR CORNER
# The kit section whose resistor corner a header loads, from its .lib line or
# from the res parameter file of the continuous model set. Only the resistor
# corner of the section is used, so nom, low and high stand as tt, ll and hh.
proc bench::section {header} {
    variable resistorSections
    set found {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.lib\s+\S+\s+(\S+)\s*$} $line -> section]} {
            lappend found [string tolower $section]
        } elseif {[regexp {parameters_res_(\w+)\.spice} $line -> corner]} {
            if {![dict exists $resistorSections $corner]} {
                error "unknown resistor corner $corner in the header: [string trim $line]"
            }
            lappend found [dict get $resistorSections $corner]
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] == 0} {
        error "the header names no kit section or resistor corner"
    }
    if {[llength $found] > 1} {
        error "the header names the sections [join $found { and }]"
    }
    set section [lindex $found 0]
    passives::corner_of $section
    return $section
}

# NETLIST UNDER TEST
# The text of a netlist whose res_xhigh_po a bench rewrites or gives noise.
# Resistors in a file that it includes would pass unseen, and a netlist
# without any would run with none of the filter's resistors handled.
proc bench::resistor_netlist {path section} {
    set text [read_text $path netlist]
    if {[regexp -line -nocase {^\s*\.(include|inc|lib)\M.*$} $text line]} {
        error "the netlist reads another file, whose resistors would pass unseen: $line"
    }
    set found 0
    foreach {line instance} [ngspice::res_xhigh_po_lines $text $section] {
        set found [expr {$found || $instance ne ""}]
    }
    if {!$found} {
        error "the netlist holds no res_xhigh_po"
    }
    return $text
}

# The temperature of the header's one .temp line
proc bench::temperature {header} {
    set found [regexp -all -inline -line -nocase {^\s*\.temp\s+(\S+)\s*$} $header]
    if {[llength $found] != 2} {
        error "the header holds [expr {[llength $found] / 2}] .temp lines, not one"
    }
    set value [lindex $found 1]
    if {![gmid::finite $value]} {
        error "the header's temperature is not a number: $value"
    }
    return $value
}

# RUNS
# A deck of benches/ with the header and a netlist included below its title
proc bench::simulate {deck folder includes where} {
    set lines {}
    foreach path $includes {
        lappend lines ".include \"[file normalize $path]\""
    }
    return [ngspice::execute $deck $folder $lines $where]
}

proc bench::printed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value]} {
        error "no $name in the ngspice output"
    }
    if {![gmid::finite $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# ENTRY
# A bench script that the sign-off runs calls its main with the values of the
# named SIGNOFF_ variables, and any failure ends it with status 1 under the
# bench's name. Sourced by another script or a test, it does nothing.
proc bench::main {name command {names {}}} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize [info script]]} {
        return
    }
    if {[catch {{*}$command {*}[dict values [environment $names]]} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
