Bunquat slicer timing: clock-to-q, sampling function, memory and a replayed segment
* ------------------------------------------------------------------
* slicer_timing.sp : rx_slicer at its lane reference and clock
* ------------------------------------------------------------------
* One slicer of each position (low, middle, high) on rx_ladder at tap
* code 4 and trim code 16, clocked by rx_clkbuf through the clock spine
* at its far end, where the lane hangs, each q into its capture flop's D
* through 200 um of wire (capture_d). Each slicer has an input of its own
* from 440 ohm and 30 fF, rx_gain's output, so the three positions are
* measured in the same runs. Two decisions a run: the first sets the
* previous decision, the second is read.

.include ../ip/rx/rx_lane.sp
.include ../tests/cases/slicer_replay_segment.sp

* ==================================================================
* Supplies, bias and references
* ==================================================================
vdd    vdd    0      {vdd}
iiref  vdd    iref   50u
riref  iref   0      1meg
ciref  iref   0      1p
xbias  iref   vdd    nb     vdd    0      tx_bias

vzero  zero   0      0
vk0    k0     0      0
vk1    k1     0      0
vk2    k2     0      {vdd}
xlad   nb zero k0 k1 k2 thp thn tlp tln vdd 0 rx_ladder

* ==================================================================
* Clock: strobe edge into rx_clkbuf, spine and local buffer
* ==================================================================
* rx_clkbuf passes the strobe from its second rising edge, at 0.65 ns,
* so cke rises near 0.9 and 2.15 ns (at slow and fast a partial pulse
* from the first edge comes before 0.6 ns and is skipped); the run reads
* the two edges it uses. tsd delays the strobe for the replay. cko carries this lane's three
* bank O slicers' clocked gates as a load estimate (about 20 fF each).
vstb   stb    0      pwl(0 0 0.05n 0 0.11n {vdd} 0.3n {vdd} 0.36n 0 0.65n 0 0.71n {vdd}
+                     1.275n {vdd} 1.335n 0 1.9n 0) r=0.65n td={tsd}
ven    en     0      {vdd}
xclk   stb en ckes ckos vdd 0 rx_clkbuf
xspine ckes ckos cke cko vdd 0 clock_spine
ccko   cko    0      60f

* ==================================================================
* Inputs
* ==================================================================
* Position k has vd1k before t1 and vd2k after it, and a differential
* 10 ps triangle of height ap at tp on every position. The replay adds
* the recorded segment to the high position when replay = 1.
.param cm={vdd-0.35} t1=1.2n tp=10n ap=0 replay=0 tsd=0 treplay=0
.param vd1l=-0.3 vd2l=-0.2 vd1m=-0.05 vd2m=0 vd1h=0.15 vd2h=0.2
.subckt slicer_input ip in vd1=0 vd2=0 cm=0.8 t1=1.2n tp=10n ap=0
vdp dp 0 pwl(0 {vd1} {t1} {vd1} {t1+10p} {vd2} {tp-5p} {vd2} {tp} {vd2+ap} {tp+5p} {vd2} 20n {vd2})
bip sip 0 v = {cm} + v(dp)/2
bin sin 0 v = {cm} - v(dp)/2
rip sip ip 440
rin sin in 440
cip ip 0 30f
cin in 0 30f
.ends slicer_input

xinl   ipl inl slicer_input vd1={vd1l} vd2={vd2l} cm={cm} t1={t1} tp={tp} ap={ap}
xinm   ipm inm slicer_input vd1={vd1m} vd2={vd2m} cm={cm} t1={t1} tp={tp} ap={ap}
xinh   iph0 inh0 slicer_input vd1={vd1h} vd2={vd2h} cm={cm} t1={t1} tp={tp} ap={ap}
* the bisection's known answer: a comparator at 12.3 mV that loads nothing
.param vd1k=0 vd2k=0
xink   ipk ink slicer_input vd1={vd1k} vd2={vd2k} cm={cm} t1={t1} tp={tp} ap={ap}
bkq    qk     0      v = {vdd}*(v(ipk,ink) > 0.0123)
* replay: the recorded differential input in series with the high input
brp    iph    iph0   v = {replay}*v(replay_dif)/2
brn    inh0   inh    v = {replay}*v(replay_dif)/2

