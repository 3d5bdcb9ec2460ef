* written for the tests, in the shape of Magic's extraction of lna_core
.subckt lna_core rfin src tank gate gnd
X0 cas gate src gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
+ pre_layout=0
X1 src gate cas gnd sg13_lv_nmos ad=0.76p pd=4.38u w=4u l=0.13u
X2 src gnd src gnd sg13_lv_nmos ad=0.76p pd=4.38u w=4u l=0.13u
X3 tank vcas cas gnd sg13_lv_nmos ad=0.76p pd=4.38u w=4u l=0.13u
Cw0 gate gnd 1.25e-14
Cw1 rfin gate 4e-15
Cw2 gate cas 2.5f
Cw3 cas gnd 9e-15
Cw4 src gnd 3e-15
Cw5 gate_b gnd 7e-15
X4 gate rfin cap_cmim l=25.8u w=25.8u
.ends
