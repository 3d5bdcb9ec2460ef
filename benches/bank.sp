* ruddertune bank: peak of the tank impedance at each tank code, read at the core's tank pin
.include benches/surroundings.spice
.param tank_code=4 bias_code=0

* AC probe on the tank
iprobe 0 tank dc 0 ac 1

.control
let code = 0
let step_min = 1e6
let step_max = 0
let last = 0
while code lt 8
  alterparam tank_code = $&code
  reset
  ac lin 1201 1.9e9 3.1e9

  * parabola through the three points around the peak of |Z|
  let z = mag(v(tank))
  let top = vecmax(z)
  let at = vecmax((z ge top) * vector(length(z)))
  let below = at - 1
  let above = at + 1
  let low = z[$&below]
  let high = z[$&above]
  let grid = real(frequency)
  let shift = 0.5 * (low - high) / (low - 2 * top + high)
  let fpeak = (grid[$&at] + shift * (grid[1] - grid[0])) / 1e6
  echo "fpeak_mhz_$&code = $&fpeak"

  if code > 0
    let step = fpeak - last
    let step_min = (step lt step_min) ? step : step_min
    let step_max = (step gt step_max) ? step : step_max
  end
  let last = fpeak
  let code = code + 1
end
echo "step_min_mhz = $&step_min"
echo "step_max_mhz = $&step_max"

.endc
.end
