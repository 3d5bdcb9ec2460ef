* ruddertune supply: supply-to-output gain against voltage gain at 2.45 GHz
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param rf_ac=1 sup_ac=0
.csparam emf = {rf_ac}

.control
ac lin 3 2.44g 2.46g
let vsrc = emf + 0*v(out)
set filetype=ascii
write supply_rf.raw frequency v(out) vsrc

alter @vrf[acmag] = 0
alter @vsup[acmag] = 1
ac lin 3 2.44g 2.46g
write supply_vdd.raw frequency v(out) v(sup)
.endc
.end
