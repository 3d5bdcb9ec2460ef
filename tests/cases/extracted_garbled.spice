* lna_core, extracted by Magic
.subckt lna_core rfin gate gnd
Cw0 gate gnd twelve
.ends
