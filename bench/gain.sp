gain: rx_gain transfer and bandwidth behind rx_cgfe, into six slicers
* ------------------------------------------------------------------
* gain.sp : rx_gain levels, compression, bandwidth and common mode
* ------------------------------------------------------------------

* ==================================================================
* Supplies, reference and line current
* ==================================================================
* rx_gain has a supply of its own, so that its current can be read.
vsup   vsup   0      dc {vdd} pwl(0 0 1u {vdd})
vgain  vgain  0      dc {vdd} pwl(0 0 1u {vdd})
vgnd   vss    0      0

iiref  vsup   iref   dc 50u pwl(0 0 1u 50u)
riref  iref   vss    1meg
ciref  iref   vss    1p

* The driver's common-mode current a side, and the differential current
* that the sweep and the ac runs move. The driver's 100 ohm back
* termination is seen across the pads through the line.
ilinep padp   vss    dc 3m pwl(0 0 1.2u 0 1.4u 3m)
ilinen padn   vss    dc 3m pwl(0 0 1.2u 0 1.4u 3m)
idiff  padp   padn   dc 0 ac 1
rline  padp   padn   100

* ==================================================================
* Receiver at the default impedance code 1000
* ==================================================================
vz0    z0     vss    0
vz1    z1     vss    0
vz2    z2     vss    0
vz3    z3     vss    dc {vdd} pwl(0 0 1u {vdd})

cpadp  padp   vss    200f
cpadn  padn   vss    200f
rwire_inp padp inp   0.307
rwire_inn padn inn   0.377
rwire_vdd vsup vfe   0.225

xfe    inp inn z0 z1 z2 z3 fp fn ibias vfe vss rx_cgfe
xgain  fp fn ibias sp sn vgain vss rx_gain

* constant-gm current, unit mirror with its drain at the reference's own voltage
eunit  du     vss    ibias  vss 1
vunit  du     dunit  0
xunit  dunit  ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* ==================================================================
* Six slicers on rx_ladder at tap code 4, trim code 16
* ==================================================================
vzero  zero   vss    0
vk0    k0     vss    0
vk1    k1     vss    0
vk2    k2     vss    dc {vdd} pwl(0 0 1u {vdd})
vtrim  trim   vss    dc {vdd} pwl(0 0 1u {vdd})
vcke   cke    vss    0
vcko   cko    vss    0

xbias  iref vsup nb vsup vss tx_bias
xlad   nb zero k0 k1 k2 thp thn tlp tln vsup vss rx_ladder

xse0   sp sn tlp tln vss vss vss vss trim cke qe0 qbe0 vsup vss rx_slicer
xse1   sp sn thp tln vss vss vss vss trim cke qe1 qbe1 vsup vss rx_slicer
xse2   sp sn thp thn vss vss vss vss trim cke qe2 qbe2 vsup vss rx_slicer
xso0   sp sn tlp tln vss vss vss vss trim cko qo0 qbo0 vsup vss rx_slicer
xso1   sp sn thp tln vss vss vss vss trim cko qo1 qbo1 vsup vss rx_slicer
xso2   sp sn thp thn vss vss vss vss trim cko qo2 qbo2 vsup vss rx_slicer

