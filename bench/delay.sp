delay: strobe path rx_s2c, rx_dly and rx_clkbuf at one coarse setting, every fine code
* ------------------------------------------------------------------
* delay.sp : strobe delay line at one coarse setting
* ------------------------------------------------------------------
* build/bin/delay_bench runs this deck once for each coarse setting, with the value
* below replaced, and works out the steps, ranges, coarse steps and span from the four logs.
.param coarse = 0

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
* The waves start at the common mode, so the coupling of rx_s2c begins settled.
vp sp 0 pwl(0 {cm} 30p {cm+sw} 595p {cm+sw} 655p {cm-sw} 1220p {cm-sw} 1280p {cm+sw}) r=30p
vn sn 0 pwl(0 {cm} 30p {cm-sw} 595p {cm-sw} 655p {cm+sw} 1220p {cm+sw} 1280p {cm-sw}) r=30p
rp sp ip 50
rn sn in 50

* ==================================================================
* Codes from the register, CMOS levels through 1 kohm
* ==================================================================
* The coarse setting is held for a whole run. The fine code counts up by one every
* 7.5 ns (six strobe periods), and code k is measured on the strobe edge at
* first + k x slot. The first 18.75 ns let the coupling of rx_s2c settle, because the
* earliest edges come out about 10 ps early. Each code is applied 2.8 ns before its edge,
* so every heavy node swings twice each way on the new code first. A switch that has
* just opened needs more than one falling swing to pump its floating plate to rest.
* With 1.55 ns, code 32 on coarse setting 3 read 1.4 ps short at slow.
.param slot  = 7.5n
.param first = 18.75n
.param start = {first - 2.8n}
vc0 c0s 0 0
vc1 c1s 0 0
vd0 d0s 0 pulse(0 {vdd} {start+1*slot}  50p 50p {1*slot-50p}  {2*slot})
vd1 d1s 0 pulse(0 {vdd} {start+2*slot}  50p 50p {2*slot-50p}  {4*slot})
vd2 d2s 0 pulse(0 {vdd} {start+4*slot}  50p 50p {4*slot-50p}  {8*slot})
vd3 d3s 0 pulse(0 {vdd} {start+8*slot}  50p 50p {8*slot-50p}  {16*slot})
vd4 d4s 0 pulse(0 {vdd} {start+16*slot} 50p 50p {16*slot-50p} {32*slot})
vd5 d5s 0 pulse(0 {vdd} {start+32*slot} 50p 50p {32*slot-50p} {64*slot})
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

.csparam vsup   = {vdd}
.csparam tslot  = {slot}
.csparam tcode  = {start}
.csparam first  = {first}
.csparam coarse = {coarse}

.control
let vh     = vsup/2
let period = 1250e-12
let tend   = first + 63*tslot + 4.5e-9
let n      = coarse
let dl     = vector(64)
let res    = vector(12)
let bad    = vector(2)
let bad[0] = 0

* ------------------------------------------------------------------
* one run, every fine code
* ------------------------------------------------------------------
alter vc0 dc = vsup*(n - 2*floor(n/2))
alter vc1 dc = vsup*floor(n/2)
save v(ip) v(in) v(s) v(a) v(cke) v(cko) v(xdly.r2) v(xdly.r4) v(xdly.r6) vs2c#branch vdly#branch vclk#branch
* A 5 ps maximum step holds the fine steps within 0.3 ps of a 2 ps run at fast.
tran 2p $&tend 0 5p
let vdf = v(ip) - v(in)

