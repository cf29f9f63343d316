densetap tap start-up testbench
* The supply ramps from 0 V, so every node starts at zero current.
* Figures are taken 50 us after the ramp ends.

.param vdd=1.2

Vdd vdd 0 pwl(0 0 100u {vdd})
Vin_p in_p 0 0
Vin_n in_n 0 0
Xtap in_p in_n nx_p nx_n vdd 0 tap

.control
tran 100n 150u
let last = length(time) - 1
let supply = -i(vdd)[last] * 1e6
let headroom_p = v(vdd)[last] - v(nx_p)[last]
let headroom_n = v(vdd)[last] - v(nx_n)[last]
echo "idd_ua = $&supply"
echo "headroom_p_v = $&headroom_p"
echo "headroom_n_v = $&headroom_n"
.endc

.end
