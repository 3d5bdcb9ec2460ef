* lna_amp: cascode input stage with its DC block
.subckt lna_amp rfin gate drain src vddf gnd

* DC block, five 1 pF plates
* The bottom plates face RFIN, whose low impedance hides their substrate capacitance.
xcb1 gate rfin cap_cmim w=25.8u l=25.8u
xcb2 gate rfin cap_cmim w=25.8u l=25.8u
xcb3 gate rfin cap_cmim w=25.8u l=25.8u
xcb4 gate rfin cap_cmim w=25.8u l=25.8u
xcb5 gate rfin cap_cmim w=25.8u l=25.8u

* input device, 60 fingers of 4 um: C_g near 0.43 pF and gm near 38 mS at 3 mA
xm1 cas gate src gnd sg13_lv_nmos w=240u l=0.13u ng=60

* end dummies, off
xdummy1 src gnd src gnd sg13_lv_nmos w=4u l=0.13u ng=1
xdummy2 src gnd src gnd sg13_lv_nmos w=4u l=0.13u ng=1

* cascode, 40 fingers of 4 um: two thirds of M1 keeps the tank's drain capacitance down
xm2 drain vddf cas gnd sg13_lv_nmos w=160u l=0.13u ng=40
.ends lna_amp