* ==================================================================
* Slicers at trim code 16 and their q loads
* ==================================================================
xsl    ipl inl tlp tln 0 0 0 0 vdd cke ql qbl vdd 0 rx_slicer
xsm    ipm inm thp tln 0 0 0 0 vdd cke qm qbm vdd 0 rx_slicer
xsh    iph inh thp thn 0 0 0 0 vdd cke qh qbh vdd 0 rx_slicer
xqll   ql vdd 0 capture_d
xqlm   qm vdd 0 capture_d
xqlh   qh vdd 0 capture_d

* a slicer output's load: 200 um of M2 (about 100 ohm and 40 fF, as a pi)
* and the D input of the capture flop, sg13g2_dfrbpq_1's first stage
.subckt capture_d d vdd vss
ccw_d1 d  vss 20f
rcw_d  d  df  100
ccw_d2 df vss 20f
xmdn   dfo df vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u m=1
xmdp   dfo df vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u m=1
ccw_o  dfo vss 2f
.ends capture_d

.control
set num_threads=1

* Every check starts failed and passes only on a condition that holds, so
* a result that never came fails it rather than skipping it.
foreach check edges known thresholds memory c2q sampling replay
  set ok_$check = 0
end

* ==================================================================
* Clock edges and reference guesses
* ==================================================================
tran 5p 3n
let vsup = v(vdd)[1]
let half = vsup/2
let e20 = 0.2*vsup
let e80 = 0.8*vsup
let e10 = 0.1*vsup
let e90 = 0.9*vsup
set vsup = "$&vsup"
set half = "$&half"
set e20 = "$&e20"
set e80 = "$&e80"
set e10 = "$&e10"
set e90 = "$&e90"
let te1 = -1
let te2 = -1
let tr20 = -1
let tr80 = -1
meas tran te1 when v(cke)=$half rise=1 td=0.6n
meas tran te2 when v(cke)=$half rise=2 td=0.6n
meas tran tr20 when v(cke)=$e20 rise=2 td=0.6n
meas tran tr80 when v(cke)=$e80 rise=2 td=0.6n
let edge_ps = 1e12*(tr80 - tr20)
if (te1 > 0) & (abs(te2 - te1 - 1.25e-9) < 10e-12) & (edge_ps > 5) & (edge_ps < 200)
  set ok_edges = 1
end
let gl = mean(v(tlp) - v(tln))
let gm = mean(v(thp) - v(tln))
let gh = mean(v(thp) - v(thn))
set gl = "$&gl"
set gm = "$&gm"
set gh = "$&gh"
let t1 = te1 + 0.75e-9
let tread = te2 + 0.9e-9
let tstop = te2 + 0.95e-9
let tstopq = te2 + 1.2e-9
set te2 = "$&te2"
set t1 = "$&t1"
set tread = "$&tread"
set tstop = "$&tstop"
set tstopq = "$&tstopq"
set edge_ps = "$&edge_ps"
alterparam t1 = $t1
destroy all

