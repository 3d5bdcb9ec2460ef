* M1 alone: series gate resistance at 2.45 GHz, ordinary and RF model
.include header.spice
.param rf=0
vd d 0 0.6
vg g 0 dc 0.55 ac 1
xm1 d g 0 0 sg13_lv_nmos w=128u l=0.13u ng=32 rfmode={rf}

.control
foreach mode 0 1
  alterparam rf=$mode
  reset
  ac lin 1 2.45g 2.45g
  let rg_ohm = real(-v(g)/i(vg))
  echo "rfmode $mode: rg_ohm = $&rg_ohm"
end
.endc
.end
