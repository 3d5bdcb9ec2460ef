* lna_decap: tank supply decoupling

* 12 plates of 4.7 pF give 56.6 pF, still 50.9 pF at the 0.9x MIM corner,
* and resonate with the 1 nH supply lead at 670 MHz
.subckt lna_decap vdd gnd
xplate1 vdd gnd cap_cmim w=56u l=56u    $ 3136 um2, under the 5625 um2 MIM.g limit
xplate2 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate3 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate4 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate5 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate6 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate7 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate8 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate9 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate10 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate11 vdd gnd cap_cmim w=56u l=56u    $ same plate
xplate12 vdd gnd cap_cmim w=56u l=56u    $ same plate
.ends lna_decap