* ==================================================================
* Thresholds after a 0 and after a 1
* ==================================================================
* Each position is bisected in the same runs, from its reference's
* difference +-40 mV, 10 steps; the known comparator from 0 to 40 mV.
set lost = 0
foreach prev 0 1
  let lo = $gl - 0.04
  set lol = "$&lo"
  let hi = $gl + 0.04
  set hil = "$&hi"
  let lo = $gm - 0.04
  set lom = "$&lo"
  let hi = $gm + 0.04
  set him = "$&hi"
  let lo = $gh - 0.04
  set loh = "$&lo"
  let hi = $gh + 0.04
  set hih = "$&hi"
  let lo = 0.02 - 0.02
  set lok = "$&lo"
  let hi = 0.02 + 0.02
  set hik = "$&hi"
  repeat 10
    let mid = ($lol + $hil)/2
    let pre = mid - 0.1 + 0.2*$prev
    set midl = "$&mid"
    set prel = "$&pre"
    alterparam vd2l = $midl
    alterparam vd1l = $prel
    let mid = ($lom + $him)/2
    let pre = mid - 0.1 + 0.2*$prev
    set midm = "$&mid"
    set prem = "$&pre"
    alterparam vd2m = $midm
    alterparam vd1m = $prem
    let mid = ($loh + $hih)/2
    let pre = mid - 0.1 + 0.2*$prev
    set midh = "$&mid"
    set preh = "$&pre"
    alterparam vd2h = $midh
    alterparam vd1h = $preh
    let mid = ($lok + $hik)/2
    let pre = mid - 0.1 + 0.2*$prev
    set midk = "$&mid"
    set prek = "$&pre"
    alterparam vd2k = $midk
    alterparam vd1k = $prek
    reset
    tran 5p $tstop
    let qat = -10
    meas tran qat find v(ql) at=$tread
    if qat < -5
      set lost = 1
    end
    if qat > $half
      set hil = $midl
    else
      set lol = $midl
    end
    let qat = -10
    meas tran qat find v(qm) at=$tread
    if qat < -5
      set lost = 1
    end
    if qat > $half
      set him = $midm
    else
      set lom = $midm
    end
    let qat = -10
    meas tran qat find v(qh) at=$tread
    if qat < -5
      set lost = 1
    end
    if qat > $half
      set hih = $midh
    else
      set loh = $midh
    end
    let qat = -10
    meas tran qat find v(qk) at=$tread
    if qat < -5
      set lost = 1
    end
    if qat > $half
      set hik = $midk
    else
      set lok = $midk
    end
    destroy all
  end
  let th = ($lol + $hil)/2
  set thrl_$prev = "$&th"
  let th = ($lom + $him)/2
  set thrm_$prev = "$&th"
  let th = ($loh + $hih)/2
  set thrh_$prev = "$&th"
  let th = ($lok + $hik)/2
  set thrk_$prev = "$&th"
end

* inside the window after a 0 and after a 1, and the known comparator at
* 12.3 mV within the last step
set ok_thresholds = 1
if $lost = 1
  set ok_thresholds = 0
  echo "error: a decision was not read"
end
if (abs($thrl_0 - $gl) > 0.039) | (abs($thrl_1 - $gl) > 0.039)
  set ok_thresholds = 0
  echo "error: position l's threshold is outside its window"
end
if (abs($thrm_0 - $gm) > 0.039) | (abs($thrm_1 - $gm) > 0.039)
  set ok_thresholds = 0
  echo "error: position m's threshold is outside its window"
end
if (abs($thrh_0 - $gh) > 0.039) | (abs($thrh_1 - $gh) > 0.039)
  set ok_thresholds = 0
  echo "error: position h's threshold is outside its window"
end
if (abs($thrk_0 - 0.0123) > 0.05e-3) | (abs($thrk_1 - 0.0123) > 0.05e-3)
  set ok_thresholds = 0
  echo "error: the bisection misread the known comparator ($thrk_0, $thrk_1)"
end
let memory = 0
let d = 1000*abs($thrl_1 - $thrl_0)
if d > memory
  let memory = d
end
let d = 1000*abs($thrm_1 - $thrm_0)
if d > memory
  let memory = d
end
let d = 1000*abs($thrh_1 - $thrh_0)
if d > memory
  let memory = d
end
set memory_mv = "$&memory"
set ok_memory = $ok_thresholds

