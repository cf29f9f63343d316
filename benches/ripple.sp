densetap tap supply ripple rejection testbench
.option num_threads=1
* For each code, the in-band transconductance at 1.95 GHz from the input, and
* the transconductance from an AC source on vdd to the output currents from
* 10 kHz to 100 MHz. The zero codes of both sign bits are run too, because the
* in-band figure is taken as Y(c) - Y(0). The same sweep writes the terminal
* ripple of every slice's p-side units (ripple_units.txt), and each code's
* operating point writes the small-signal values of the slices' first units
* (ripple_gm.txt, sign, magnitude, then gm_n ids_n gds_n gmb_n gm_p ids_p gds_p
* for slices 0 to 5). The gate networks' own figures go to ripple_gate.txt (each
* code's gate drive a_n and a_p at 1.95 GHz, the p side's RN and RP, the b0
* tails' gm and gds and RD), and the ripple of the bias lines, the p side's gates,
* the dump node and out_p to ripple_lines.txt.

.param vdd=1.2

Vdd vdd 0 dc {vdd} ac 0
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

.control
* Loop variables are strings, because a vector lives only in the plot of the analysis that made it.
* The code number carries the sign bit as its hundreds.
set appendwrite
op
let supply_level = v(vdd)
set level = "$&supply_level"
foreach code 0 1 2 4 8 16 32 63 100 163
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

  * probe each slice's first units
  op
  set units = ""
  foreach position 32 16 08 04 02 01
    let gm_n = @n.xtap.xmunp{$position}.nsg13_lv_nmos[gm]
    let ids_n = @n.xtap.xmunp{$position}.nsg13_lv_nmos[ids]
    let gds_n = @n.xtap.xmunp{$position}.nsg13_lv_nmos[gds]
    let gmb_n = @n.xtap.xmunp{$position}.nsg13_lv_nmos[gmb]
    let gm_p = @n.xtap.xmupp{$position}.nsg13_lv_pmos[gm]
    let ids_p = @n.xtap.xmupp{$position}.nsg13_lv_pmos[ids]
    let gds_p = @n.xtap.xmupp{$position}.nsg13_lv_pmos[gds]
    set units = "$units $&gm_n $&ids_n $&gds_n $&gmb_n $&gm_p $&ids_p $&gds_p"
  end
  echo "$sgn $mag$units" >> ripple_gm.txt
  let r_n = @n.xtap.xrnp.nr1[r_ac]
  let r_p = @n.xtap.xrpp.nr1[r_ac]
  let gm_tn = @n.xtap.xmtn0.nsg13_lv_nmos[gm]
  let gds_tn = @n.xtap.xmtn0.nsg13_lv_nmos[gds]
  let gm_tp = @n.xtap.xmtp0.nsg13_lv_pmos[gm]
  let gds_tp = @n.xtap.xmtp0.nsg13_lv_pmos[gds]
  let r_d = @n.xtap.xrdp.nr1[r_ac]
  set bias = "$&r_n $&r_p $&gm_tn $&gds_tn $&gm_tp $&gds_tp $&r_d"

  * in-band transconductance
  alter vin ac = 1
  alter vdd ac = 0
  ac lin 1 1.95g 1.95g
  let y = (i(vsense_p) - i(vsense_n)) / (v(in_p) - v(in_n))
  let code_sign = 0 * y + $sgn
  let code_magnitude = 0 * y + $mag
  wrdata ripple_signal.txt y code_sign code_magnitude
  let a_n = (v(xtap.gn_p) - v(xtap.gn_n)) / (v(nx_p) - v(nx_n))
  let a_p = (v(xtap.gp_p) - v(xtap.gp_n)) / (v(nx_p) - v(nx_n))
  let a_n_re = real(a_n)
  let a_n_im = imag(a_n)
  let a_p_re = real(a_p)
  let a_p_im = imag(a_p)
  echo "$sgn $mag $&a_n_re $&a_n_im $&a_p_re $&a_p_im $bias" >> ripple_gate.txt

  * supply transconductance to each output
  alter vin ac = 0
  alter vdd ac = 1
  ac dec 10 10k 100meg
  let yd = (i(vsense_p) - i(vsense_n)) / v(vdd)
  let yp = i(vsense_p) / v(vdd)
  let yn = i(vsense_n) / v(vdd)
  let code_sign = 0 * yd + $sgn
  let code_magnitude = 0 * yd + $mag
  wrdata ripple_supply.txt yd yp yn code_sign code_magnitude

  * write the bias lines' and the p side's gate ripple
  let line_n = v(xtap.vbn)
  let line_p = v(xtap.vbpg)
  let gate_n = v(xtap.gn_p)
  let gate_p = v(xtap.gp_p)
  let follower = v(nx_p)
  let tail_n = v(xtap.vbnt)
  let tail_p = v(xtap.vbpt)
  let dump = v(xtap.dump)
  let output = v(out_p)
  wrdata ripple_lines.txt line_n line_p gate_n gate_p follower tail_n tail_p dump output code_sign code_magnitude

  * write the units' terminal ripple
  foreach slice 0 1 2 3 4 5
    let vn{$slice} = v(xtap.gn_p) - v(xtap.tn{$slice})
    let vp{$slice} = v(xtap.tp{$slice}) - v(xtap.gp_p)
    let dn{$slice} = v(xtap.d{$slice}_p) - v(xtap.tn{$slice})
    let bn{$slice} = 0 - v(xtap.tn{$slice})
    let dp{$slice} = v(xtap.tp{$slice}) - v(xtap.d{$slice}_p)
  end
  wrdata ripple_units.txt vn0 vn1 vn2 vn3 vn4 vn5 vp0 vp1 vp2 vp3 vp4 vp5 dn0 dn1 dn2 dn3 dn4 dn5 bn0 bn1 bn2 bn3 bn4 bn5 dp0 dp1 dp2 dp3 dp4 dp5 code_sign code_magnitude
  echo "code $code done"
