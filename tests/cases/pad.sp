matched 3 dB pad between a noiseless source and load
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

* 290 K, then hot
option temp=16.85
ac lin 3 2.4e9 2.5e9
noise v(out) vs lin 3 2.4e9 2.5e9
option temp=85
ac lin 3 2.4e9 2.5e9
noise v(out) vs lin 3 2.4e9 2.5e9

* Write plot by plot. Vectors from several plots in one write get their
* plot's name folded into theirs, and only the first write replaces the file.
setplot ac1
write pad.raw v(out) v(src)
set appendwrite
setplot noise1
write pad.raw onoise_spectrum
setplot ac2
write pad.raw v(out) v(src)
setplot noise3
write pad.raw onoise_spectrum
.endc
.end
