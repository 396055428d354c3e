delay: strobe path rx_s2c, rx_dly and rx_clkbuf against the delay code
* ------------------------------------------------------------------
* delay.sp : strobe delay line steps, range and coarse step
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
* The waves start at the common mode, so the coupling of rx_s2c begins settled.
vp sp 0 pwl(0 {cm} 30p {cm+sw} 595p {cm+sw} 655p {cm-sw} 1220p {cm-sw} 1280p {cm+sw}) r=30p
vn sn 0 pwl(0 {cm} 30p {cm-sw} 595p {cm-sw} 655p {cm+sw} 1220p {cm+sw} 1280p {cm-sw}) r=30p
rp sp ip 50
rn sn in 50

* ==================================================================
* Codes
* ==================================================================
vc  c  0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

* ==================================================================
* Strobe path
* ==================================================================
XS2C ip in s vdd_s2c 0 rx_s2c
XDLY s c d0 d1 d2 d3 d4 d5 a vdd_dly 0 rx_dly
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

.csparam vsup = {vdd}

.control
let vh     = vsup/2
let period = 1250
let half   = period/2
let dl     = vector(64)
let res    = vector(12)
let bad    = vector(1)
let k      = 0

* ------------------------------------------------------------------
* code sweep at c = 0, then code 32 at c = 1
* ------------------------------------------------------------------
while k < 65
  let code = k
  if k = 64
    let code = 32
    alter vc dc = $&vsup
  end
  alter vd0 dc = vsup*(code - 2*floor(code/2))
  alter vd1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vd2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vd3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vd4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  alter vd5 dc = vsup*floor(code/32)
  if k = 32
    tran 2p 8.6n
  else
    tran 2p 6.4n
  end

  let vdf  = v(ip) - v(in)
  let tin  = -1
  let ts   = -1
  let ta   = -1
  let te   = -1
  meas tran tin when vdf=0 rise=3
  meas tran ts when v(s)=vh rise=1 td=$&tin
  meas tran ta when v(a)=vh rise=1 td=$&ts
  meas tran te when v(cke)=vh rise=1 td=$&ta
  if tin < 0 | ts < 0 | ta < 0 | te < 0
    echo "error: a delay measure failed at code $&code"
    let bad[0] = bad[0] + 1
  end

  * The cke edge of the third input edge is found near the expected delay, so no
  * earlier, unsettled edge is taken when the line runs longer than a period.
  let d_s2c = (ts - tin)*1e12
  let d_clk = (te - ta)*1e12
  if k = 0
    let est = (ts - tin)*1e12 + (ta - ts)*1e12 + d_clk
  else
    let est = dl[k-1]
  end
  if k = 64
    let est = dl[32] + 312
  end
  let tw  = tin + (est - half)*1e-12
  let tk  = -1
  meas tran tk when v(cke)=vh rise=1 td=$&tw
  if tk < 0
    echo "error: the cke measure failed at code $&code"
    let bad[0] = bad[0] + 1
  end
  let d_all = (tk - tin)*1e12
  if k < 64
    let dl[k] = d_all
  else
    let res[0] = d_all
  end

  if k = 32
    let tf  = -1
    let te2 = -1
    let to  = -1
    let tof = -1
    meas tran tf when v(cke)=vh fall=1 td=$&tk
    meas tran te2 when v(cke)=vh rise=1 td=$&tf
    meas tran to when v(cko)=vh rise=1 td=$&tk
    meas tran tof when v(cko)=vh fall=1 td=$&to
    if tf < 0 | te2 < 0 | to < 0 | tof < 0
      echo "error: a duty measure failed"
      let bad[0] = bad[0] + 1
    end
    let res[1] = 100*(tf - tk)/(te2 - tk)
    let res[2] = 100*(tof - to)/(te2 - tk)
    let res[3] = (to - tf)*1e12
    let res[4] = -mean(i(vs2c))*1e3
    let res[5] = -mean(i(vdly))*1e3
    let res[6] = -mean(i(vclk))*1e3
    let res[7] = d_s2c
    let res[8] = d_clk
  end
  destroy all
  let k = k + 1
end

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
let steps = vector(63)
let j = 0
while j < 63
  let steps[j] = abs(dl[j+1] - dl[j])
  let j = j + 1
end
let step_max    = vecmax(steps)
let range_early = dl[32] - dl[0]
let range_late  = dl[63] - dl[32]
let coarse      = res[0] - dl[32]
let total       = dl[32]
let t_s2c       = res[7]
let t_clk       = res[8]
let d_line      = total - t_s2c - t_clk
let duty_e      = res[1]
let duty_o      = res[2]
let skew        = res[3]
let i_s2c       = res[4]
let i_dly       = res[5]
let i_clk       = res[6]

if bad > 0
  echo "error: $&bad measures failed, no figures"
else
  echo "step_max_ps = $&step_max"
  echo "range_early_ps = $&range_early"
  echo "range_late_ps = $&range_late"
  echo "coarse_step_ps = $&coarse"
  echo "total_delay_ps = $&total"
  echo "s2c_delay_ps = $&t_s2c"
  echo "dly_delay_ps = $&d_line"
  echo "clkbuf_delay_ps = $&t_clk"
  echo "duty_cke_pct = $&duty_e"
  echo "duty_cko_pct = $&duty_o"
  echo "skew_cke_cko_ps = $&skew"
  echo "supply_s2c_ma = $&i_s2c"
  echo "supply_dly_ma = $&i_dly"
  echo "supply_clkbuf_ma = $&i_clk"
end
let j = 0
while j < 64
  let dj = dl[j]
  echo "code $&j delay $&dj"
  let j = j + 1
end
.endc
.end
