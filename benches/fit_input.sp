* ruddertune fit: input stage at both ends and the middle of the DAC, read at the core's pins
.include benches/surroundings.spice
.param tank_code=4 bias_code=0

* AC probes on the tank and VDDF
itank 0 tank dc 0 ac 0
ivddf 0 vddf dc 0 ac 0

.control
set filetype=ascii
foreach code 0 8 15
  alterparam bias_code = $code
  reset
  op
  let isup_ma = -1000*i(vsup)
  let viref_v = v(iref)
  echo "isup_ma_$code = $&isup_ma"
  echo "viref_v_$code = $&viref_v"

  * RF drive: input impedance and the tank's response
  alter vrf acmag = 1
  ac lin 1 2.45g 2.45g
  write input_rf_$code frequency v(rfin) i(vin) v(tank)
  alter vrf acmag = 0

  * the tank's own impedance with the input terminated
  alter itank acmag = 1
  ac lin 1 2.45g 2.45g
  write input_tank_$code frequency v(rfin) i(vin) v(tank)
  alter itank acmag = 0

  * VDDF's impedance and its pull on the tank
  alter ivddf acmag = 1
  ac lin 1 2.45g 2.45g
  write input_vddf_$code frequency v(vddf) v(tank)
  alter ivddf acmag = 0

  * Noise at the tank; the port makes none. The spectrum is the plot before the
  * integrated noise, and a one-point run left none there, so this one keeps three.
  noise v(tank) vrf lin 3 2.40g 2.50g
  setplot previous
  write input_noise_$code frequency onoise_spectrum
  destroy all
end
.endc
.end
