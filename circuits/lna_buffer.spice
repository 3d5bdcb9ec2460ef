* lna_buffer: source follower into the mixer
.subckt lna_buffer tank out vbn vdd gnd

* follower, 12 fingers of 4 um: gm near 14 mS at 1.2 mA
* Below 1.2 mA the follower's and sink's noise push NF at bias code 0 and slow_hot past 3.4 dB.
xm3 vdd tank out gnd sg13_lv_nmos w=48u l=0.13u ng=12

* sink, 48 fingers of 2 um at 25 uA each, the same fingers as the vbn diode
* The 1 um length keeps the sink's gm and so its noise at OUT low.
xm4 out vbn gnd gnd sg13_lv_nmos w=96u l=1u ng=48
.ends lna_buffer
