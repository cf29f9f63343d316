densetap tap gain stage bias testbench
.option num_threads=1
* Operating point at code +63 (full) and code 0 (zero) at the corner's vdd, and
* at code +63 with vdd 10 mV higher (step). Each line of bias.txt holds the
* case, the role, the device, the quantity and its value, as the model reports
* it (PMOS values in the PMOS's own polarity). Each code is a DC sweep of two
* points, so that the step is solved by continuation from the full case: the
* step moves the tail currents by about 2e-4 of their value, near the error of
* two operating points solved apart at the default tolerance.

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
* current sources that carry the array's current or bias it
set sources_n = ( mtn0 mtn1 mtn2 mtn3 mtn4 mtn5 mgn3 mgnc3 mgn5 mgnc5 mgn4 )
set sources_p = ( mtp0 mtp1 mtp2 mtp3 mtp4 mtp5 mgp3 mgpc3 mgp5 mgpc5 mgp4 )

* first unit of each slice, p side
set units_n = ( munp32 munp16 munp08 munp04 munp02 munp01 )
set units_p = ( mupp32 mupp16 mupp08 mupp04 mupp02 mupp01 )

* Loop variables are strings, because a vector lives only in the plot of the analysis that made it.
op
let supply_level = v(vdd)
set level = "$&supply_level"
let stepped_level = supply_level + 0.01
set stepped = "$&stepped_level"
echo "* case role device quantity value" > bias.txt

* keep every quantity that the cases read, because a DC sweep stores only what is saved
save v(vdd)
foreach device $sources_n $units_n
  save @n.xtap.x{$device}.nsg13_lv_nmos[vsat] @n.xtap.x{$device}.nsg13_lv_nmos[ids]
end
foreach device $sources_p $units_p
  save @n.xtap.x{$device}.nsg13_lv_pmos[vsat] @n.xtap.x{$device}.nsg13_lv_pmos[ids]
end
foreach gate mss msc msd
  foreach slice 0 1 2 3 4 5
    foreach side p n
      save @n.xtap.x{$gate}{$slice}{$side}n.nsg13_lv_nmos[vds] @n.xtap.x{$gate}{$slice}{$side}n.nsg13_lv_nmos[vgs]
      save @n.xtap.x{$gate}{$slice}{$side}p.nsg13_lv_pmos[vds] @n.xtap.x{$gate}{$slice}{$side}p.nsg13_lv_pmos[vgs]
    end
  end
end
save @n.xtap.xmtp0.nsg13_lv_pmos[cjd] @n.xtap.xmtp0.nsg13_lv_pmos[cgdol] @n.xtap.xmtp0.nsg13_lv_pmos[cgd]

* case, code level and point of its code's sweep
set cases = ( zero full step )
set points = ( 0 0 1 )
foreach index 1 2 3
  set case = $cases[$index]
  set point = $points[$index]

  * sweep the code's two supplies once, at code 0 and then at +63
  if $index < 3
    set code_level = 0
    if $index = 2
      set code_level = $level
    end
    alter vb5 dc = $code_level
    alter vb4 dc = $code_level
    alter vb3 dc = $code_level
    alter vb2 dc = $code_level
    alter vb1 dc = $code_level
    alter vb0 dc = $code_level
    dc vdd $level $stepped 0.01
  end
  let supply = v(vdd)[$point]
  echo "$case supply vdd v $&supply" >> bias.txt

  * read the sources and units
  foreach device $sources_n
    let vsat = @n.xtap.x{$device}.nsg13_lv_nmos[vsat][$point]
    let ids = @n.xtap.x{$device}.nsg13_lv_nmos[ids][$point]
    echo "$case source $device vsat $&vsat" >> bias.txt
    echo "$case source $device ids $&ids" >> bias.txt
  end
  foreach device $sources_p
    let vsat = @n.xtap.x{$device}.nsg13_lv_pmos[vsat][$point]
    let ids = @n.xtap.x{$device}.nsg13_lv_pmos[ids][$point]
    echo "$case source $device vsat $&vsat" >> bias.txt
    echo "$case source $device ids $&ids" >> bias.txt
  end
  foreach device $units_n
    let vsat = @n.xtap.x{$device}.nsg13_lv_nmos[vsat][$point]
    echo "$case unit $device vsat $&vsat" >> bias.txt
  end
  foreach device $units_p
    let vsat = @n.xtap.x{$device}.nsg13_lv_pmos[vsat][$point]
    echo "$case unit $device vsat $&vsat" >> bias.txt
  end

  * read the steering gates and the b0 tail at +63
  if $index = 2
    foreach gate mss msc msd
      foreach slice 0 1 2 3 4 5
        foreach side p n
          let vds = @n.xtap.x{$gate}{$slice}{$side}n.nsg13_lv_nmos[vds][0]
          let vgs = @n.xtap.x{$gate}{$slice}{$side}n.nsg13_lv_nmos[vgs][0]
          echo "$case steer {$gate}{$slice}{$side}n vds $&vds" >> bias.txt
          echo "$case steer {$gate}{$slice}{$side}n vgs $&vgs" >> bias.txt
          let vds = @n.xtap.x{$gate}{$slice}{$side}p.nsg13_lv_pmos[vds][0]
          let vgs = @n.xtap.x{$gate}{$slice}{$side}p.nsg13_lv_pmos[vgs][0]
          echo "$case steer {$gate}{$slice}{$side}p vds $&vds" >> bias.txt
          echo "$case steer {$gate}{$slice}{$side}p vgs $&vgs" >> bias.txt
        end
      end
    end
    foreach quantity cjd cgdol cgd
      let value = @n.xtap.xmtp0.nsg13_lv_pmos[{$quantity}][0]
      echo "$case tail mtp0 $quantity $&value" >> bias.txt
    end
  end
  echo "case $case done"
end
.endc

.end
