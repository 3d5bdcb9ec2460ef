matched 3 dB pad, every resistor's noise at the output
.param loss={pwr(10, 0.3)} ratio={sqrt(loss)}

vs src 0 dc 0 ac 1
rs src in 50 noisy=0
rseries1 in mid {50 * (ratio - 1) / (ratio + 1)}
rshunt mid 0 {100 * ratio / (loss - 1)}
rseries2 mid out {50 * (ratio - 1) / (ratio + 1)}
rl out 0 50 noisy=0

.control
set num_threads=1
set filetype=ascii
option temp=16.85
noise v(out) vs lin 3 2.4e9 2.5e9 1
setplot noise1
write parts.raw all
ac lin 3 2.4e9 2.5e9
write gain.raw v(out) v(src)
.endc
.end
