densetap whole tap delay testbench
.option num_threads=1
* Two whole taps in cascade, the second loading nx_p and nx_n of the first, at
* codes +0, +63 and -63. Each code's transfer goes to a file of its own
* (delay_0, delay_63 and delay_163).

.param vdd=1.2

Vdd vdd 0 {vdd}
Vin drive 0 dc 0 ac 1
Edrive_p src_p 0 drive 0 0.5
Edrive_n src_n 0 drive 0 -0.5
Rsource_p src_p in_p 4.5
Rsource_n src_n in_n 4.5

Xfirst in_p in_n mid_p mid_n out1_p out1_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap
Xsecond mid_p mid_n end_p end_n out2_p out2_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap

* the follower wells' junctions to the substrate, drawn by the layout generator
.include $ROOT/build/gds/tap.wells.spice
Xwells_first mid_p mid_n 0 tap_wells
Xwells_second end_p end_n 0 tap_wells

* receiver inputs
Vreceiver receiver 0 0.6
Rload1_p out1_p receiver 25
Rload1_n out1_n receiver 25
Rload2_p out2_p receiver 25
Rload2_n out2_n receiver 25

Vsign sign 0 dc 0
Vb5 b5 0 dc 0
Vb4 b4 0 dc 0
Vb3 b3 0 dc 0
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0

.control
* The code number carries the sign bit as its hundreds.
op
let supply_level = v(vdd)
set level = "$&supply_level"
foreach code 0 63 163
  let code_sign = floor($code / 100)
  let on = floor(($code - 100 * code_sign + 62) / 63)
  set sgn = "$&code_sign"
  set all = "$&on"
  alter vsign dc = $level * $sgn
  alter vb5 dc = $level * $all
  alter vb4 dc = $level * $all
  alter vb3 dc = $level * $all
  alter vb2 dc = $level * $all
  alter vb1 dc = $level * $all
  alter vb0 dc = $level * $all
  ac lin 51 1.7e9 2.2e9
  let transfer = (v(mid_p) - v(mid_n)) / (v(in_p) - v(in_n))
  wrdata delay_$code transfer
  echo "code $code done"
end
.endc

.end
