* ruddertune stability: mu from 0.1 to 10 GHz, output port at the buffer
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15

* port 2 behind a DC block, so its 50 ohm leaves the buffer's bias alone
cblock out port2 1n
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let vout_dc_v = v(out)
let isup_ma = -1000*i(vsup)
echo "vout_dc_v = $&vout_dc_v"
echo "isup_ma = $&isup_ma"

sp dec 100 0.1g 10g
set filetype=ascii
write stability.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
