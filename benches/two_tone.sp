* ruddertune two_tone: third-order intermodulation of 2.44 and 2.46 GHz tones from the operating point
.include circuits/ruddertune.spice
.include benches/board.spice
.param tank_code=4 bias_code=0
.param tone_low_dbm=-45 tone_high_dbm=-35
.csparam low_dbm = {tone_low_dbm}
.csparam high_dbm = {tone_high_dbm}

* The board's port takes one sine, so the second tone enters as a Norton current into
* the port's own 50 ohm. It is the same as a second EMF of 50 times this current in series.
irf2 0 rfs dc 0 sin(0 0 2.46g)

.control
save v(out) v(xdut.xcore.gate)
set filetype=ascii

* each tone's EMF from its available power, sqrt(8 * 50 ohm * P)
foreach level low high
  let dbm = {$level}_dbm
  let emf_amp = sqrt(8*50*1e-3*10^(dbm/10))
  let norton_amp = emf_amp/50
  alter @vrf[sin] = [ 0 $&emf_amp 2.44e9 ]
  alter @irf2[sin] = [ 0 $&norton_amp 2.46e9 ]

  * settling to 20 ns, then one beat period to 70 ns
  * Saving starts at 19 ns, because ngspice writes its first point just after the start time.
  tran 2p 70n 19n 2p

  * gate bias at both ends of the window
  meas tran vgate_start_{$level}_v avg v(xdut.xcore.gate) from=20n to=30n
  meas tran vgate_end_{$level}_v avg v(xdut.xcore.gate) from=60n to=70n

  let emf = emf_amp*(sin(2*pi*2.44e9*time) + sin(2*pi*2.46e9*time))
  write two_tone_{$level}.raw time v(out) v(xdut.xcore.gate) emf
end
.endc
.end
