* ruddertune: macro top level, leaves with estimated wire loads
.include coils.spice

.subckt ruddertune rfin out iref t0 t1 t2 b0 b1 b2 b3 vdd gnd

* input stage and degeneration
xamp rfin gate tank src vddf gnd lna_amp
xls src gnd coil_ls

* bias and trim DAC
xbias iref b0 b1 b2 b3 gate vbn vddf gnd lna_bias

* load tank
xload tank vdd coil_load
xbank tank t0 t1 t2 vdd lna_bank

* buffer into the mixer
xbuffer tank out vbn vdd gnd lna_buffer

* supply filter and tank decoupling
xfilter vdd vddf gnd lna_filter
xdecap vdd gnd lna_decap

* estimated wire loads
cw_rfin rfin gnd 10f
cw_gate gate gnd 15f
cw_src src gnd 20f
cw_tank tank gnd 30f
cw_out out gnd 20f
cw_vbn vbn gnd 10f
.ends ruddertune
