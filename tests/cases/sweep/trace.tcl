puts "sizing"
error "no candidate"
