* ruddertune power: idle supply power, VDD pin and IREF
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.csparam supply_v = {vdd}

.control
save vsup#branch

* a failed operating point passes silently into a transient, so read the current from one
tran 10p 2n
meas tran isup_avg avg vsup#branch from=0.5n to=2n
let power_mw = -1000*supply_v*isup_avg
echo "power_mw = $&power_mw"
.endc
.end
