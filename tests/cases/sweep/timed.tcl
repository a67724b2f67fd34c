set out [dict get $argv -out]
file mkdir $out
set start [clock milliseconds]
after 300
set channel [open [file join $out times.txt] w]
puts $channel "$start [clock milliseconds]"
close $channel
puts stderr "refused: a timed stand-in"
exit 1
