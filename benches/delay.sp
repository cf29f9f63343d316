densetap tap delay testbench
.option num_threads=1
* Two taps in cascade, the second loading nx_p and nx_n of the first.
* Until the gain stage is laid out, carray in series with rarray stands in
* for its input on every follower output. Both are fitted to the whole tap's
* schematic (Hand calculation of the delay cell, section Gain stage load).

.param vdd=1.2
.param carray=110f
.param rarray=36

Vdd vdd 0 {vdd}
Vin drive 0 dc 0 ac 1
Edrive_p src_p 0 drive 0 0.5
Edrive_n src_n 0 drive 0 -0.5
Rsource_p src_p in_p 4.5
Rsource_n src_n in_n 4.5

Xfirst in_p in_n mid_p mid_n vdd 0 tap
Xsecond mid_p mid_n end_p end_n vdd 0 tap

* the follower wells' junctions to the substrate, drawn by the layout generator
.include $ROOT/build/gds/tap.wells.spice
Xwells_first mid_p mid_n 0 tap_wells
Xwells_second end_p end_n 0 tap_wells

Rarray_mid_p mid_p array_mid_p {rarray}
Rarray_mid_n mid_n array_mid_n {rarray}
Rarray_end_p end_p array_end_p {rarray}
Rarray_end_n end_n array_end_n {rarray}
Carray_mid_p array_mid_p 0 {carray}
Carray_mid_n array_mid_n 0 {carray}
Carray_end_p array_end_p 0 {carray}
Carray_end_n array_end_n 0 {carray}

.control
ac lin 51 1.7e9 2.2e9
let transfer = (v(mid_p) - v(mid_n)) / (v(in_p) - v(in_n))
wrdata delay.txt transfer
.endc

.end
