* lna_bias: M1 replica bias with 4-bit current trim, buffer sink bias
.subckt lna_bias iref b0 b1 b2 b3 gate vbn vddf gnd

* The 47 NMOS units below share one common-centroid array with the replica fingers.
* Dummy units (all terminals on gnd) ring the array and fill its empty slot.

* reference diode
xsref iref vddf nref gnd sg13_lv_nmos w=32u l=0.13u ng=16 ; always on, same stack as the trim legs
xnref1 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref2 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref3 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref4 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref5 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref6 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref7 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref8 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref9 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref10 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref11 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref12 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref13 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref14 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref15 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching
xnref16 nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit, 6.25 uA, long L for matching

* base leg
xsbase pbase vddf nbase gnd sg13_lv_nmos w=32u l=0.13u ng=16 ; always on, one finger per unit
xnbase1 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase2 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase3 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase4 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase5 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase6 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase7 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase8 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase9 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase10 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase11 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase12 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase13 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase14 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase15 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xnbase16 nbase iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit

* trim bit 0
xs0 pcode b0 n0 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ; one finger per unit
xn0u1 n0 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit

* trim bit 1
xs1 pcode b1 n1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 ; one finger per unit
xn1u1 n1 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn1u2 n1 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit

* trim bit 2
xs2 pcode b2 n2 gnd sg13_lv_nmos w=8u l=0.13u ng=4 ; one finger per unit
xn2u1 n2 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn2u2 n2 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn2u3 n2 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn2u4 n2 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit

* trim bit 3
xs3 pcode b3 n3 gnd sg13_lv_nmos w=16u l=0.13u ng=8 ; one finger per unit
xn3u1 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn3u2 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn3u3 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn3u4 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn3u5 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn3u6 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn3u7 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit
xn3u8 n3 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1 ; unit

* PMOS mirrors, 25 uA units
xpbase1 pbase pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; base diode
xpbase2 pbase pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; base diode
xpbase3 pbase pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; base diode
xpbase4 pbase pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; base diode
xprep1 rep pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; base current to replica
xprep2 rep pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; base current to replica
xprep3 rep pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; base current to replica
xprep4 rep pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; base current to replica
xpvbn1 vbn pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; vbn diode feed
xpvbn2 vbn pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; vbn diode feed
xpvbn3 vbn pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; vbn diode feed
xpvbn4 vbn pbase vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; vbn diode feed
xpcode1 pcode pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; trim diode
xpcode2 pcode pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; trim diode
xpcode3 pcode pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; trim diode
xpcode4 pcode pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; trim diode
xptrim1 rep pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; trim current to replica
xptrim2 rep pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; trim current to replica
xptrim3 rep pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; trim current to replica
xptrim4 rep pcode vddf vddf sg13_lv_pmos w=24u l=3u ng=1 ; trim current to replica

* M1 replica
xrep1 drep rep gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 ; one M1 finger, M1 is 30 times larger
xrep2 drep rep gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 ; one M1 finger
xrshift rep drep gnd rppd w=2u l=5.2u ; level shift
xcrep rep gnd cap_cmim w=50u l=50u ; 3.75 pF
xriso rep gate gnd rppd w=0.5u l=45u ; 20 kohm

* M4 bias
xvbn1 vbn vbn gnd gnd sg13_lv_nmos w=2u l=0.26u ng=1 ; one M4 finger at 50 uA, M4 is 25 times larger
xvbn2 vbn vbn gnd gnd sg13_lv_nmos w=2u l=0.26u ng=1 ; one M4 finger
.ends lna_bias
