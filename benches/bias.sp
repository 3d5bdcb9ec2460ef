* ruddertune bias: M1's current over the 16 bias codes, read at the core's pins
.include circuits/coils.spice
.param bias_code=0 tank_code=4
.param iref=100u

vsup vdd 0 {vdd}
iiref vdd iref {iref}

* Start IREF and VDDF near their operating points. From zero the source drives
* IREF far out and every operating point falls back on gmin stepping.
.nodeset v(iref)=0.4 v(vddf)=1.1

* trim pins from vdd or ground through 1 kohm
vb0 b0_drive 0 {vdd*(floor(bias_code/1)-2*floor(bias_code/2))}
vb1 b1_drive 0 {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
vb2 b2_drive 0 {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
vb3 b3_drive 0 {vdd*(floor(bias_code/8)-2*floor(bias_code/16))}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k
vt0 t0_drive 0 {vdd*(floor(tank_code/1)-2*floor(tank_code/2))}
vt1 t1_drive 0 {vdd*(floor(tank_code/2)-2*floor(tank_code/4))}
vt2 t2_drive 0 {vdd*(floor(tank_code/4)-2*floor(tank_code/8))}
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k

* core with its coils, loads and supply blocks
xcore rfin src tank iref b0 b1 b2 b3 t0 t1 t2 vbn vddf vdd 0 lna_core
rsource rfin 0 50
vm1 src src_coil 0
xls src_coil 0 coil_ls
xload tank vdd coil_load
xbuffer tank out vbn buffer_vdd 0 lna_buffer
vm4 vdd buffer_vdd 0
cmixer out 0 150f
xfilter vdd vddf 0 lna_filter
xdecap vdd 0 lna_decap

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
  let im1[code] = {$point}.vm1#branch
  if code = 0
    let im4 = {$point}.vm4#branch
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
