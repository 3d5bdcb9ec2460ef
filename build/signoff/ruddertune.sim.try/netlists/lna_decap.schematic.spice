* lna_decap
.subckt lna_decap vdd gnd
xc1 vdd gnd cap_cmim w=42u l=42u
.ends lna_decap
