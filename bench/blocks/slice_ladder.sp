* ------------------------------------------------------------------
* slice_ladder.sp : ladder thresholds and common mode
* ------------------------------------------------------------------
.param code=4 zero=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)}

Vdd   vdd  0   {vdd}
Iref  vdd  nb  50u
Rref  vdd  nb  1meg
Cref  vdd  nb  1p
XMd   nb   nb  0   0  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
Vk0   k0   0   {vdd*b0}
Vk1   k1   0   {vdd*b1}
Vk2   k2   0   {vdd*b2}
Vz    z    0   {vdd*zero}
Xlad  nb z k0 k1 k2 thp thn tlp tln vdd 0 rx_ladder

.control
set num_threads=1
foreach c 0 4 7
  alterparam code = $c
  reset
  op
  let vth = (v(thp) - v(thn))*1000
  let vtl = (v(tlp) - v(tln))*1000
  let cm = (v(vdd) - (v(thp) + v(thn))/2)*1000
  let mid = (v(thp) - v(tln))*1000
  echo vth_mv_k$c = $&vth
  echo vtl_mv_k$c = $&vtl
  echo cm_drop_mv_k$c = $&cm
  echo middle_mv_k$c = $&mid
  let i = @n.xlad.xmmir.nsg13_lv_nmos[ids]*1e6
  echo ladder_ua = $&i
  let vnb = v(nb)*1000
  let vbot = v(xlad.ft)*1000
  echo nb_mv = $&vnb
  echo bottom_mv = $&vbot
end
alterparam zero = 1
reset
op
let vth = (v(thp) - v(thn))*1000
let vtl = (v(tlp) - v(tln))*1000
let cm = (v(vdd) - (v(thp) + v(tlp))/2)*1000
echo vth_zero_mv = $&vth
echo vtl_zero_mv = $&vtl
echo cm_drop_zero_mv = $&cm
.endc
.end
