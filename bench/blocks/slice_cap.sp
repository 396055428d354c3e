* ------------------------------------------------------------------
* slice_cap.sp : slicer input and clock capacitance
* ------------------------------------------------------------------
.param vcm={vdd-0.35} ckdc=0
Vdd  vdd  0 {vdd}
Vip  ip   0 dc {vcm+0.05} ac 1
Vin  in   0 dc {vcm-0.05}
Vrp  rp   0 dc {vcm} ac 1
Vrn  rn   0 dc {vcm}
Vck  ck   0 dc {ckdc} ac 1
Xdut ip in rp rn 0 0 0 0 vdd ck q qb vdd 0 rx_slicer
.control
set num_threads=1
foreach level 0 1
  alterparam ckdc = $level*1.2
  reset
  ac lin 1 100meg 100meg
  let cip = -imag(i(vip))/(2*pi*100e6)*1e15
  let crp = -imag(i(vrp))/(2*pi*100e6)*1e15
  let cck = -imag(i(vck))/(2*pi*100e6)*1e15
  echo cin_ip_ff_ck$level = $&cip
  echo cin_rp_ff_ck$level = $&crp
  echo cin_ck_ff_ck$level = $&cck
  destroy all
end
.endc
.end
