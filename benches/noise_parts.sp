* ruddertune noise_parts: every device's noise at OUT at 2.45 GHz
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param rf_ac=1
.csparam emf = {rf_ac}

.control
noise v(out) vrf lin 3 2.44g 2.46g 1
set filetype=ascii
setplot noise1
write parts.raw all
ac lin 3 2.44g 2.46g
let vsrc = emf + 0*v(out)
write noise_gain.raw frequency v(out) vsrc
.endc
.end
