# Corner list with a process that the kit does not model

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "nokit"
process = "nokit"
vdd = 1.2
temp = 27
