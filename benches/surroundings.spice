* The core with its neighbours as the top level and the bench board place them,
* for block benches that read the core's pins.
* The zero-volt sources in M1's source and the buffer's supply read their currents.
* The core comes first, then the other blocks in the top level's order, so a
* mismatch sample draws the same devices in the same order as the macro's decks.
.include circuits/coils.spice

xcore rfin_core src tank iref b0 b1 b2 b3 t0 t1 t2 pd vbn vddf vdd 0 lna_core
vls src src_coil 0
xls src_coil 0 coil_ls
xload tank vdd coil_load
xbuffer tank out vbn pd buffer_vdd 0 lna_buffer
vbuffer vdd buffer_vdd 0
xfilter vdd vddf 0 lna_filter
xdecap vdd 0 lna_decap

* M1's gate resistance as the top level places it
rgate rfin rfin_core 3.16

* the top level's estimated wire loads outside the core
cw_rfin rfin 0 10f
cw_src src 0 10f
cw_tank tank 0 15f
cw_out out 0 20f
cw_vbn vbn 0 10f

* the bench board's source, quiet until a bench drives it, with a probe of the input current
vrf rfs 0 dc 0 ac 0 portnum 1 z0 50
lg rfs lg_mid 14.7n
rlg lg_mid pad {15.394e9*14.7n/30}
cpad pad 0 50f
vin pad rfin 0

* supply lead, reference and mixer load from the bench board
vsup sup 0 dc {vdd}
lsup sup sup_mid 1n
rsup sup_mid vdd 0.5
iiref sup iref dc 100u
cmixer out 0 150f

* trim pins from vdd or ground through 1 kohm
vt0 t0_drive 0 dc {vdd*(floor(tank_code/1)-2*floor(tank_code/2))}
vt1 t1_drive 0 dc {vdd*(floor(tank_code/2)-2*floor(tank_code/4))}
vt2 t2_drive 0 dc {vdd*(floor(tank_code/4)-2*floor(tank_code/8))}
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
vb0 b0_drive 0 dc {vdd*(floor(bias_code/1)-2*floor(bias_code/2))}
vb1 b1_drive 0 dc {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
vb2 b2_drive 0 dc {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
vb3 b3_drive 0 dc {vdd*(floor(bias_code/8)-2*floor(bias_code/16))}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k

* power-down pin, low
vpd pd_drive 0 dc 0
rpd pd_drive pd 1k
