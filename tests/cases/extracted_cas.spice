* written for the tests, in the shape of Magic's extraction of lna_core
.subckt lna_core rfin src tank gnd
X0 xamp_cas gate src gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
+ pre_layout=0
X1 tank vcas xamp_cas gnd sg13_lv_nmos ad=0.76p pd=4.38u w=4u l=0.13u
Cw0 src xamp_cas 1.6e-14
Cw1 xamp_cas tank 3.2e-14
Cw2 gate xamp_cas 3.5f
Cw3 gnd xamp_cas 0.0015p
Cw4 xamp_cas_b gnd 9e-15
C5 xamp_cas gnd 2e-15
Cw6 tank gnd 5e-15
.ends
