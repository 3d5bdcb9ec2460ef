* ruddertune core: voltage gain at 2.45 GHz at the nominal codes
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=0
.param rf_ac=1

.control
ac lin 1 2.45g 2.45g
* the port's EMF is rf_ac = 1, so the gain is |v(out)|
let gain_db = vdb(out)[0]
echo "gain_db = $&gain_db"
.endc
.end
