* ruddertune wakeup: gate bias after PD falls
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param pd=1 pd_fall=100n

.control
save v(xdut.xcore.gate) v(xdut.xcore.vcas) v(pd)

* PD falls at 100 ns and the window closes 2 us later
tran 1n 2.1u 0 2n
set filetype=ascii
write wakeup.raw time v(xdut.xcore.gate) v(pd)

* the held levels before PD falls
let gate_off_v = v(xdut.xcore.gate)[0]
let vcas_off_v = v(xdut.xcore.vcas)[0]
echo "gate_off_v = $&gate_off_v"
echo "vcas_off_v = $&vcas_off_v"

* the settled gate bias, from a run with PD low throughout
alterparam pd = 0
reset
tran 10p 2n
write wakeup_final.raw time v(xdut.xcore.gate) v(pd)
.endc
.end
