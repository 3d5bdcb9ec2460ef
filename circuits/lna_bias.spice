* lna_bias: replica bias for M1 with the 4-bit current trim, and the M4 bias
.subckt lna_bias iref b0 b1 b2 b3 gate vbn vddf gnd

* NMOS current units
* The layout will draw the 47 units and the two replica fingers as one common-centroid
* array, ringed by dummy units with every terminal on gnd, which also fill its spare slots.

* reference diode, IREF over 16 units
xsref iref vddf nref gnd sg13_lv_nmos w=32u l=0.13u ng=16    $ always on, 2 um a unit like the trim switches
xnref1 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ unit at 6.25 uA, 4 um L for low DIBL and mismatch
xnref2 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref3 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref4 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref5 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref6 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref7 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref8 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref9 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref10 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref11 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref12 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref13 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref14 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref15 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnref16 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit

* base leg
xsbase pbase vddf nbase gnd sg13_lv_nmos w=32u l=0.13u ng=16    $ always on, 2 um a unit
xnbase1 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase2 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase3 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase4 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase5 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase6 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase7 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase8 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase9 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase10 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase11 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase12 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase13 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase14 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase15 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xnbase16 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit

* trim bit 0
xs0 pcode b0 n0 gnd sg13_lv_nmos w=2u l=0.13u ng=1    $ 2 um a unit keeps the on drop near 10 mV
xn0u1 n0 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit

* trim bit 1
xs1 pcode b1 n1 gnd sg13_lv_nmos w=4u l=0.13u ng=2    $ 2 um a unit keeps the on drop near 10 mV
xn1u1 n1 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn1u2 n1 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit

* trim bit 2
xs2 pcode b2 n2 gnd sg13_lv_nmos w=8u l=0.13u ng=4    $ 2 um a unit keeps the on drop near 10 mV
xn2u1 n2 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn2u2 n2 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn2u3 n2 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn2u4 n2 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit

* trim bit 3
xs3 pcode b3 n3 gnd sg13_lv_nmos w=16u l=0.13u ng=8    $ 2 um a unit keeps the on drop near 10 mV
xn3u1 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn3u2 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn3u3 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn3u4 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn3u5 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn3u6 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn3u7 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit
xn3u8 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1    $ same unit

* PMOS mirrors
* The base and trim currents get their own diodes, so the vbn feed taps the base
* mirror alone and does not move with the code.

* base mirror
xpbase1 pbase pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ 25 uA at low overdrive for headroom, 3 um L for output resistance
xpbase2 pbase pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbase3 pbase pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbase4 pbase pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbrep1 rep pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbrep2 rep pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbrep3 rep pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbrep4 rep pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbvbn1 vbn pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbvbn2 vbn pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbvbn3 vbn pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbvbn4 vbn pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit

* trim mirror
xptrim1 pcode pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrim2 pcode pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrim3 pcode pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrim4 pcode pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrep1 rep pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrep2 rep pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrep3 rep pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrep4 rep pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit

* M1 replica
* The replica drain sits one resistor drop below its gate, so its Vds stays near
* the 0.5 V on M1 while the code raises Vgs. Without the shift the M1 ratio sags by
* about 2.5 % from code 0 to code 15.
xrep1 drep rep gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1    $ one of the 60 M1 fingers, so M1 runs at 30 I_B
xrep2 drep rep gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1    $ same finger
xrshift rep drep gnd rppd w=2u l=18u    $ about 2.2 kohm: the replica Vds falls with the code as the cascode node does
xcrep rep gnd cap_cmim w=50u l=50u    $ 3.75 pF, settles rep in about 5 ns
xriso rep gate gnd rppd w=0.5u l=45u    $ 23 kohm, 100 to 150 ns with 4.45 to 6.45 pF on the gate

* M4 bias
xvbn1 vbn vbn gnd gnd sg13_lv_nmos w=2u l=0.26u ng=1    $ one of the 50 M4 fingers at 50 uA, so M4 sinks 2.5 mA
xvbn2 vbn vbn gnd gnd sg13_lv_nmos w=2u l=0.26u ng=1    $ same finger
.ends lna_bias
