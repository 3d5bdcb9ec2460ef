* written for the tests, in the shape of Magic's extraction of lna_core
.subckt lna_core rfin tank gnd
Cw0 xamp_cas tank 3.2e-14
Cw1 xamp_cas gnd 1,5f
.ends
