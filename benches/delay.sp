densetap tap delay testbench
.option num_threads=1
* Two taps in cascade, the second loading nx_p and nx_n of the first. Every
* follower output carries the gain stage, which is simulated from its schematic
* until it is laid out, with its outputs on the receiver's 25 ohm. The bench
* runs codes +0, +63 and -63, and each code's transfer goes to a file of its
* own (delay_0, delay_63 and delay_163).

.param vdd=1.2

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

* the gain stage on each tap's outputs with its own nodesets, and the delay cells', written by densetap.gain_netlist
.include $ROOT/build/netlist/tap_gain.spice
.include $ROOT/build/netlist/delay.nodeset
Xgain_first mid_p mid_n out1_p out1_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap_gain
Xgain_second end_p end_n out2_p out2_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap_gain

* receiver inputs
Vreceiver receiver 0 0.6
Rload1_p out1_p receiver 25
Rload1_n out1_n receiver 25
Rload2_p out2_p receiver 25
Rload2_n out2_n receiver 25

* code +63 first, the operating point of the nodesets
Vsign sign 0 dc 0
Vb5 b5 0 dc {vdd}
Vb4 b4 0 dc {vdd}
Vb3 b3 0 dc {vdd}
Vb2 b2 0 dc {vdd}
Vb1 b1 0 dc {vdd}
Vb0 b0 0 dc {vdd}

.control
* The code number carries the sign bit as its hundreds. The supply level is
* read from the source, which spares an operating point.
let supply_level = @vdd[dc]
set level = "$&supply_level"
foreach code 63 0 163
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
