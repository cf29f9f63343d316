densetap tap supply ripple testbench
.option num_threads=1
* An AC source of 1 V on vdd and the input held at 0 V through the 9 ohm source.
* The follower outputs carry the gain stage, whose PMOS gate line follows vdd
* and reaches nx through RP and CP. The gain stage sits at code +0, where every
* slice is steered to the dump node, because that code reads the most ripple.

.param vdd=1.2

Vdd vdd 0 dc {vdd} ac 1
Vin drive 0 0
Rsource_p drive in_p 4.5
Rsource_n drive in_n 4.5

Xtap in_p in_n nx_p nx_n vdd 0 tap

* the follower wells' junctions to the substrate, drawn by the layout generator
.include $ROOT/build/gds/tap.wells.spice
Xwells nx_p nx_n 0 tap_wells

* the gain stage with its own nodesets, and the delay cell's, written by densetap.gain_netlist
.include $ROOT/build/netlist/tap_gain.spice
.include $ROOT/build/netlist/supply.nodeset
Xgain nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap_gain

* receiver input
Vreceiver receiver 0 0.6
Rload_p out_p receiver 25
Rload_n out_n receiver 25

Vsign sign 0 dc 0
Vb5 b5 0 dc 0
Vb4 b4 0 dc 0
Vb3 b3 0 dc 0
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0

.control
ac dec 10 10k 100meg
let rp = v(nx_p) / v(vdd)
let rn = v(nx_n) / v(vdd)
wrdata supply.txt rp rn
.endc

.end
