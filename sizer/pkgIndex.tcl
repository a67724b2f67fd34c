package ifneeded gmid 1.0 [list source [file join $dir gmid.tcl]]
package ifneeded biquad 1.0 [list source [file join $dir biquad.tcl]]
