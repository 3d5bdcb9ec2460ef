* ruddertune fit: buffer gain from the core's tank pin into the mixer load
.include benches/surroundings.spice
.param tank_code=4 bias_code=0

* AC current into the tank
itank 0 tank dc 0 ac 1

.control
set filetype=ascii
ac lin 1 2.45g 2.45g
write buffer frequency v(tank) v(out)
.endc
.end