* ==================================================================
* Known-answer amplifiers for the measures
* ==================================================================
* These read the CG output and load nothing. Every run measures them as it
* measures rx_gain and fails if an answer is wrong. The two cubics compress
* opposite ends harder, so a measure that picks the wrong end is caught.
* The inverted one and the one whose input never reaches the outer level
* must be refused. The two RC noise sources differ by 4 in capacitance.
bkx    kx     vss    v = v(fp,fn)
bkap   kap    vss    v = 0.8 + 2*v(kx) + v(kx)*v(kx) - 20*v(kx)*v(kx)*v(kx)
bkan   kan    vss    v = 0.8 - 2*v(kx) - v(kx)*v(kx) + 20*v(kx)*v(kx)*v(kx)
bkbp   kbp    vss    v = 0.8 + 2*v(kx) - v(kx)*v(kx) - 20*v(kx)*v(kx)*v(kx)
bkbn   kbn    vss    v = 0.8 - 2*v(kx) + v(kx)*v(kx) + 20*v(kx)*v(kx)*v(kx)
bkfp   kfp    vss    v = 0.8 - 2*v(kx)
bkfn   kfn    vss    v = 0.8 + 2*v(kx)
bkhi   khi    vss    v = 0.5*v(kx)
bkhp   khp    vss    v = 0.8 + 2*v(khi)
bkhn   khn    vss    v = 0.8 - 2*v(khi)
rkn1   kn1    vss    1k
ckn1   kn1    vss    100f
rkn2   kn2    vss    1k
ckn2   kn2    vss    400f
rkap   kap    kapo   1k
ckap   kapo   vss    79.577f
rkan   kan    kano   1k
ckan   kano   vss    79.577f
rkbp   kbp    kbpo   1k
ckbp   kbpo   vss    79.577f
rkbn   kbn    kbno   1k
ckbn   kbno   vss    79.577f

.control
set num_threads=1

* Every check starts failed and passes only on a condition that holds, so
* a result that never came fails it rather than skipping it.
foreach check ramp start sweep levels known pole band rc noise
  set ok_$check = 0
end

* ==================================================================
* Supply ramp and operating point
* ==================================================================
* The constant-gm reference must leave its zero-current state, and the
* operating point that the sweep starts from must be the ramped one.
tran 2n 2u
let icgm_ramp = 1e6*i(vunit)[length(time)-1]
set icgm_ramp = "$&icgm_ramp"
if icgm_ramp > 10
  set ok_ramp = 1
end

op
let icgm_op = 1e6*i(vunit)
if abs(icgm_op/$icgm_ramp - 1) < 0.02
  set ok_start = 1
end
let supply_ma = -1000*i(vgain)
let ladder_mid = (v(thp) + v(thn))/2
let vsupply = v(vsup)
set supply_ma = "$&supply_ma"
set ladder_mid = "$&ladder_mid"
set icgm_op = "$&icgm_op"
set vhigh = "$&vsupply"

* ==================================================================
* DC sweep of the line current
* ==================================================================
dc idiff -6m 6m 0.05m

let icgm_dc = 1e6*i(vunit)
if vecmin(icgm_dc) > 10
  set ok_sweep = 1
end

* unit 0 is rx_gain, 1 and 2 the cubics, 3 the inverted and 4 the short one
let in_0  = v(fp) - v(fn)
let out_0 = v(sp) - v(sn)
let cm_0  = (v(sp) + v(sn))/2
let in_1  = v(kx)
let out_1 = v(kap) - v(kan)
let cm_1  = (v(kap) + v(kan))/2
let in_2  = v(kx)
let out_2 = v(kbp) - v(kbn)
let cm_2  = (v(kbp) + v(kbn))/2
let in_3  = v(kx)
let out_3 = v(kfp) - v(kfn)
let cm_3  = (v(kfp) + v(kfn))/2
let in_4  = v(khi)
let out_4 = v(khp) - v(khn)
let cm_4  = (v(khp) + v(khn))/2

