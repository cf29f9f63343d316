densetap tap power testbench
.option num_threads=1
* Operating point at codes +0, +63 and -63, with the outputs held by the
* receiver loads. Each line of power.txt holds the sign bit, the magnitude, the
* current drawn from vdd and vdd.

.param vdd=1.2

Vdd vdd 0 {vdd}
Vin_p in_p 0 0
Vin_n in_n 0 0

Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap

* the follower wells' junctions to the substrate, drawn by the layout generator
.include $ROOT/build/gds/tap.wells.spice
Xwells nx_p nx_n 0 tap_wells

* first guess of the operating point, written by densetap.nodeset from the schematic netlist
.include $ROOT/build/netlist/whole/tap.nodeset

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
* Loop variables are strings, because a vector lives only in the plot of the analysis that made it.
* The code number carries the sign bit as its hundreds.
op
let supply_level = v(vdd)
set level = "$&supply_level"
foreach code 0 63 163
  let code_sign = floor($code / 100)
  let code_magnitude = $code - 100 * code_sign
  set sgn = "$&code_sign"
  set mag = "$&code_magnitude"
  alter vsign dc = $level * $sgn
  alter vb5 dc = $level * (floor($mag / 32) - 2 * floor($mag / 64))
  alter vb4 dc = $level * (floor($mag / 16) - 2 * floor($mag / 32))
  alter vb3 dc = $level * (floor($mag / 8) - 2 * floor($mag / 16))
  alter vb2 dc = $level * (floor($mag / 4) - 2 * floor($mag / 8))
  alter vb1 dc = $level * (floor($mag / 2) - 2 * floor($mag / 4))
  alter vb0 dc = $level * ($mag - 2 * floor($mag / 2))

  op
  let supply = -i(vdd)
  echo "$sgn $mag $&supply $level" >> power.txt
  echo "code $code done"
end
.endc

.end
