namespace eval spice {}

# The ports of one subcircuit and its element lines, continuations joined.
# Only X lines may stand inside it. what names the file in the messages.
proc spice::read_subcircuit {path cell {what netlist}} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # JOIN CONTINUATION LINES
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set elements {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {![string match {[xX]*} $line]} {
            error "unparsed line in $path: $line"
        }
        lappend elements $line
    }

    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    return [dict create ports $ports lines $elements]
}
