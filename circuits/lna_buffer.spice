* lna_buffer: source follower into the mixer
.subckt lna_buffer tank out vbn vdd gnd

* follower, 24 fingers of 4 um: gm near 25 mS at 2.5 mA
xm3 vdd tank out gnd sg13_lv_nmos w=96u l=0.13u ng=24

* sink, 50 fingers of 2 um at 50 uA each, the same fingers as the vbn diode
xm4 out vbn gnd gnd sg13_lv_nmos w=100u l=0.26u ng=50
.ends lna_buffer
