rxfe_dev: rx_cgfe and rx_gain on PAM4 line currents
* ------------------------------------------------------------------
* rxfe_dev.sp : levels, linearity, bandwidth and stack of the front end
* ------------------------------------------------------------------

* supplies ramp over 1 us
vsup   vdd    0      dc {vdd} pwl(0 0 1u {vdd})
vsupg  vddg   0      dc {vdd} pwl(0 0 1u {vdd})
vgnd   vss    0      0

* line: 3 mA a side from 1.4 us, then PAM4 steps of +-0.5 and +-1.5 mA a side
* held 4 ns each (levels 0 3 1 2 3 0), 60 ps edges
ilinep padp   vss    dc 3m pwl(0 0 1.2u 0 1.4u 3m)
ilinen padn   vss    dc 3m pwl(0 0 1.2u 0 1.4u 3m)
idf    padp   padn   dc 0 pwl(0 0 1.5u 0 1.50006u -1.5m 1.504u -1.5m 1.50406u 1.5m 1.508u 1.5m
+ 1.50806u -0.5m 1.512u -0.5m 1.51206u 0.5m 1.516u 0.5m 1.51606u 1.5m 1.520u 1.5m 1.52006u -1.5m)
iac    padn   padp   dc 0 ac 1

* default code 1000
vz0    z0     vss    0
vz1    z1     vss    0
vz2    z2     vss    0
vz3    z3     vss    dc {vdd} pwl(0 0 1u {vdd})

* pad and ESD a side
cpadp  padp   vss    200f
cpadn  padn   vss    200f
vmp    padp   inp    0
vmn    padn   inn    0

xfe    inp inn z0 z1 z2 z3 cp cn ibias vdd vss rx_cgfe
vgp    cp     gp     0
vgn    cn     gn     0
xga    gp gn ibias op on vddg vss rx_gain

* six slicer inputs and wire a side
cldp   op     vss    70f
cldn   on     vss    70f

.control
set num_threads=1
tran 5p 1.524u 1.49u
let vod = v(op)-v(on)
let vid = v(cp)-v(cn)

* settled levels, 3.8 ns into each hold
meas tran lv0 find vod at=1.5038u
meas tran lv3 find vod at=1.5078u
meas tran lv1 find vod at=1.5118u
meas tran lv2 find vod at=1.5158u
meas tran li0 find vid at=1.5038u
meas tran li3 find vid at=1.5078u
let ok = 1
let steps = vector(3)
let steps[0] = lv1-lv0
let steps[1] = lv2-lv1
let steps[2] = lv3-lv2
if vecmin(steps) lt 0.01
  let ok = 0
end
let vmid = (lv0+lv3)/2
let es1 = (lv1-vmid)/(lv0-vmid)
let es2 = (lv2-vmid)/(lv3-vmid)
let rlmv = vector(4)
let rlmv[0] = 3*es1
let rlmv[1] = 3*es2
let rlmv[2] = 2-3*es1
let rlmv[3] = 2-3*es2
let rlm = vecmin(rlmv)
let gain_settled = (lv3-lv0)/(li3-li0)

* step 0 to 3: 10-90 % rise
let y10 = lv0+0.1*(lv3-lv0)
let y90 = lv0+0.9*(lv3-lv0)
meas tran t10 when vod=y10 rise=1 from=1.504u
meas tran t90 when vod=y90 rise=1 from=1.504u
let trise_ps = (t90-t10)*1e12

* stack at the end of the level-3 hold: padp carries 4.5 mA
meas tran vdrain find v(cn) at=1.5078u
meas tran vsrc find v(xfe.sp) at=1.5078u
meas tran vpadh find v(inp) at=1.5078u
meas tran vsupt find v(vdd) at=1.5078u
let load_drop = vsupt-vdrain
let cg_vds = vdrain-vsrc
let rz_drop = vsrc-vpadh

if ok
  print lv0 lv1 lv2 lv3 rlm gain_settled trise_ps
  print load_drop cg_vds rz_drop vpadh
else
  echo "error: levels not ordered"
end

* operating point and small signal at 3 mA a side
op
let vcm_drop = v(vddg)-(v(op)+v(on))/2
let vpad = v(inp)
let vin_cm = v(cp)
let idd_fe_ma = -i(vsup)*1000
let idd_gain_ma = -i(vsupg)*1000
print vpad vin_cm vcm_drop idd_fe_ma idd_gain_ma
ac dec 20 10meg 20g
let vod = v(op)-v(on)
let vid = v(cp)-v(cn)
let zfe = mag(vid)/mag(i(vmp))
let ggain = mag(vod)/mag(vid)
meas ac zfe0 find zfe at=10meg
meas ac gga0 find ggain at=10meg
let lim = gga0/sqrt(2)
meas ac bw_gain when ggain=lim fall=1
let lim2 = zfe0/sqrt(2)
meas ac bw_fe when zfe=lim2 fall=1
let ycin = imag(i(vgp)/v(gp))
meas ac ycin100 find ycin at=100meg
let cin_ff = ycin100/(2*pi*100e6)*1e15

let good = (bw_gain gt 0) & (bw_fe gt 0) & (cin_ff gt 0)
if good
  print zfe0 gga0 bw_gain bw_fe cin_ff
else
  echo "error: small-signal measure failed"
end
.endc
.end
