set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root sizer]
package require sizer

exit [sizer::main $argv [file join $root signoff dvcc_biquad.limits.toml]]