let k = 0
while k < 64
  let tw  = first + k*tslot - 300e-12
  let tin = -1
  meas tran tin when vdf=0 rise=1 td=$&tw
  if tin < 0
    echo "error: no strobe edge for coarse $&n code $&k"
    let bad[0] = bad[0] + 1
    let tin = first + k*tslot
  end

  * The line is longer than a strobe period, so the first estimate is built from
  * hops that are each shorter than one: rx_s2c, four quarters of the line, rx_clkbuf.
  * Halves of the line come within a few ps of a period at coarse 3 and slow.
  if k = 0
    let ts  = -1
    let tq1 = -1
    let tm  = -1
    let tq3 = -1
    let ta  = -1
    let te  = -1
    meas tran ts when v(s)=vh rise=1 td=$&tin
    meas tran tq1 when v(xdly.r2)=vh rise=1 td=$&ts
    meas tran tm when v(xdly.r4)=vh rise=1 td=$&tq1
    meas tran tq3 when v(xdly.r6)=vh rise=1 td=$&tm
    meas tran ta when v(a)=vh rise=1 td=$&tq3
    meas tran te when v(cke)=vh rise=1 td=$&ta
    if ts < 0 | tq1 < 0 | tm < 0 | tq3 < 0 | ta < 0 | te < 0
      echo "error: the first delay estimate failed at coarse $&n"
      let bad[0] = bad[0] + 1
    end
    let est = (te - tin)*1e12
  end
  if k > 0
    let est = dl[k - 1]
  end

  * The cke edge is searched from half a period ahead of the estimate, so an
  * edge of an earlier strobe edge is never taken. The delay is read as one
  * trig-targ interval because times printed late in the run keep only 0.1 ps.
  let dd = -1
  let tw = first + k*tslot - 300e-12
  let tw2 = tin + (est*1e-12 - period/2)
  meas tran dd trig vdf val=0 rise=1 td=$&tw targ v(cke) val=$&vh rise=1 td=$&tw2
  if dd < 0
    echo "error: the cke measure failed at coarse $&n code $&k"
    let bad[0] = bad[0] + 1
    let dd = est*1e-12
  end
  let tk = tin + dd
  let d = dd*1e12
  let dl[k] = d
  if abs(d - est) > 0.25*period*1e12
    echo "error: coarse $&n code $&k delay $&d ps is far from its estimate $&est ps"
    let bad[0] = bad[0] + 1
  end

  * The next code must not reach the line before this edge has left it.
  let ta = -1
  let tw = tk - period/2
  meas tran ta when v(a)=vh rise=1 td=$&tw
  if ta < 0 | ta > tk
    echo "error: the line output measure failed at coarse $&n code $&k"
    let bad[0] = bad[0] + 1
  end
  if ta > tcode + (k + 1)*tslot - 50e-12
    echo "error: coarse $&n code $&k is still in the line when the next code arrives"
    let bad[0] = bad[0] + 1
  end

  * path terms, duty and supply at coarse 0 and the mid code
  if n = 0 & k = 32
    let ts  = -1
    let tf  = -1
    let tof = -1
    let to  = -1
    meas tran ts when v(s)=vh rise=1 td=$&tin
    meas tran tf when v(cke)=vh fall=1 td=$&tk
    let tw = tk - period/4
    meas tran tof when v(cko)=vh fall=1 td=$&tw
    meas tran to when v(cko)=vh rise=1 td=$&tof
    let is2c = 1
    let idly = 1
    let iclk = 1
    let tw = tin + period
    meas tran is2c avg i(vs2c) from=$&tin to=$&tw
    meas tran idly avg i(vdly) from=$&tin to=$&tw
    meas tran iclk avg i(vclk) from=$&tin to=$&tw
    if ts < 0 | tf < 0 | tof < 0 | to < 0 | is2c > 0.5 | idly > 0.5 | iclk > 0.5
      echo "error: a path, duty or supply measure failed"
      let bad[0] = bad[0] + 1
    end
    let res[0] = (ts - tin)*1e12
    let res[1] = (tk - ta)*1e12
    let res[2] = 100*(tf - tk)/period
    let res[3] = 100*(period - (to - tof))/period
    let res[4] = (to - tf)*1e12
    let res[5] = -is2c*1e3
    let res[6] = -idly*1e3
    let res[7] = -iclk*1e3
  end
  let k = k + 1
end

* ------------------------------------------------------------------
* delays and path terms for delay_bench
* ------------------------------------------------------------------
* print gives ten digits here, where echo would give six.
set numdgt = 10
if bad[0] > 0
  let failed = bad[0]
  echo "error: $&failed checks failed at coarse $&n"
end
print coarse
let k = 0
while k < 64
  print dl[$&k]
  let k = k + 1
end
if n = 0
  let s2c_delay_ps     = res[0]
  let clkbuf_delay_ps  = res[1]
  let duty_cke_pct     = res[2]
  let duty_cko_pct     = res[3]
  let skew_cke_cko_ps  = res[4]
  let supply_s2c_ma    = res[5]
  let supply_dly_ma    = res[6]
  let supply_clkbuf_ma = res[7]
  print s2c_delay_ps
  print clkbuf_delay_ps
  print duty_cke_pct
  print duty_cko_pct
  print skew_cke_cko_ps
  print supply_s2c_ma
  print supply_dly_ma
  print supply_clkbuf_ma
end
.endc
.end
