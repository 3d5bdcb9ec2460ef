* lna_filter: RC supply filter for the bias and the cascode gate
.subckt lna_filter vdd vddf gnd

* 200 ohm, 28 squares of 2 um: about 60 mV drop at the bias current
xr1 vdd vddf gnd rsil w=2u l=56u

* 10 pF in two plates under the MIM.g limit: corner near 80 MHz
xc1 vddf gnd cap_cmim w=58u l=58u
xc2 vddf gnd cap_cmim w=58u l=58u
.ends lna_filter
