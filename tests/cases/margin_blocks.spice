* Written for the tests: an input stage and a bias with a one-bit DAC
.subckt amp rfin gate drain src vcas gnd
xcb gate rfin cap_cmim w=25.8u l=25.8u
xm1 cas gate src gnd sg13_lv_nmos w=8u l=0.13u ng=2    $ input device
xm2 drain vcas cas gnd sg13_lv_nmos w=16u l=0.13u
+ ng=4
xdummy1 src gnd src gnd sg13_lv_nmos w=4u l=0.13u ng=1
.ends amp

.subckt bias iref b0 pd gate vcas vddf gnd
xsref iref vddf nref gnd sg13_lv_nmos w=2u l=0.13u ng=1
xnref nref iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1
xs0 pcode b0 n0 gnd sg13_lv_nmos w=2u l=0.13u ng=1
xn0 n0 iref gnd gnd sg13_lv_nmos w=4u l=4u ng=1
xpdon vpwr pd vddf vddf sg13_lv_pmos w=192u l=0.2u ng=16
xpcode pcode pcode vpwr vddf sg13_lv_pmos w=24u l=3u ng=1
xprep rep pcode vpwr vddf sg13_lv_pmos w=24u l=3u ng=1
xrep drep rep gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1
xrepc rep vcas drep gnd sg13_lv_nmos w=4u l=0.13u ng=1
xriso rep gate gnd rppd w=0.5u l=44u
xpdrep rep pd gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
.ends bias
