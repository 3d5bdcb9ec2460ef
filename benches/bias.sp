* lna_bias block bench: trim sweep into M1 and M4 stand-ins
.param bias_code=0
.param iref=100u

vsup sup 0 {vdd}

* supply filter stand-in
rfilt sup vddf 200
cfilt vddf 0 10p

ibias sup iref {iref}

* Start iref near a diode drop. From zero the source drives the node far out and
* every operating point falls back on gmin stepping.
.nodeset v(iref)=0.4 v(vddf)=1.1 v(x1.pbase)=0.5 v(x1.pcode)=0.5

* trim pins, bit k is high when floor(bias_code/2^k) is odd
vt0 t0 0 {vdd*(floor(bias_code)-2*floor(bias_code/2))}
vt1 t1 0 {vdd*(floor(bias_code/2)-2*floor(bias_code/4))}
vt2 t2 0 {vdd*(floor(bias_code/4)-2*floor(bias_code/8))}
vt3 t3 0 {vdd*(floor(bias_code/8)-2*floor(bias_code/16))}
rt0 t0 b0 1k
rt1 t1 b1 1k
rt2 t2 b2 1k
rt3 t3 b3 1k

x1 iref b0 b1 b2 b3 gate vbn vddf 0 lna_bias

* M1 and M4 stand-ins
xm1 dm1 gate 0 0 sg13_lv_nmos w=240u l=0.13u ng=60
vm1 dm1 0 0.5
xm4 dm4 vbn 0 0 sg13_lv_nmos w=100u l=0.26u ng=50
vm4 dm4 0 0.5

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
  let im1[code] = -{$point}.vm1#branch
  if code = 0
    let im4 = -{$point}.vm4#branch
    let vgate = {$point}.v(gate)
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