* ==================================================================
* Clock-to-q against overdrive, both edges of q
* ==================================================================
* q rises after a 0 to thr + od and falls after a 1 to thr - od; the
* settled times are 90 % of the rise and 10 % of the fall.
set ok_c2q = 1
foreach od 2 5 20
  set w50 = 0
  set wend = 0
  foreach dir 0 1
    if $dir = 0
      let v2 = $thrl_0 + $od*1e-3
      let v1 = $thrl_0 - 0.1
    else
      let v2 = $thrl_1 - $od*1e-3
      let v1 = $thrl_1 + 0.1
    end
    set v2l = "$&v2"
    set v1l = "$&v1"
    alterparam vd2l = $v2l
    alterparam vd1l = $v1l
    if $dir = 0
      let v2 = $thrm_0 + $od*1e-3
      let v1 = $thrm_0 - 0.1
    else
      let v2 = $thrm_1 - $od*1e-3
      let v1 = $thrm_1 + 0.1
    end
    set v2m = "$&v2"
    set v1m = "$&v1"
    alterparam vd2m = $v2m
    alterparam vd1m = $v1m
    if $dir = 0
      let v2 = $thrh_0 + $od*1e-3
      let v1 = $thrh_0 - 0.1
    else
      let v2 = $thrh_1 - $od*1e-3
      let v1 = $thrh_1 + 0.1
    end
    set v2h = "$&v2"
    set v1h = "$&v1"
    alterparam vd2h = $v2h
    alterparam vd1h = $v1h
    reset
    tran 2p $tstopq
    let worst50 = $w50
    let worstend = $wend
    let t50 = -1
    let tend = -1
    if $dir = 0
      meas tran t50 when v(ql)=$half rise=1 td=$te2
      meas tran tend when v(ql)=$e90 rise=1 td=$te2
    else
      meas tran t50 when v(ql)=$half fall=1 td=$te2
      meas tran tend when v(ql)=$e10 fall=1 td=$te2
    end
    if (t50 < $te2) | (tend < t50)
      set ok_c2q = 0
      echo "error: q of position l did not settle at $od mV, edge $dir"
    end
    let d50 = 1e12*(t50 - $te2)
    let dend = 1e12*(tend - $te2)
    if d50 > worst50
      let worst50 = d50
    end
    if dend > worstend
      let worstend = dend
    end
    let t50 = -1
    let tend = -1
    if $dir = 0
      meas tran t50 when v(qm)=$half rise=1 td=$te2
      meas tran tend when v(qm)=$e90 rise=1 td=$te2
    else
      meas tran t50 when v(qm)=$half fall=1 td=$te2
      meas tran tend when v(qm)=$e10 fall=1 td=$te2
    end
    if (t50 < $te2) | (tend < t50)
      set ok_c2q = 0
      echo "error: q of position m did not settle at $od mV, edge $dir"
    end
    let d50 = 1e12*(t50 - $te2)
    let dend = 1e12*(tend - $te2)
    if d50 > worst50
      let worst50 = d50
    end
    if dend > worstend
      let worstend = dend
    end
    let t50 = -1
    let tend = -1
    if $dir = 0
      meas tran t50 when v(qh)=$half rise=1 td=$te2
      meas tran tend when v(qh)=$e90 rise=1 td=$te2
    else
      meas tran t50 when v(qh)=$half fall=1 td=$te2
      meas tran tend when v(qh)=$e10 fall=1 td=$te2
    end
    if (t50 < $te2) | (tend < t50)
      set ok_c2q = 0
      echo "error: q of position h did not settle at $od mV, edge $dir"
    end
    let d50 = 1e12*(t50 - $te2)
    let dend = 1e12*(tend - $te2)
    if d50 > worst50
      let worst50 = d50
    end
    if dend > worstend
      let worstend = dend
    end
    set w50 = "$&worst50"
    set wend = "$&worstend"
    destroy all
  end
  set q50_$od = $w50
  set qset_$od = $wend
end


