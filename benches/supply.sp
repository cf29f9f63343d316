densetap tap supply ripple testbench
.option num_threads=1
* An AC source of 1 V on vdd and the input held at 0 V through the 9 ohm source.
* 47 fF on each follower output stands in for the Gm array input.

.param vdd=1.2

Vdd vdd 0 dc {vdd} ac 1
Vin drive 0 0
Rsource_p drive in_p 4.5
Rsource_n drive in_n 4.5

Xtap in_p in_n nx_p nx_n vdd 0 tap

* the follower wells' junctions to the substrate, drawn by the layout generator
.include $ROOT/build/gds/tap.wells.spice
Xwells nx_p nx_n 0 tap_wells

Carray_p nx_p 0 47f
Carray_n nx_n 0 47f

.control
ac dec 10 10k 100meg
let rp = v(nx_p) / v(vdd)
let rn = v(nx_n) / v(vdd)
wrdata supply.txt rp rn
.endc

.end
