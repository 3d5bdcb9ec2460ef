* ruddertune startup: gate bias after a supply and IREF ramp
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param ramp_from=0 ramp_time=100n

.control
save v(xdut.xcore.gate)
tran 1n 3u 0 2n
set filetype=ascii
write startup.raw time v(xdut.xcore.gate)
.endc
.end