* Levels 0 to 3 sit at -0.15, -0.05, 0.05 and 0.15 V at the CG output.
* The outer step is the smaller of the steps 0 to 1 and 2 to 3 over the
* step 1 to 2, and the outer gain the smaller incremental gain at levels
* 0 and 3 over that at the centre. An input that does not span the
* outer levels is refused before any measure, and each result is preset
* to a sentinel, because a failed measure keeps the value it had.
let good  = vector(5)*0
let step  = vector(5)*0
let ratio = vector(5)*0
let gain  = vector(5)*0
let mode  = vector(5)*0
let level = vector(5)*0
foreach unit 0 1 2 3 4
  let xin  = in_$unit
  let xout = out_$unit
  let xcm  = cm_$unit
  let xg   = deriv(xout)/deriv(xin)
  if (vecmax(xin) > 0.155) & (vecmin(xin) < -0.155)
    foreach name y0 y1 y2 y3 g0 gc g3 cm
      let $name = -1e30
    end
    meas dc y0 find xout when xin=-0.15
    meas dc y1 find xout when xin=-0.05
    meas dc y2 find xout when xin=0.05
    meas dc y3 find xout when xin=0.15
    meas dc g0 find xg when xin=-0.15
    meas dc gc find xg when xin=0
    meas dc g3 find xg when xin=0.15
    meas dc cm find xcm when xin=0
    let found = 1
    foreach name y0 y1 y2 y3 g0 gc g3 cm
      if $name < -1e29
        let found = 0
      end
    end
    if (found = 1) & (gc > 0.5) & (y2 - y1 > 0.01) & (cm > 0.1) & (cm < 1.5)
      let good[$unit]  = 1
      let step[$unit]  = min(y3 - y2, y1 - y0)/(y2 - y1)
      let ratio[$unit] = min(g3, g0)/gc
      let gain[$unit]  = gc
      let mode[$unit]  = cm
      let level[$unit] = (y3 - y0)/2
    end
  end
end
if good[0] = 1
  set ok_levels = 1
end

* known answers: outer step 0.58974 (0.23/0.39), outer gain ratio 0.175
* (0.7/4), centre gain 4, outer level 0.465 V and common mode 0.8 V;
* units 3 and 4 refused
let right = 0
foreach unit 1 2
  if (good[$unit] = 1) & (abs(step[$unit]/0.58974 - 1) < 0.005) & (abs(ratio[$unit]/0.175 - 1) < 0.01)
    if (abs(gain[$unit]/4 - 1) < 0.005) & (abs(level[$unit]/0.465 - 1) < 0.005) & (abs(mode[$unit] - 0.8) < 0.001)
      let right = right + 1
    end
  end
end
if (right = 2) & (good[3] = 0) & (good[4] = 0)
  set ok_known = 1
end

let outer_step       = step[0]
let outer_gain_ratio = ratio[0]
let centre_gain      = gain[0]
let output_cm_mv     = 1000*mode[0]
let outer_level_mv   = 1000*level[0]
let ladder_offset_mv = 1000*($ladder_mid - mode[0])
set outer_step       = "$&outer_step"
set outer_gain_ratio = "$&outer_gain_ratio"
set centre_gain      = "$&centre_gain"
set output_cm_mv     = "$&output_cm_mv"
set outer_level_mv   = "$&outer_level_mv"
set ladder_offset_mv = "$&ladder_offset_mv"

* ==================================================================
* Bandwidth, slicers in precharge, then bank E evaluating
* ==================================================================
* In the second operating point bank E's latches sit balanced, but
* their data pairs' drains and tail are discharged as after a decision,
* which is the load that the data inputs see while a bank evaluates.
* Units 1 and 2 each end in a 2 GHz pole.
set ok_pole = 1
set ok_band = 1
foreach state 1 2
  if $state = 2
    alter vcke dc = $vhigh
  end
  ac dec 40 10meg 40g
  let h_0 = mag((v(sp) - v(sn))/(v(fp) - v(fn)))
  let h_1 = mag((v(kapo) - v(kano))/v(kx))
  let h_2 = mag((v(kbpo) - v(kbno))/v(kx))
  let h_3 = mag(v(sp) - v(sn))
  let f3   = vector(4)*0 - 1
  let peak = vector(4)*0
  foreach unit 0 1 2 3
    let hv = h_$unit
    let hn = hv/hv[0]
    let fc = -1e30
    meas ac fc when hn=0.70711 fall=1
    if fc > 0
      let f3[$unit] = fc
    end
    let peak[$unit] = vecmax(hn)
  end
  set pole_right = 0
  if (abs(f3[1]/2e9 - 1) < 0.005) & (abs(f3[2]/2e9 - 1) < 0.005)
    set pole_right = 1
  end
  if $pole_right = 0
    set ok_pole = 0
  end
  set band_found = 0
  if (f3[0] > 0) & (f3[3] > 0)
    set band_found = 1
  end
  if $band_found = 0
    set ok_band = 0
  end
  let gain_ghz     = f3[0]/1e9
  let frontend_ghz = f3[3]/1e9
  let peak_db      = 20*log10(peak[0])
  set gain_ghz_$state     = "$&gain_ghz"
  set frontend_ghz_$state = "$&frontend_ghz"
  set peak_db_$state      = "$&peak_db"
