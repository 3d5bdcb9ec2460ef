* lna_bias: replica bias for M1 with the 4-bit current trim, the cascode gate and the M4 bias
.subckt lna_bias iref b0 b1 b2 b3 pd gate vbn vcas vddf gnd

* NMOS current units
* The 47 units are drawn as one common-centroid array, ringed by dummy units with
* every terminal on gnd.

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
* mirror alone and does not move with the code. Sources sit on vpwr, which the
* power-down switch cuts; the wells stay on vddf.

* power-down switch
xpdon vpwr pd vddf vddf sg13_lv_pmos w=192u l=0.2u ng=16    $ wide for the mirrors' headroom; 0.2 um L cuts its leakage when off at 85 C to a quarter

* base mirror
xpbase1 pbase pbase vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ 25 uA at low overdrive for headroom, 3 um L for output resistance
xpbase2 pbase pbase vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbase3 pbase pbase vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbase4 pbase pbase vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbrep1 rep pbase vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ two units: 50 uA, the 16 base codes of the replica
xpbrep2 rep pbase vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xpbvbn1 vbn pbase vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ 25 uA into the vbn diode

* trim mirror
xptrim1 pcode pcode vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrim2 pcode pcode vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrim3 pcode pcode vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrim4 pcode pcode vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit
xptrep1 rep pcode vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ half the trim current, 3.125 uA a code to the replica
xptrep2 rep pcode vpwr vddf sg13_lv_pmos w=24u l=3u ng=1    $ same unit

* replica stack
* A slice of M1 under a slice of M2 at M1's and M2's own current density, with the
* cascode gate shared, so the replica's drain sits on M1's drain at every code,
* corner and supply. With the replica as a plain diode the two drains part by
* 0.1 to 0.3 V and the DAC loses 6 to 10 % at this current density.
xrep1 drep rep srep gnd sg13_lv_nmos w=4u l=0.13u ng=1    $ two of M1's 32 fingers, so M1 runs at 16 times 3.125 (16 + B) uA
xrep2 drep rep srep gnd sg13_lv_nmos w=4u l=0.13u ng=1    $ same finger
xrepc1 rep vcas drep gnd sg13_lv_nmos w=8u l=0.13u ng=1    $ two of M2's 32 fingers
xrepc2 rep vcas drep gnd sg13_lv_nmos w=8u l=0.13u ng=1    $ same finger
xrdeg srep gnd gnd rsil w=1u l=6u    $ about 50 ohm with its contacts, near 16 times the Ls model's 2.3 ohm, so the ratio holds as M1's source rises
xcrep rep gnd cap_cmim w=50u l=50u    $ 3.75 pF, settles rep in a few ns

* gate feed, four equal segments of rppd
* About 90 kohm in all: its noise stays under 0.01 in F - 1, and with Cb at 2 pF the
* gate still settles in about 1 us.
xriso1 rep riso_a gnd rppd w=0.5u l=44u    $ 22.5 kohm
xriso2 riso_a riso_b gnd rppd w=0.5u l=44u    $ same segment
xriso3 riso_b riso_c gnd rppd w=0.5u l=44u    $ same segment
xriso4 riso_c gate gnd rppd w=0.5u l=44u    $ same segment

* cascode gate
* A short, narrow diode tracks M2's Vgs over process and temperature, so M1's drain
* stays about 0.3 V up at code 15 at every corner. Its feed has a wide PMOS pair
* of its own: a unit of the 24/3 um mirror would need 0.23 V across it at 1.08 V
* and -20 C, and vcas leaves it only 0.15 to 0.2 V there.
xncas pcas iref gnd gnd sg13_lv_nmos w=16u l=4u ng=4    $ four reference units' worth, 25 uA
xpcasd pcas pcas vpwr vddf sg13_lv_pmos w=128u l=0.3u ng=8    $ weak inversion, 0.09 to 0.13 V of saturation voltage
xpcas vcas pcas vpwr vddf sg13_lv_pmos w=128u l=0.3u ng=8    $ same as its diode
xmcas vcas vcas gnd gnd sg13_lv_nmos w=0.36u l=0.13u ng=1    $ vcas = M2's Vgs plus about 0.3 V at code 15
xccas vcas gnd cap_cmim w=36u l=36u    $ 1.95 pF, RF ground for M2's gate

* M4 bias
xvbn1 vbn vbn gnd gnd sg13_lv_nmos w=2u l=1u ng=1    $ one of the 48 M4 fingers at 25 uA, so M4 sinks 1.2 mA
xcvbn vbn gnd cap_cmim w=36u l=36u    $ 1.95 pF, shorts the mirror's noise before it reaches M4's gate

* power-down holds
* Behind R_iso and the bias capacitors, never on the RF gate.
xpdrep rep pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1    $ rep, and through R_iso M1's gate, to ground
xpdcas vcas pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1    $ M2 off
xpdvbn vbn pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1    $ the sink off
.ends lna_bias
