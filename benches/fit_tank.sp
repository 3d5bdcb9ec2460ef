* ruddertune fit: tank impedance at every tank code, read at the core's tank pin
.include benches/surroundings.spice
.param tank_code=4 bias_code=0

* AC probe on the tank
itank 0 tank dc 0 ac 0

.control
set filetype=ascii
let code = 0
while code < 8
  alterparam tank_code = $&code
  reset

  * RF drive, so the stage's own pull on the tank can be taken out
  alter vrf acmag = 1
  ac lin 1 2.45g 2.45g
  write tank_rf_$&code frequency v(rfin) i(vin) v(tank)
  alter vrf acmag = 0

  alter itank acmag = 1
  ac lin 1 2.45g 2.45g
  write tank_probe_$&code frequency v(rfin) i(vin) v(tank)
  alter itank acmag = 0
  destroy all
  let code = code + 1
end
.endc
.end