end

* ==================================================================
* Noise at the slicer input, 1 MHz to 20 GHz, slicers in precharge
* ==================================================================
* known answers: the 1 kohm RC pairs give kT/C times 0.9491 and 0.9857 of
* it within the band, so the 100 fF one is 1.9625 times the 400 fF one,
* and 0.189 to 0.221 mV from 0 to 100 C
alter vcke dc = 0
noise v(sp,sn) idiff dec 20 1meg 20g
let total = onoise_total
set noise_out = "$&total"
noise v(kn1) idiff dec 20 1meg 20g
let total = onoise_total
set noise_rc1 = "$&total"
noise v(kn2) idiff dec 20 1meg 20g
let total = onoise_total
set noise_rc2 = "$&total"
if (abs($noise_rc1/$noise_rc2/1.9625 - 1) < 0.01) & ($noise_rc1 > 0.187e-3) & ($noise_rc1 < 0.224e-3)
  set ok_rc = 1
end
if ($noise_out > 1e-6) & ($noise_out < 0.1)
  set ok_noise = 1
end
let noise_mv = 1000*$noise_out
set noise_mv = "$&noise_mv"

* ==================================================================
* Figures
* ==================================================================
if $ok_ramp = 0
  echo "error: constant-gm reference did not start"
end
if $ok_start = 0
  echo "error: operating point differs from the ramped state"
end
if $ok_sweep = 0
  echo "error: constant-gm reference lost its current in the sweep"
end
if $ok_levels = 0
  echo "error: rx_gain's levels, gains or common mode not measured"
end
if $ok_known = 0
  echo "error: the DC measures misread a known-answer amplifier"
end
if $ok_pole = 0
  echo "error: the ac measure misread a known pole"
end
if $ok_band = 0
  echo "error: no -3 dB frequency found"
end
if $ok_rc = 0
  echo "error: the noise measure misread a known RC"
end
if $ok_noise = 0
  echo "error: no output noise measured"
end

set passed = 0
if ($ok_ramp = 1) & ($ok_start = 1) & ($ok_sweep = 1) & ($ok_levels = 1) & ($ok_known = 1)
  if ($ok_pole = 1) & ($ok_band = 1) & ($ok_rc = 1) & ($ok_noise = 1)
    set passed = 1
  end
end
if $passed = 1
  let f3db     = min($gain_ghz_1, $gain_ghz_2)
  let frontend = min($frontend_ghz_1, $frontend_ghz_2)
  let peaking  = max($peak_db_1, $peak_db_2)
  echo "outer_step = $outer_step"
  echo "outer_gain_ratio = $outer_gain_ratio"
  echo "centre_gain = $centre_gain"
  echo "f3db_ghz = $&f3db"
  echo "f3db_precharge_ghz = $gain_ghz_1"
  echo "f3db_evaluate_ghz = $gain_ghz_2"
  echo "frontend_f3db_ghz = $&frontend"
  echo "peaking_db = $&peaking"
  echo "output_cm_mv = $output_cm_mv"
  echo "outer_level_mv = $outer_level_mv"
  echo "noise_mv = $noise_mv"
  echo "ladder_mid_offset_mv = $ladder_offset_mv"
  echo "supply_ma = $supply_ma"
  echo "cgm_current_ua = $icgm_op"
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
