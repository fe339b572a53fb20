# a corner that gives res and leaves cap out
kind = "analog"

[[corner]]
name = "ss_hot"
process = "ss"
res = "high"
vdd = 3.0
temp = 125