end

* Move the threshold of each slice's first p-side unit by 5 mV from its own, one unit at a time, at code +63 where every slice is
* on, and write the differential supply transconductance of each sweep (ripple_shift.txt, type 0 for NMOS and 1 for
* PMOS, the slice and the shift). The kit draws its MOS mismatch mostly as such a shift, so the post takes each unit's share of
* the mismatch from these sweeps, with the drain conductance and the body effect of the shifted unit included.
alter vsign dc = 0
alter vb5 dc = $level
alter vb4 dc = $level
alter vb3 dc = $level
alter vb2 dc = $level
alter vb1 dc = $level
alter vb0 dc = $level
alter vin ac = 0
alter vdd ac = 1
set shift = 0.005
set type = 0
foreach kind n p
  set slice = 0
  foreach position 32 16 08 04 02 01
    let threshold_own = @n.xtap.xmu{$kind}p{$position}.nsg13_lv_{$kind}mos[delvto]
    set own = "$&threshold_own"
    let threshold_moved = threshold_own + $shift
    set moved = "$&threshold_moved"
    alter @n.xtap.xmu{$kind}p{$position}.nsg13_lv_{$kind}mos[delvto] = $moved
    ac dec 10 10k 100meg
    let yd = (i(vsense_p) - i(vsense_n)) / v(vdd)
    let shift_type = 0 * yd + $type
    let shift_slice = 0 * yd + $slice
    let shift_volts = 0 * yd + $shift
    wrdata ripple_shift.txt yd shift_type shift_slice shift_volts
    alter @n.xtap.xmu{$kind}p{$position}.nsg13_lv_{$kind}mos[delvto] = $own
    let next = $slice + 1
    set slice = "$&next"
  end
  echo "shifts of the $kind units done"
  let next_type = $type + 1
  set type = "$&next_type"
end

* Lengthen each slice's first p-side unit by 2 nm in the same way (ripple_length.txt, the shift in metres). The kit
* also draws each device's length with a sigma of a few nm, and at the units' short length that moves their drain
* conductance, which no threshold shift gives; the post takes this share from these sweeps and the kit's length sigma.
set length_shift = 2e-9
set type = 0
foreach kind n p
  set slice = 0
  foreach position 32 16 08 04 02 01
    let length_nominal = @n.xtap.xmu{$kind}p{$position}.nsg13_lv_{$kind}mos[l]
    set nominal = "$&length_nominal"
    let length_moved = length_nominal + $length_shift
    set moved = "$&length_moved"
    alter @n.xtap.xmu{$kind}p{$position}.nsg13_lv_{$kind}mos[l] = $moved
    ac dec 10 10k 100meg
    let yd = (i(vsense_p) - i(vsense_n)) / v(vdd)
    let shift_type = 0 * yd + $type
    let shift_slice = 0 * yd + $slice
    let shift_metres = 0 * yd + $length_shift
    wrdata ripple_length.txt yd shift_type shift_slice shift_metres
    alter @n.xtap.xmu{$kind}p{$position}.nsg13_lv_{$kind}mos[l] = $nominal
    let next = $slice + 1
    set slice = "$&next"
  end
  echo "length shifts of the $kind units done"
  let next_type = $type + 1
  set type = "$&next_type"
end
.endc

.end
