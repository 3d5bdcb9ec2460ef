* ruddertune bank: peak of the tank impedance at each tank code, read at the core's tank pin
.include circuits/coils.spice
.param tank_code=4 bias_code=0
.param bit0={floor(tank_code/1)-2*floor(tank_code/2)}
.param bit1={floor(tank_code/2)-2*floor(tank_code/4)}
.param bit2={floor(tank_code/4)-2*floor(tank_code/8)}

* supply lead and reference
vsupply supply 0 {vdd}
llead supply lead 1n
rlead lead vdd 0.5
iiref vdd iref 100u

* core biased at bias code 0, with its coils, loads and supply blocks
xcore rfin src tank iref 0 0 0 0 t0 t1 t2 vbn vddf vdd 0 lna_core
rsource rfs 0 50
lg rfs lg_mid 14.7n
rlg lg_mid rfin {15.394e9*14.7n/30}
xls src 0 coil_ls
xload tank vdd coil_load
xbuffer tank out vbn vdd 0 lna_buffer
cmixer out 0 150f
xfilter vdd vddf 0 lna_filter
xdecap vdd 0 lna_decap
iprobe 0 tank dc 0 ac 1

* trim pins
vtrim0 level0 0 {vdd*bit0}
vtrim1 level1 0 {vdd*bit1}
vtrim2 level2 0 {vdd*bit2}
rtrim0 level0 t0 1k
rtrim1 level1 t1 1k
rtrim2 level2 t2 1k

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
