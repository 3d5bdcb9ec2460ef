* lna_buffer: source follower into the mixer
.subckt lna_buffer tank out vbn pd vdd gnd

* follower, 12 fingers of 4 um: gm near 14 mS at 1.2 mA
* Below 1.2 mA the follower's and sink's noise push NF at bias code 0 and slow_hot past 3.4 dB.
xm3 drain tank out gnd sg13_lv_nmos w=48u l=0.13u ng=12

* power-down switch in the follower's drain
* With PD high the sink's gate sits at ground, but 96 um of L = 1 um still leaks
* about 1 uA at full Vds at 85 C on fast silicon. In series with this switch it
* leaks under 0.7 uA, and OUT is left undriven. It costs 0.01 dB of NF.
xpdf drain pd vdd vdd sg13_lv_pmos w=96u l=0.13u ng=8

* sink, 48 fingers of 2 um at 25 uA each, the same fingers as the vbn diode
* The 1 um length keeps the sink's gm and so its noise at OUT low.
xm4 out vbn gnd gnd sg13_lv_nmos w=96u l=1u ng=48
.ends lna_buffer
