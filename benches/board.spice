* Bench board around the macro
* Quiet defaults; a deck sets its drive on a later .param line, which wins, and always its codes.
.param rf_ac=0 rf_amp=0 sup_ac=0 ramp_from=1 ramp_time=100n pd=0 pd_fall=1

* RF source: a 50 ohm port, noiseless in .noise, so NF refers to the source alone
vrf rfs 0 dc 0 ac {rf_ac} sin(0 {rf_amp} 2.45g) portnum 1 z0 50

* off-chip Lg, 14.7 nH with Q = 30 at 2.45 GHz
lg rfs lg_mid 14.7n
rlg lg_mid rfin {15.394e9*14.7n/30}

* RF pad
cpad rfin 0 50f

* supply lead
vsup sup 0 dc {vdd} ac {sup_ac} pwl(0 {vdd*ramp_from} {ramp_time} {vdd})
lsup sup sup_mid 1n
rsup sup_mid vdd 0.5

* reference current into IREF, drawn from the bench supply so power counts it
iiref sup iref dc 100u pwl(0 {100u*ramp_from} {ramp_time} 100u)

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

* power-down pin, driven like the trim pins
* In a transient PD falls to low at pd_fall over 1 ns. The default of 1 s never comes.
vpd pd_drive 0 dc {vdd*pd} pwl(0 {vdd*pd} {pd_fall} {vdd*pd} {pd_fall+1n} 0)
rpd pd_drive pd 1k

* mixer gate load
cmixer out 0 150f

xdut rfin out iref t0 t1 t2 b0 b1 b2 b3 pd vdd 0 ruddertune
