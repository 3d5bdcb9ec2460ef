* lna_decap: tank supply decoupling
.subckt lna_decap vdd gnd
* 25 plates of 42 x 42 um, 66 pF at 1.5 fF/um2; each plate below the 5625 um2 MIM.g limit
xc1 vdd gnd cap_cmim w=42u l=42u
.ends lna_decap
