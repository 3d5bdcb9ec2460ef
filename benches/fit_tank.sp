* ruddertune fit: tank impedance at every tank code, read at the core's tank pin
.include benches/surroundings.spice
.param tank_code=4 bias_code=0

* AC current into the tank
itank 0 tank dc 0 ac 1

.control
set filetype=ascii
let code = 0
while code < 8
  alterparam tank_code = $&code
  reset
  ac lin 3 2.40g 2.50g
  write tank_$&code frequency v(tank)
  destroy all
  let code = code + 1
end
.endc
.end
