delay: strobe path rx_s2c, rx_dly and rx_clkbuf against the coarse and fine codes
* ------------------------------------------------------------------
* delay.sp : strobe delay line steps, ranges, coarse steps and span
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

.csparam vsup  = {vdd}
.csparam tslot = {slot}
.csparam tcode = {start}
.csparam first = {first}

.control
let vh     = vsup/2
let period = 1250e-12
let ui     = 625
let tend   = first + 63*tslot + 4.5e-9
let dl     = vector(256)
let res    = vector(12)
let bad    = vector(2)
let bad[0] = 0

* ------------------------------------------------------------------
* one run a coarse setting, every fine code in each
* ------------------------------------------------------------------
let n = 0
while n < 4
  alter vc0 dc = vsup*(n - 2*floor(n/2))
  alter vc1 dc = vsup*floor(n/2)
  save v(ip) v(in) v(s) v(a) v(cke) v(cko) v(xdly.r4) vs2c#branch vdly#branch vclk#branch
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
    * hops that are each shorter than one: rx_s2c, two halves of the line, rx_clkbuf.
    if n = 0 & k = 0
      let ts  = -1
      let tm  = -1
      let ta  = -1
      let te  = -1
      meas tran ts when v(s)=vh rise=1 td=$&tin
      meas tran tm when v(xdly.r4)=vh rise=1 td=$&ts
      meas tran ta when v(a)=vh rise=1 td=$&tm
      meas tran te when v(cke)=vh rise=1 td=$&ta
      if ts < 0 | tm < 0 | ta < 0 | te < 0
        echo "error: the first delay estimate failed"
        let bad[0] = bad[0] + 1
      end
      let est = (te - tin)*1e12
    end
    if n > 0 & k = 0
      let est = dl[(n-1)*64 + 30]
    end
    if k > 0
      let est = dl[n*64 + k - 1]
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
    let dl[n*64 + k] = d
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
  destroy all
  let n = n + 1
end

* ------------------------------------------------------------------
* fine steps
* ------------------------------------------------------------------
let step_max = 0
let step_max_all = 0
let step_min_all = 1e3
let steps = vector(4)
let n = 0
while n < 4
  let k = 0
  let steps[n] = 0
  while k < 63
    let step = dl[n*64 + k + 1] - dl[n*64 + k]
    if step > step_max_all
      let step_max_all = step
    end
    if step < step_min_all
      let step_min_all = step
    end
    if step > steps[n]
      let steps[n] = step
    end
    if n = 0 & abs(step) > step_max
      let step_max = abs(step)
    end
    let k = k + 1
  end
  let n = n + 1
end
let range_early = dl[32] - dl[0]
let range_late  = dl[63] - dl[32]

* ------------------------------------------------------------------
* coarse steps
* ------------------------------------------------------------------
* In picoseconds, the mean difference at equal fine code over codes 30 to 33, which
* both settings cover in the overlap. In fine codes, where code 0 of a setting lands
* on the fine line of the setting below.
let coarse_ps    = vector(4)
let coarse_codes = vector(4)
let n = 1
while n < 4
  let k = 30
  let difference = 0
  while k < 34
    let difference = difference + dl[n*64 + k] - dl[(n-1)*64 + k]
    let k = k + 1
  end
  let coarse_ps[n] = difference/4
  let coarse_codes[n] = -1
  let base = dl[n*64]
  let k = 0
  while k < 63
    let lo = dl[(n-1)*64 + k]
    let hi = dl[(n-1)*64 + k + 1]
    if base >= lo & base < hi & coarse_codes[n] < 0
      let coarse_codes[n] = k + (base - lo)/(hi - lo)
    end
    let k = k + 1
  end
  if coarse_codes[n] < 0
    echo "error: code 0 of coarse $&n lies outside the fine range of the setting below"
    let bad[0] = bad[0] + 1
  end
  let n = n + 1
end

* ------------------------------------------------------------------
* contiguous span
* ------------------------------------------------------------------
* From the lowest delay, a setting extends the span when its range starts no more
* than one fine step above the span's end. Four passes reach any order of settings.
let lowest = dl[0]
let reach  = dl[63]
let n = 1
while n < 4
  if dl[n*64] < lowest
    let lowest = dl[n*64]
    let reach  = dl[n*64 + 63]
  end
  let n = n + 1
end
let pass = 0
while pass < 4
  let n = 0
  while n < 4
    if dl[n*64] <= reach + step_max_all & dl[n*64 + 63] > reach
      let reach = dl[n*64 + 63]
    end
    let n = n + 1
  end
  let pass = pass + 1
end
let span = (reach - lowest)/ui

* ------------------------------------------------------------------
* figures
* ------------------------------------------------------------------
let total   = dl[32]
let t_s2c   = res[0]
let t_clk   = res[1]
let d_line  = total - t_s2c - t_clk
let duty_e  = res[2]
let duty_o  = res[3]
let skew    = res[4]
let i_s2c   = res[5]
let i_dly   = res[6]
let i_clk   = res[7]
let cs1     = coarse_ps[1]
let cs2     = coarse_ps[2]
let cs3     = coarse_ps[3]
let cc1     = coarse_codes[1]
let cc2     = coarse_codes[2]
let cc3     = coarse_codes[3]
let sm0     = steps[0]
let sm1     = steps[1]
let sm2     = steps[2]
let sm3     = steps[3]

if bad[0] > 0
  let failed = bad[0]
  echo "error: $&failed checks failed, no figures"
else
  echo "step_max_ps = $&step_max"
  echo "range_early_ps = $&range_early"
  echo "range_late_ps = $&range_late"
  echo "coarse_step1_ps = $&cs1"
  echo "coarse_step2_ps = $&cs2"
  echo "coarse_step3_ps = $&cs3"
  echo "coarse_step1_codes = $&cc1"
  echo "coarse_step2_codes = $&cc2"
  echo "coarse_step3_codes = $&cc3"
  echo "step_max_all_ps = $&step_max_all"
  echo "step_min_all_ps = $&step_min_all"
  echo "span_ui = $&span"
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
echo "largest step by coarse setting: $&sm0 $&sm1 $&sm2 $&sm3 ps"
let n = 0
while n < 4
  let k = 0
  while k < 64
    let dj = dl[n*64 + k]
    echo "coarse $&n code $&k delay $&dj"
    let k = k + 1
  end
  let n = n + 1
end
.endc
.end
