* written for the tests, in the shape of Magic's extraction of lna_core
.subckt lna_core rfin gate gnd
Cw0 gate gnd twelve
.ends
