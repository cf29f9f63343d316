* netlist of another cell, hand-written
.subckt tap_core in_p in_n nx_p nx_n vdd vss
X0 vss o_p__a_10_20t0 nx_p nx_p sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 vss o_n nx_n nx_n sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Rw0 in_p in_p__label0xt0 11.9545
Rw1 in_n in_n__label1xt0 11.9545
Rw2 o_p o_p__a_10_20t0 40.2
Rfloat0 vdd 0 1e15
Cw0 in_p__label0xt0 vss 1.0e-14
Cw1 in_n__label1xt0 vss 1.0e-14
Cw2 in_p a_p 5.0e-15
Cw3 in_n a_n__a_30_20t0 5.0e-15
Cw4 a_p vss 2.0e-14
Cw5 a_n__a_30_20t0 vss 1.2e-14
Cw6 a_n vss 8.0e-15
Cw7 a_p a_n 2.0e-15
Cw8 a_p a_p__a_12_20t0 3.0e-15
Cw9 o_p vss 6.0e-15
Cw10 o_p__a_10_20t0 vss 4.0e-15
Cw11 o_n vss 1.0e-14
Cw12 nx_p vss 1.0e-14
Cw13 nx_n vss 1.0e-14
Cw14 nx_p vbp 5.0e-16
Cw15 nx_n vbp 5.0e-16
Cw16 vdd vss 3.0e-14
.ends tap_core
