* ruddertune core: voltage gain at 2.45 GHz at the nominal codes
.include circuits/lna_buffer.spice
.include circuits/lna_filter.spice
.include circuits/lna_decap.spice
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param rf_ac=1

.control
ac lin 3 2.44g 2.46g
* Voltage gain is twice OUT over the port's EMF, which is rf_ac = 1.
meas ac out_db find vdb(out) at=2.45g
let gain_db = out_db + 20*log10(2)
echo "gain_db = $&gain_db"

.endc
.end
