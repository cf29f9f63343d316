* Extracted delay cell cut down to its signal devices, written for the model tests (model_extracted_stray_device)
.subckt tap in_p in_n nx_p nx_n vdd vss
X0 in_p__t0 a_p__t0 cap_cmim l=4.5u w=4.5u
X1 in_n__t0 a_n__t0 cap_cmim l=4.5u w=4.5u
X2 a_p__t1 o_p__t0 vss rppd l=3.3u w=1u b=0 postsim=1
X3 a_n__t1 o_n__t0 vss rppd l=3.3u w=1u b=0 postsim=1
X4 o_p__t1 a_n__t2 cap_cmim l=3.75u w=3.75u
X5 o_n__t1 a_p__t2 cap_cmim l=3.75u w=3.75u
X6 a_p__t3 rb1 vss rhigh l=13u w=0.5u b=0 postsim=1
X7 a_n__t3 rb2 vss rhigh l=13u w=0.5u b=0 postsim=1
X8 nx_p__t0 o_p vss nx_p__t0 sg13_lv_pmos w=40u l=0.13u pre_layout=0
X9 vss o_p nx_p__t1 nx_p__t0 sg13_lv_pmos w=40u l=0.13u pre_layout=0
X10 nx_n__t0 o_n vss nx_n__t0 sg13_lv_pmos w=80u l=0.13u pre_layout=0
X11 nx_p vbp vdd vdd sg13_lv_pmos w=32u l=0.75u pre_layout=0
X12 vdd vbp nx_n vdd sg13_lv_pmos w=32u l=0.75u pre_layout=0
X13 nx_n o_p vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
Rfloat0 body1 0 1e15
Rw0 in_p in_p__t0 10
Rw1 in_n in_n__t0 10
Rw2 a_p__t0 a_p__t1 20
Rw3 a_p__t1 a_p__t2 20
Rw4 a_p__t1 a_p__t3 20
Rw5 a_n__t0 a_n__t1 20
Rw6 a_n__t1 a_n__t2 20
Rw7 a_n__t1 a_n__t3 20
Rw8 o_p__t0 o_p__t1 15
Rw9 o_p__t1 o_p 60
Rw10 o_n__t0 o_n__t1 15
Rw11 o_n__t1 o_n 60
Rw12 nx_p__t0 nx_p 5
Rw13 nx_p__t1 nx_p 5
Rw14 nx_n__t0 nx_n 5
Rw15 vdd vdd__t0 3
Cw0 a_p__t1 vss 4e-15
Cw1 a_n__t1 vss 4e-15
Cw2 a_p__t1 a_n__t1 0.7e-15
Cw3 o_p o_n 0.2e-15
Cw4 nx_p vdd__t0 10e-15
Cw5 nx_n vdd 10e-15
Cw6 o_p__t1 body1 1e-15
Cw7 body1 vss 2e-15
Cw8 vdd vss 50e-15
.ends tap
