* ruddertune ac: voltage gain at 2.45 GHz and peak-gain frequency
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param rf_ac=1
.csparam emf = {rf_ac}

.control
op
let vout_dc_v = v(out)
let isup_ma = -1000*i(vsup)
echo "vout_dc_v = $&vout_dc_v"
echo "isup_ma = $&isup_ma"

* 2.5 MHz grid, wide enough for the untrimmed tank at every corner
ac lin 721 1.6g 3.4g
let vsrc = emf + 0*v(out)
set filetype=ascii
write ac.raw frequency v(out) v(xdut.tank) vsrc
.endc
.end
