set out [dict get $argv -out]
file mkdir $out
set channel [open [file join $out design.tcl] w]
puts $channel [join [list [list generator "stub $argv"] [list predicted {tt {fo 318200.0 q 1.001}}] [list unmet {}]] \n]
close $channel
puts "threads $env(OMP_NUM_THREADS)"
puts "met: every row and rule"
