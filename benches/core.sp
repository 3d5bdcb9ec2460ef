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
* the port's EMF is rf_ac = 1, so the gain is |v(out)|
meas ac gain_db find vdb(out) at=2.45g
.endc
.end
