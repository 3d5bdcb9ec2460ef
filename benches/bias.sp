* ruddertune bias: M1's current over the 16 bias codes, read at the core's pins
.include benches/surroundings.spice
.param bias_code=0 tank_code=4

* Start IREF and VDDF near their operating points. From zero the source drives
* IREF far out and every operating point falls back on gmin stepping.
.nodeset v(iref)=0.4 v(vddf)=1.1

.control
setplot new
set results = $curplot
let im1 = vector(16)
let code = 0
while code < 16
  alterparam bias_code = $&code
  reset
  op
  set point = $curplot
  setplot $results
  let im1[code] = {$point}.vls#branch
  if code = 0
    let im4 = {$point}.vbuffer#branch
    let vgate = {$point}.v(xcore.gate)
  end
  if code = 15
    let ibias = -{$point}.vsup#branch
  end
  destroy $point
  let now = im1[code] * 1e3
  echo "im1_ma_$&code = $&now"
  let code = code + 1
end

* linearity against the code 0 current
let codes = vector(16)
let ideal = im1[0] * (16 + codes) / 16
let error = vecmax(abs(im1 / ideal - 1)) * 100
let steps = im1[1,15] - im1[0,14]
let step_min = vecmin(steps) / (im1[0] / 16) * 100
let im4_ma = im4 * 1e3
let ibias_ma = ibias * 1e3
echo "dac_error_pct = $&error"
echo "dac_step_min_pct = $&step_min"
echo "im4_ma = $&im4_ma"
echo "vgate_v = $&vgate"
echo "ibias_ma = $&ibias_ma"
.endc
.end
