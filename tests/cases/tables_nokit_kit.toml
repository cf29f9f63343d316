# Corner list of a kit that is not on this machine

kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