* ==================================================================
* Sampling function
* ==================================================================
* Each position sits at its threshold after a 0, and a differential
* triangle of 4 mV and 10 ps base is added at tp, 40 ps before to 200 ps
* after the edge, every 10 ps. The pulse's effect is read on op - on early in the
* regeneration, 40 ps after op + on falls through vdd in the run without
* the pulse, where it is still linear: on this slicer at tt the shape
* came within 0.01 of the peak of a bisection of the decision for each
* tp. h is that effect with its sign turned, so that it is positive, and
* normalised to its peak.
let v2 = $thrl_0
let v1 = $thrl_0 - 0.1
set v2l = "$&v2"
set v1l = "$&v1"
alterparam vd2l = $v2l
alterparam vd1l = $v1l
let v2 = $thrm_0
let v1 = $thrm_0 - 0.1
set v2m = "$&v2"
set v1m = "$&v1"
alterparam vd2m = $v2m
alterparam vd1m = $v1m
let v2 = $thrh_0
let v1 = $thrh_0 - 0.1
set v2h = "$&v2"
set v1h = "$&v1"
alterparam vd2h = $v2h
alterparam vd1h = $v1h
alterparam ap = 0
reset
tran 5p $tstop
set ok_sampling = 1
let cml = v(xsl.op) + v(xsl.on)
let difl = v(xsl.op) - v(xsl.on)
let tcm = -1
meas tran tcm when cml=$vsup fall=1 td=$te2
if tcm < $te2
  set ok_sampling = 0
  echo "error: position l's latch never left its precharge"
end
let tobs = tcm + 40e-12
set tobsl = "$&tobs"
let yb = 0
meas tran yb find difl at=$tobsl
set basel = "$&yb"
let cmm = v(xsm.op) + v(xsm.on)
let difm = v(xsm.op) - v(xsm.on)
let tcm = -1
meas tran tcm when cmm=$vsup fall=1 td=$te2
if tcm < $te2
  set ok_sampling = 0
  echo "error: position m's latch never left its precharge"
end
let tobs = tcm + 40e-12
set tobsm = "$&tobs"
let yb = 0
meas tran yb find difm at=$tobsm
set basem = "$&yb"
let cmh = v(xsh.op) + v(xsh.on)
let difh = v(xsh.op) - v(xsh.on)
let tcm = -1
meas tran tcm when cmh=$vsup fall=1 td=$te2
if tcm < $te2
  set ok_sampling = 0
  echo "error: position h's latch never left its precharge"
end
let tobs = tcm + 40e-12
set tobsh = "$&tobs"
let yb = 0
meas tran yb find difh at=$tobsh
set baseh = "$&yb"
destroy all
alterparam ap = 0.004
let k = 0
while k < 25
  let tpk = $te2 + 10e-12*k - 40e-12
  set tpk = "$&tpk"
  set kk = "$&k"
  alterparam tp = $tpk
  reset
  tran 5p $tstop
  let difl = v(xsl.op) - v(xsl.on)
  let y = 1e9
  meas tran y find difl at=$tobsl
  if y > 1e8
    set ok_sampling = 0
  end
  let h = $basel - y
  set hl_$kk = "$&h"
  let difm = v(xsm.op) - v(xsm.on)
  let y = 1e9
  meas tran y find difm at=$tobsm
  if y > 1e8
    set ok_sampling = 0
  end
  let h = $basem - y
  set hm_$kk = "$&h"
  let difh = v(xsh.op) - v(xsh.on)
  let y = 1e9
  meas tran y find difh at=$tobsh
  if y > 1e8
    set ok_sampling = 0
  end
  let h = $baseh - y
  set hh_$kk = "$&h"
  destroy all
  let k = $kk + 1
