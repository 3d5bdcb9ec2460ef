* ruddertune compression: gain of one 2.45 GHz tone at two levels, for the model's gm3
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15

* At the re-ranged current the gain stays flat within 0.01 dB up to -25 dBm and falls
* 0.2 dB at -20 dBm and 1.1 dB at -15 dBm, so the upper level sits where it compresses.
.param low_dbm=-30 high_dbm=-18
.csparam low_dbm = {low_dbm}
.csparam high_dbm = {high_dbm}

.control
save v(out)
set filetype=ascii

* each level from the operating point, 5 ns to settle and a 20 ns window of 49 cycles
setplot const
let amp = sqrt(8*50*1e-3*10^(low_dbm/10))
alter @vrf[sin] = [ 0 $&amp 2.45e9 ]
tran 2p 25n 0 2p
let vs = amp*sin(2*pi*2.45e9*time)
write compression_low.raw time v(out) vs

* amp lives in the const plot, where the next run's let vs still finds it
setplot const
let amp = sqrt(8*50*1e-3*10^(high_dbm/10))
alter @vrf[sin] = [ 0 $&amp 2.45e9 ]
tran 2p 25n 0 2p
let vs = amp*sin(2*pi*2.45e9*time)
write compression_high.raw time v(out) vs
.endc
.end
