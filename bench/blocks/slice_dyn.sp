* ------------------------------------------------------------------
* slice_dyn.sp : slicer resolve time at small overdrive
* ------------------------------------------------------------------
.option reltol=1e-4
.param vcm={vdd-0.35} od=0.01 offset=0
Vdd  vdd  0 {vdd}
Vip  sip  0 pulse({vcm+offset/2-od/2} {vcm+offset/2+od/2} 0.1n 50p 50p 1.2n 2.5n)
Vin  sin  0 pulse({vcm-offset/2+od/2} {vcm-offset/2-od/2} 0.1n 50p 50p 1.2n 2.5n)
Rip  sip  ip  500
Rin  sin  in  500
Vref sref 0   {vcm}
Rrp  sref rp  5k
Rrn  sref rn  5k
Crp  rp   0   1p
Crn  rn   0   1p
Vck  sck  0   pulse(0 {vdd} 0.6n 60p 60p 565p 1.25n)
Rck  sck  ck  50
Xdut ip in rp rn 0 0 0 0 vdd ck q qb vdd 0 rx_slicer
Cq   q    0   5f
Cqb  qb   0   5f
.control
set num_threads=1
tran 2p 8n
let half = v(vdd)[0]/2
meas tran trise trig v(ck) val=$&half rise=1 td=3.0n targ v(q) val=$&half rise=1 td=3.0n
meas tran tfall trig v(ck) val=$&half rise=1 td=4.2n targ v(q) val=$&half fall=1 td=4.2n
meas tran tlatch trig v(ck) val=$&half rise=1 td=4.2n targ v(xdut.on) val=$&half fall=1 td=4.2n
let tr = trise*1e12
let tf = tfall*1e12
echo resolve_rise_ps = $&tr
echo resolve_fall_ps = $&tf
let tl = tlatch*1e12
echo latch_fall_ps = $&tl
wrdata dyn.txt v(ck) v(xdut.dp) v(xdut.dn) v(xdut.op) v(xdut.on) v(q) v(xdut.s) v(xdut.sp) v(xdut.sn) v(qb)
.endc
.end