end
alterparam ap = 0
* a value in parentheses each, as compose reads '1e-3 -2e-3' as one difference
compose hl values ($hl_0) ($hl_1) ($hl_2) ($hl_3) ($hl_4) ($hl_5) ($hl_6) ($hl_7) ($hl_8) ($hl_9) ($hl_10) ($hl_11) ($hl_12) ($hl_13) ($hl_14) ($hl_15) ($hl_16) ($hl_17) ($hl_18) ($hl_19) ($hl_20) ($hl_21) ($hl_22) ($hl_23) ($hl_24)
compose hm values ($hm_0) ($hm_1) ($hm_2) ($hm_3) ($hm_4) ($hm_5) ($hm_6) ($hm_7) ($hm_8) ($hm_9) ($hm_10) ($hm_11) ($hm_12) ($hm_13) ($hm_14) ($hm_15) ($hm_16) ($hm_17) ($hm_18) ($hm_19) ($hm_20) ($hm_21) ($hm_22) ($hm_23) ($hm_24)
compose hh values ($hh_0) ($hh_1) ($hh_2) ($hh_3) ($hh_4) ($hh_5) ($hh_6) ($hh_7) ($hh_8) ($hh_9) ($hh_10) ($hh_11) ($hh_12) ($hh_13) ($hh_14) ($hh_15) ($hh_16) ($hh_17) ($hh_18) ($hh_19) ($hh_20) ($hh_21) ($hh_22) ($hh_23) ($hh_24)
let kt = vector(25)*10e-12 - 40e-12
* ==================================================================
* Known answers for the measures
* ==================================================================
* The width measure reads a triangle rising from -40 ps to its peak at
* 20 ps and falling to 0 at 100 ps (10 % at -34 and 92 ps), and one
* rising to 40 ps and falling to 0 at 100 ps (10 % at -32 and 94 ps);
* each must give its own answer, so a swapped side or a factor of 2 fails.
let ktri = (kt le 20e-12)*(kt - (-40e-12))/60e-12 + (kt gt 20e-12)*(100e-12 - kt)/80e-12
let ktri = ktri*(ktri gt 0)
let krev = (kt le 40e-12)*(kt - (-40e-12))/80e-12 + (kt gt 40e-12)*(100e-12 - kt)/60e-12
let krev = krev*(krev gt 0)
foreach which ktri krev hl hm hh
  let hs = $which/vecmax($which)
  let ipk = 0
  let kk = 0
  while kk < 25
    if hs[kk] = 1
      let ipk = kk
    end
    let kk = kk + 1
  end
  let after = -1
  let kk = ipk
  while kk < 24
    if (hs[kk] ge 0.1) & (hs[kk+1] lt 0.1) & (after lt 0)
      let after = kt[kk] + 10e-12*(hs[kk] - 0.1)/(hs[kk] - hs[kk+1]) - kt[ipk]
    end
    let kk = kk + 1
  end
  let before = -1
  let kk = ipk
  while kk > 0
    if (hs[kk] ge 0.1) & (hs[kk-1] lt 0.1) & (before lt 0)
      let before = kt[ipk] - kt[kk] + 10e-12*(hs[kk] - 0.1)/(hs[kk] - hs[kk-1])
    end
    let kk = kk - 1
  end
  set after_$which = "$&after"
  set before_$which = "$&before"
  let pk = kt[ipk]
  set peak_$which = "$&pk"
end
if (abs($after_ktri - 72e-12) < 1e-12) & (abs($before_ktri - 54e-12) < 1e-12)
  if (abs($after_krev - 54e-12) < 1e-12) & (abs($before_krev - 72e-12) < 1e-12)
    set ok_known = 1
  end
end
if $ok_known = 0
  echo "error: the width measure misread a known triangle ($after_ktri $before_ktri $after_krev $before_krev)"
end


if ($after_hl < 0) | ($before_hl < 0) | ($peak_hl < -35e-12) | ($peak_hl > 190e-12)
  set ok_sampling = 0
  echo "error: the sampling function of hl has no peak or 10 % point inside the scan"
end
if ($after_hm < 0) | ($before_hm < 0) | ($peak_hm < -35e-12) | ($peak_hm > 190e-12)
  set ok_sampling = 0
  echo "error: the sampling function of hm has no peak or 10 % point inside the scan"
end
if ($after_hh < 0) | ($before_hh < 0) | ($peak_hh < -35e-12) | ($peak_hh > 190e-12)
  set ok_sampling = 0
  echo "error: the sampling function of hh has no peak or 10 % point inside the scan"
