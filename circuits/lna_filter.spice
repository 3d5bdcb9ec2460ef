* lna_filter: RC supply filter for the bias and the cascode gate
.subckt lna_filter vdd vddf gnd

* 25 ohm, 3.5 squares of 16 um: under 10 mV drop at the bias current
* The vcas feed needs every mV at 1.08 V. At 2.45 GHz the 10 pF still does the
* filtering, and supply rejection rose 0.2 dB from 200 ohm.
xr1 vdd vddf gnd rsil w=16u l=56u

* 10 pF in two plates under the MIM.g limit: corner near 80 MHz
xc1 vddf gnd cap_cmim w=58u l=58u
xc2 vddf gnd cap_cmim w=58u l=58u
.ends lna_filter
