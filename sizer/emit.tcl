set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require emitter

exit [emitter::main $argv]
