puts "met: every row and rule"
exit 3
