* lna_buffer: source follower into the mixer
.subckt lna_buffer tank out vbn vdd gnd

* follower, 10 fingers of 4 um: gm near 12 mS at 1 mA
xm3 vdd tank out gnd sg13_lv_nmos w=40u l=0.13u ng=10

* sink, 40 fingers of 2 um at 25 uA each, the same fingers as the vbn diode
* The 1 um length keeps the sink's gm and so its noise at OUT low.
xm4 out vbn gnd gnd sg13_lv_nmos w=80u l=1u ng=40
.ends lna_buffer
