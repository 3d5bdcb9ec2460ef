* Lumped coil models, outside the drawn core

* series loss for the given Q at w0 = 15.394e9 rad/s (2.45 GHz), winding capacitance across
.subckt coil p n l=3n q=10 cw=20f
lcoil p mid {l}
rloss mid n {15.394e9*l/q}
cwind p n {cw}
.ends coil

* degeneration coil under M1's source
* The core's source strap (13.2 um long and 32.42 um wide, as layout/core.py prints it)
* adds 2.4 pH as a flat strip. Extraction gives no inductance.
.subckt coil_ls p n
lstrap p strap 0.0024n
x1 strap n coil l=1.5n q=10 cw=5f
.ends coil_ls

* tank coil from the tank to the tank supply node
.subckt coil_load p n
x1 p n coil l=1.2n q=10 cw=30f
.ends coil_load