end
let after = max(max($after_hl, $after_hm), $after_hh)*1e12
let before = max(max($before_hl, $before_hm), $before_hh)*1e12
set after_ps = "$&after"
set before_ps = "$&before"
let pkh = $peak_hh
set peak_hh_s = "$&pkh"

* ==================================================================
* Replay of a 0 0 0 3 0 segment into the high position
* ==================================================================
* The recorded input (tests/cases/slicer_replay_segment.sp) is placed so
* that it falls through the high slicer's threshold 125 ps after the
* peak of that slicer's sampling function, as in the decision that
* failed at slow. The strobe starts a period later for room; the '3'
* must be decided high.
alterparam vd1h = 0
alterparam vd2h = 0
alterparam replay = 1
alterparam treplay = 0
alterparam tsd = 1.25n
let tstop2 = $tstop + 1.25e-9
set tstop2 = "$&tstop2"
reset
tran 5p $tstop2
let tx = -1
meas tran tx when v(replay_dif)=$thrh_0 fall=1
set tx = "$&tx"
let te3 = -1
meas tran te3 when v(cke)=$half rise=2 td=1.85n
let td = te3 + $peak_hh_s + 125e-12 - tx
set td = "$&td"
set te3 = "$&te3"
destroy all
alterparam treplay = $td
reset
tran 2p $tstop2
let tread2 = $te3 + 0.9e-9
let qrep = -1
meas tran qrep find v(qh) at=$&tread2
let tx2 = -1
meas tran tx2 when v(replay_dif)=$thrh_0 fall=1
let lag = 1e12*(tx2 - $te3 - $peak_hh_s)
set lag_ps = "$&lag"
set replay_ok = 0
if (qrep > $half) & (abs(lag - 125) < 2)
  set replay_ok = 1
end
if ($tx > 0) & (qrep ge 0) & (abs(lag - 125) < 2)
  set ok_replay = 1
end
destroy all

* ==================================================================
* Figures
* ==================================================================
if $ok_edges = 0
  echo "error: the slicer clock's edges were not found"
end
if $ok_thresholds = 0
  echo "error: the thresholds were not found"
end
if $ok_c2q = 0
  echo "error: clock-to-q was not measured"
end
if $ok_sampling = 0
  echo "error: the sampling function was not measured"
end
if $ok_replay = 0
  echo "error: the replayed segment was not placed or decided"
end
set passed = 0
if ($ok_edges = 1) & ($ok_known = 1) & ($ok_thresholds = 1) & ($ok_memory = 1)
  if ($ok_c2q = 1) & ($ok_sampling = 1) & ($ok_replay = 1)
    set passed = 1
  end
end
if $passed = 1
  echo "clock_edge_ps = $edge_ps"
  echo "q_delay_2mv_ps = $q50_2"
  echo "q_delay_5mv_ps = $q50_5"
  echo "q_delay_20mv_ps = $q50_20"
  echo "q_settle_2mv_ps = $qset_2"
  echo "q_settle_5mv_ps = $qset_5"
  echo "q_settle_20mv_ps = $qset_20"
  echo "sampling_after_peak_ps = $after_ps"
  echo "sampling_before_peak_ps = $before_ps"
  echo "memory_mv = $memory_mv"
  echo "replay_decided_right = $replay_ok"
  echo "replay_lag_ps = $lag_ps"
  let tl = 1000*$thrl_0
  let tm = 1000*$thrm_0
  let th = 1000*$thrh_0
  echo "threshold_low_mv = $&tl"
  echo "threshold_middle_mv = $&tm"
  echo "threshold_high_mv = $&th"
end

* ------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------
* read from /proc as in driver.sp, under a name that is no figure
set procstat = ( `cat /proc/$$/stat` )
let cpu_time = ($procstat[14] + $procstat[15] + $procstat[16] + $procstat[17])/100
echo "Run CPU time (seconds) = $&cpu_time"
if $passed = 0
  quit 1
end
.endc
.end
