* Written for the tests: a bench board and a top level around lna_core
.param pd=0

.subckt top rfin out iref b0 pd vdd gnd
xcore rfin src tank iref b0 pd vddf gnd lna_core
xm3 vdd tank out gnd sg13_lv_nmos w=48u l=0.13u ng=12
rfilter vdd vddf 25
cw_src src gnd 10f
.ends top

vsup vdd 0 dc 1.2
rpd pd_drive pd 1k
xdut rfin out iref b0 pd vdd 0 top
