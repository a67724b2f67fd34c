exec kill -KILL [pid]
after 5000
