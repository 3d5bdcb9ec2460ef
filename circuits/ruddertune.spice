* ruddertune: macro top level around the drawn core
.include coils.spice

.subckt ruddertune rfin out iref t0 t1 t2 b0 b1 b2 b3 pd vdd gnd

* M1's gate resistance, which capacitance-only extraction leaves out
* The feed from the Cb plates and the fingers' own poly, as layout/core.py prints them
* (gate_feed_ohm plus gate_finger_ohm). In series with RFIN it makes the same noise
* and loss as at the gate, because Cb is a short at 2.45 GHz.
rgate rfin rfin_core 3.16

* input stage, bias and bank
xcore rfin_core src tank iref b0 b1 b2 b3 t0 t1 t2 pd vbn vddf vdd gnd lna_core

* degeneration and load coils
xls src gnd coil_ls
xload tank vdd coil_load

* buffer into the mixer
xbuffer tank out vbn pd vdd gnd lna_buffer

* supply filter and tank decoupling
xfilter vdd vddf gnd lna_filter
xdecap vdd gnd lna_decap

* estimated wire loads outside the core
* The core's own wires, gate and cas among them, come from its extraction.
cw_rfin rfin gnd 10f
cw_src src gnd 10f
cw_tank tank gnd 15f
cw_out out gnd 20f
cw_vbn vbn gnd 10f
.ends ruddertune
