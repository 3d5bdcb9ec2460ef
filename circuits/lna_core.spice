* lna_core: the drawn core, input stage, bias with its DAC, and the cap bank
.include lna_amp.spice
.include lna_bias.spice
.include lna_bank.spice

.subckt lna_core rfin src tank iref b0 b1 b2 b3 t0 t1 t2 pd vbn vddf vdd gnd
xamp rfin gate tank src vcas gnd lna_amp
xbias iref b0 b1 b2 b3 pd gate vbn vcas vddf gnd lna_bias
xbank tank t0 t1 t2 vdd lna_bank
.ends lna_core
