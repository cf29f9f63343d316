densetap tap supply ripple testbench
.option num_threads=1
* An AC source of 1 V on vdd and the input held at 0 V through the 9 ohm source.
* Each follower output carries the delay bench's equivalent of the gain stage's input.

.param vdd=1.2
.param carray=110f
.param rarray=36

Vdd vdd 0 dc {vdd} ac 1
Vin drive 0 0
Rsource_p drive in_p 4.5
Rsource_n drive in_n 4.5

Xtap in_p in_n nx_p nx_n vdd 0 tap

* the follower wells' junctions to the substrate, drawn by the layout generator
.include $ROOT/build/gds/tap.wells.spice
Xwells nx_p nx_n 0 tap_wells

Rarray_p nx_p array_p {rarray}
Rarray_n nx_n array_n {rarray}
Carray_p array_p 0 {carray}
Carray_n array_n 0 {carray}

.control
ac dec 10 10k 100meg
let rp = v(nx_p) / v(vdd)
let rn = v(nx_n) / v(vdd)
wrdata supply.txt rp rn
.endc

.end
