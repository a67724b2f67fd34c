set out [dict get $argv -out]
file mkdir $out
set channel [open [file join $out design.tcl] w]
puts $channel [join [list [list generator "stub $argv"] [list predicted {tt {fo 318200.0 q 1.001}}] \
    [list unmet {x_port 0.03212 hd3 -41.27}]] \n]
close $channel
puts "unmet row x_port: 0.03212"
puts "unmet: x_port, hd3"
exit 2
