rxfe_start: constant-gm start-up of rx_cgfe on a slow supply ramp
* ------------------------------------------------------------------
* rxfe_start.sp : start-up of the constant-gm reference
* ------------------------------------------------------------------

.param tramp=100u

* supply ramp, line current once the supply is up
vsup   vdd    0      dc {vdd} pwl(0 0 {tramp} {vdd})
vgnd   vss    0      0
ilinep padp   vss    dc 3m pwl(0 0 {tramp+1u} 0 {tramp+2u} 3m)
ilinen padn   vss    dc 3m pwl(0 0 {tramp+1u} 0 {tramp+2u} 3m)

* default code 1000, following the supply
vz0    z0     vss    0
vz1    z1     vss    0
vz2    z2     vss    0
vz3    z3     vss    dc {vdd} pwl(0 0 {tramp} {vdd})

cpadp  padp   vss    200f
cpadn  padn   vss    200f
xdut   padp padn z0 z1 z2 z3 op on ibias vdd vss rx_cgfe

* unit mirror of ibias, drain held at the reference's own drain voltage
eunit  du     vss    ibias  vss 1
vunit  du     dunit  0
xunit  dunit  ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

.control
set num_threads=1
tran 20n 104u
let iu = i(vunit)*1e6
let icgm_slow_ramp_ua = iu[length(time)-1]
meas tran t_start when iu=10 rise=1
let t_start_us = t_start*1e6
let xs_end = v(xdut.xs)[length(time)-1]
if icgm_slow_ramp_ua gt 10
  print icgm_slow_ramp_ua t_start_us xs_end
else
  echo "error: constant-gm reference did not start"
end
.endc
.end
