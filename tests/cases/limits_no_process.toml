# a corner without its process
kind = "analog"

[[corner]]
name = "tt"
vdd = 3.3
temp = 27
