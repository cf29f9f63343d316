* tap with a negative capacitor, hand-written
.subckt tap in_p in_n nx_p nx_n vdd vss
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
Cw5 a_n vss -2.0e-14
.ends tap
