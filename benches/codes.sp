densetap tap gain code testbench
.option num_threads=1
* Every signed code at 100 MHz and at 1.95 GHz. The input is driven from the
* 9 ohm differential source and each output is loaded by 25 ohm to 0.6 V, the
* receiver input. Y is the differential output current, taken out of the tap,
* over the differential input voltage, and H is the delay cell's own transfer
* from the input to the follower outputs, against which the post judges the sign.

.param vdd=1.2

Vdd vdd 0 {vdd}
Vin drive 0 dc 0 ac 1
Edrive_p src_p 0 drive 0 0.5
Edrive_n src_n 0 drive 0 -0.5
Rsource_p src_p in_p 4.5
Rsource_n src_n in_n 4.5

Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap

* the follower wells' junctions to the substrate, drawn by the layout generator
.include $ROOT/build/gds/tap.wells.spice
Xwells nx_p nx_n 0 tap_wells

* first guess of the operating point, written by densetap.nodeset from the schematic netlist
.include $ROOT/build/netlist/whole/tap.nodeset

* receiver input
Vreceiver receiver 0 0.6
Vsense_p out_p load_p 0
Vsense_n out_n load_n 0
Rload_p load_p receiver 25
Rload_n load_n receiver 25

Vsign sign 0 dc 0
Vb5 b5 0 dc 0
Vb4 b4 0 dc 0
Vb3 b3 0 dc 0
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0

* keep only what the loop reads, so that 128 operating points and their AC runs stay small
.save v(vdd) v(in_p) v(in_n) v(nx_p) v(nx_n) i(vsense_p) i(vsense_n)

.control
* Loop variables are strings, because a vector lives only in the plot of the analysis that made it.
op
let supply_level = v(vdd)
set level = "$&supply_level"
foreach sgn 0 1
 foreach mag 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  * set the control levels of this code
  alter vsign dc = $level * $sgn
    alter vb5 dc = $level * (floor($mag / 32) - 2 * floor($mag / 64))
    alter vb4 dc = $level * (floor($mag / 16) - 2 * floor($mag / 32))
    alter vb3 dc = $level * (floor($mag / 8) - 2 * floor($mag / 16))
    alter vb2 dc = $level * (floor($mag / 4) - 2 * floor($mag / 8))
    alter vb1 dc = $level * (floor($mag / 2) - 2 * floor($mag / 4))
    alter vb0 dc = $level * ($mag - 2 * floor($mag / 2))

  * one operating point, Y and H at both frequencies, written as wrdata would write them
  ac lin 38 100meg 1.95g
  let y = (i(vsense_p) - i(vsense_n)) / (v(in_p) - v(in_n))
  let h = (v(nx_p) - v(nx_n)) / (v(in_p) - v(in_n))
  let low_re = real(y[0])
  let low_im = imag(y[0])
  let low_h_re = real(h[0])
  let low_h_im = imag(h[0])
  let high_re = real(y[37])
  let high_im = imag(y[37])
  let high_h_re = real(h[37])
  let high_h_im = imag(h[37])
  echo "1e8 $&low_re $&low_im 1e8 $&low_h_re $&low_h_im 1e8 $sgn 0 1e8 $mag 0" >> codes.txt
  echo "1.95e9 $&high_re $&high_im 1.95e9 $&high_h_re $&high_h_im 1.95e9 $sgn 0 1.95e9 $mag 0" >> codes.txt
  echo "code sign $sgn magnitude $mag done"
 end
end
.endc

.end
