delay_hold: strobe path held at its heaviest code, heavy-node swings
* ------------------------------------------------------------------
* delay_hold.sp : strobe path at one code, swings and stage current
* ------------------------------------------------------------------

* ==================================================================
* Supplies, one a block
* ==================================================================
.param cm = {vdd - 0.35}
.param sw = 0.25
vs2c   vdd_s2c 0 {vdd}
vdly   vdd_dly 0 {vdd}
vclk   vdd_clk 0 {vdd}
ven    en      0 {vdd}

* ==================================================================
* Strobe from rx_gain: 800 MHz, 60 ps edges, 50 ohm a side
* ==================================================================
vp sp 0 pwl(0 {cm} 30p {cm+sw} 595p {cm+sw} 655p {cm-sw} 1220p {cm-sw} 1280p {cm+sw}) r=30p
vn sn 0 pwl(0 {cm} 30p {cm-sw} 595p {cm-sw} 655p {cm+sw} 1220p {cm+sw} 1280p {cm-sw}) r=30p
rp sp ip 50
rn sn in 50

* ==================================================================
* Codes, held for the whole run
* ==================================================================
.param coarse = 3
.param code   = 63
.param k0 = {coarse - 2*floor(coarse/2)}
.param k1 = {floor(coarse/2)}
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32)}
vc0 c0s 0 {vdd*k0}
vc1 c1s 0 {vdd*k1}
vd0 d0s 0 {vdd*b0}
vd1 d1s 0 {vdd*b1}
vd2 d2s 0 {vdd*b2}
vd3 d3s 0 {vdd*b3}
vd4 d4s 0 {vdd*b4}
vd5 d5s 0 {vdd*b5}
rc0 c0s c0 1k
rc1 c1s c1 1k
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k

* ==================================================================
* Strobe path
* ==================================================================
XS2C ip in s vdd_s2c 0 rx_s2c
XDLY s c0 c1 d0 d1 d2 d3 d4 d5 a vdd_dly 0 rx_dly
XCLK a en cke cko vdd_clk 0 rx_clkbuf

* ==================================================================
* Slicer clock loads: 48 slicers and 200 fF of wire on each clock
* ==================================================================
XLEN 0   cke 0   0   sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=48
XLEP vdd cke vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=96
XLEQ vdd cke vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=96
CWE  cke 0 200f
XLON 0   cko 0   0   sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=48
XLOP vdd cko vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=96
XLOQ vdd cko vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=96
CWO  cko 0 200f
vload vdd 0 {vdd}

* ==================================================================
* Stage current
* ==================================================================
* One unit of the starved stages' nmos source (XNSF, m=10) reads the
* current of a stage, its drain held at the supply.
vunit dunit 0 {vdd}
xunit dunit xdly.nb 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

.csparam vsup = {vdd}

.control
set num_threads=1
tran 2p 16n

* ------------------------------------------------------------------
* Measures over the last two strobe periods
* ------------------------------------------------------------------
* Each result is preset to a sentinel, because a failed measure keeps
* the value it had.
let fail = 0
foreach name iunit hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 hi7 lo7 hi8 lo8 ckhi cklo
  let $name = -1e30
end
meas tran iunit avg i(vunit) from=13.5n to=16n
meas tran hi1 max v(xdly.h1) from=13.5n to=16n
meas tran lo1 min v(xdly.h1) from=13.5n to=16n
meas tran hi2 max v(xdly.h2) from=13.5n to=16n
meas tran lo2 min v(xdly.h2) from=13.5n to=16n
meas tran hi3 max v(xdly.h3) from=13.5n to=16n
meas tran lo3 min v(xdly.h3) from=13.5n to=16n
meas tran hi4 max v(xdly.h4) from=13.5n to=16n
meas tran lo4 min v(xdly.h4) from=13.5n to=16n
meas tran hi5 max v(xdly.h5) from=13.5n to=16n
meas tran lo5 min v(xdly.h5) from=13.5n to=16n
meas tran hi6 max v(xdly.h6) from=13.5n to=16n
meas tran lo6 min v(xdly.h6) from=13.5n to=16n
meas tran hi7 max v(xdly.h7) from=13.5n to=16n
meas tran lo7 min v(xdly.h7) from=13.5n to=16n
meas tran hi8 max v(xdly.h8) from=13.5n to=16n
meas tran lo8 min v(xdly.h8) from=13.5n to=16n
meas tran ckhi max v(cke) from=13.5n to=16n
meas tran cklo min v(cke) from=13.5n to=16n
foreach name iunit hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 hi7 lo7 hi8 lo8 ckhi cklo
  if $name < -1e29
    echo "ERROR: measure $name failed"
    let fail = 1
  end
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
if fail = 0
  let stage = -10e6*iunit
  let swing = vector(8)
  let swing[0] = hi1 - lo1
  let swing[1] = hi2 - lo2
  let swing[2] = hi3 - lo3
  let swing[3] = hi4 - lo4
  let swing[4] = hi5 - lo5
  let swing[5] = hi6 - lo6
  let swing[6] = hi7 - lo7
  let swing[7] = hi8 - lo8
  let first_swing  = 1000*swing[0]
  let last_swing   = 1000*swing[7]
  let least_swing  = 1000*vecmin(swing)
  let clock_swing  = 1000*(ckhi - cklo)
  echo "stage_current_ua = $&stage"
  echo "heavy_swing_first_mv = $&first_swing"
  echo "heavy_swing_last_mv = $&last_swing"
  echo "heavy_swing_least_mv = $&least_swing"
  echo "cke_swing_mv = $&clock_swing"
end
.endc
.end
