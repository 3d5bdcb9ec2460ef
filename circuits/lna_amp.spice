* lna_amp: cascode input stage with its DC block
.subckt lna_amp rfin gate drain src vcas gnd

* DC block, two 1 pF plates
* Small enough that the 90 kohm gate feed settles in about 1 us. The bottom plates
* face RFIN, whose low impedance hides their substrate capacitance.
xcb1 gate rfin cap_cmim w=25.8u l=25.8u
xcb2 gate rfin cap_cmim w=25.8u l=25.8u

* input device, 32 fingers of 4 um
* Narrower than the power-constrained optimum of about 220 um: at 0.8 to 1.6 mA the
* wider device runs in weak inversion, and 128 um gave 0.3 dB less NF at slow_hot.
xm1 cas gate src gnd sg13_lv_nmos w=128u l=0.13u ng=32

* end dummies, off
xdummy1 src gnd src gnd sg13_lv_nmos w=4u l=0.13u ng=1
xdummy2 src gnd src gnd sg13_lv_nmos w=4u l=0.13u ng=1

* cascode, 32 fingers of 8 um, twice M1's width
* At half M1's current density its Vgs is about 50 mV lower at code 15, which M1's
* drain and the vcas feed share at 1.08 V. The schematic's NF at slow_hot and code 0
* fell 0.04 dB with it, at the best tank code, while a narrower M2 lowered the gain
* and raised NF. Each finger sits in series with one of M1's, so the cascode node is
* their shared diffusion and carries no contact.
xm2 drain vcas cas gnd sg13_lv_nmos w=256u l=0.13u ng=32

* cascode end dummies, off, in the end stacks beside M1's, so on src
xdummy3 src gnd src gnd sg13_lv_nmos w=8u l=0.13u ng=1
xdummy4 src gnd src gnd sg13_lv_nmos w=8u l=0.13u ng=1
.ends lna_amp
