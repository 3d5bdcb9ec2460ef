* ruddertune offstate: supply current and held nodes with PD high
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=15
.param pd=1

.control
* Top-level nets only, so the deck still runs on a faulty drawing; the wakeup deck
* prints the held gate and vcas.
save lsup#branch out xdut.vbn

* a failed operating point passes silently into a transient, so read the state from one
tran 10p 2n
let last = length(time) - 1
let off_current_ua = 1e6*lsup#branch[last]
let vbn_v = v(xdut.vbn)[last]
let out_v = v(out)[last]
echo "off_current_ua = $&off_current_ua"
echo "vbn_v = $&vbn_v"
echo "out_v = $&out_v"
.endc
.end
