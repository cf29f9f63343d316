densetap tap start-up testbench
.option num_threads=1
* The supply ramps from 0 V, so every node starts at zero current.
* Figures are taken 50 us after the ramp ends.
* Xcopy_p and Xcopy_n repeat the follower current sources MSP and MSN at their
* terminal voltages, because the extracted netlist renumbers the drawn devices and
* their model values cannot be probed there. The size must equal follower.source
* of the design point, which a unit test compares.

.param vdd=1.2
.param source_w=32u source_l=0.75u source_ng=8

Vdd vdd 0 pwl(0 0 100u {vdd})
Vin_p in_p 0 0
Vin_n in_n 0 0
Xtap in_p in_n nx_p nx_n vdd 0 tap

* the follower wells' junctions to the substrate, drawn by the layout generator
.include $ROOT/build/gds/tap.wells.spice
Xwells nx_p nx_n 0 tap_wells

* copies of the follower current sources, fed by ideal buffers so that they load no tap node
Esource_copy source_copy 0 vdd 0 1
Egate_copy gate_copy 0 xtap.vbp 0 1
Edrain_p drain_p 0 nx_p 0 1
Edrain_n drain_n 0 nx_n 0 1
Xcopy_p drain_p gate_copy source_copy source_copy sg13_lv_pmos w={source_w} l={source_l} ng={source_ng}
Xcopy_n drain_n gate_copy source_copy source_copy sg13_lv_pmos w={source_w} l={source_l} ng={source_ng}

.save all @n.xcopy_p.nsg13_lv_pmos[vds] @n.xcopy_p.nsg13_lv_pmos[vdss] @n.xcopy_n.nsg13_lv_pmos[vds] @n.xcopy_n.nsg13_lv_pmos[vdss]

.control
tran 100n 150u
let last = length(time) - 1
let supply = -i(vdd)[last] * 1e6
let headroom_p = v(vdd)[last] - v(nx_p)[last]
let headroom_n = v(vdd)[last] - v(nx_n)[last]
let vdsat_p = @n.xcopy_p.nsg13_lv_pmos[vdss][last]
let vdsat_n = @n.xcopy_n.nsg13_lv_pmos[vdss][last]
let margin_p = @n.xcopy_p.nsg13_lv_pmos[vds][last] - vdsat_p
let margin_n = @n.xcopy_n.nsg13_lv_pmos[vds][last] - vdsat_n
echo "idd_ua = $&supply"
echo "headroom_p_v = $&headroom_p"
echo "headroom_n_v = $&headroom_n"
echo "vdsat_p_v = $&vdsat_p"
echo "vdsat_n_v = $&vdsat_n"
echo "margin_p_v = $&margin_p"
echo "margin_n_v = $&margin_n"
.endc

.end
