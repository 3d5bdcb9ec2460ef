* ruddertune tran: 2.45 GHz tone from the operating point
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param rf_amp=2m
.csparam tone_amp = {rf_amp}
.csparam supply_v = {vdd}

.control
save v(out) v(xdut.xcore.gate) vsup#branch

* the gate bias settles over microseconds, so start from the operating point
tran 2p 25n 0 2p
meas tran vgate_v find v(xdut.xcore.gate) at=0
let vs = tone_amp*sin(2*pi*2.45e9*time)
set filetype=ascii
write tran.raw time v(out) vs

* idle supply power, tone off
alter @vrf[sin] = [ 0 0 2.45e9 ]
tran 10p 2n
meas tran isup_avg avg vsup#branch from=0.5n to=2n
let idle_power_mw = -1000*supply_v*isup_avg
echo "idle_power_mw = $&idle_power_mw"
.endc
.end
