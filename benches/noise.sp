* ruddertune noise: noise figure at 2.45 GHz
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param rf_ac=1
.csparam emf = {rf_ac}

.control
noise v(out) vrf lin 3 2.44g 2.46g
set filetype=ascii
setplot noise1
write noise.raw frequency onoise_spectrum
ac lin 3 2.44g 2.46g
let vsrc = emf + 0*v(out)
write noise_gain.raw frequency v(out) vsrc
.endc
.end
