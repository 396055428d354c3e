Bunquat wake: first symbol after 500 ns of idle against 500 ns balanced
* ------------------------------------------------------------------
* wake.sp : first symbol after idle, driver to slicer input
* ------------------------------------------------------------------

.include ../ip/ch/channel.sp

* ==================================================================
* Data path, one copy
* ==================================================================
* tx_predrv x2, tx_drv and tx_bias, the channel, rx_cgfe and rx_gain into
* six slicers, whose clocks are held low.
.subckt wake_path am abm al abl en bal iref ref icgm sp sn vtx vrx vss

xbias iref vtx nb vtx vss tx_bias
xpm   am abm bal nb en mp mn vtx vss tx_predrv
xpl   al abl bal nb en lp ln vtx vss tx_predrv
xdrv  mp mn lp ln nb en txp txn vtx vss tx_drv

xch   txp txn rxp rxn vrx vss channel

* default impedance code 1000
rwire_inp rxp rxp_w 0.307
rwire_inn rxn rxn_w 0.377
rwire_vdd vrx vrx_w 0.225
xfe   rxp_w rxn_w vss vss vss vrx fp fn ibias vrx_w vss rx_cgfe
xgain fp fn ibias sp sn vrx vss rx_gain

* slicers at trim code 16, clocks low
xs0   sp sn ref ref vss vss vss vss vrx vss q0 qb0 vrx vss rx_slicer
xs1   sp sn ref ref vss vss vss vss vrx vss q1 qb1 vrx vss rx_slicer
xs2   sp sn ref ref vss vss vss vss vrx vss q2 qb2 vrx vss rx_slicer
xs3   sp sn ref ref vss vss vss vss vrx vss q3 qb3 vrx vss rx_slicer
xs4   sp sn ref ref vss vss vss vss vrx vss q4 qb4 vrx vss rx_slicer
xs5   sp sn ref ref vss vss vss vss vrx vss q5 qb5 vrx vss rx_slicer

* constant-gm current, read by a unit device mirroring ibias
xcgm  icgm ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
.ends wake_path

* ==================================================================
* Supplies and references
* ==================================================================
* The supplies ramp so that the constant-gm bias of rx_cgfe must start up.
vtx   vtx   0  pwl(0 0 20n {vdd})
vrx   vrx   0  pwl(0 0 20n {vdd})

* bias references, 50 uA through 1 Mohm and 1 pF
iirw  vtx   irw  pwl(0 0 20n 50u)
rirw  irw   0    1meg
cirw  irw   0    1p
iirr  vtx   irr  pwl(0 0 20n 50u)
rirr  irr   0    1meg
cirr  irr   0    1p

* slicer references at the ladder's mid level, behind its 1 pF
vref  sref  0  pwl(0 0 20n {vdd-0.35})
rrefw sref  refw 5k
crefw refw  0    1p
rrefr sref  refr 5k
crefr refr  0    1p

* drains of the constant-gm readers
vcgmw icgmw 0  0.6
vcgmr icgmr 0  0.6

* ==================================================================
* Symbols from tx_mux4, 60 ps edges through 500 ohm
* ==================================================================
* 500 ohm is about the on-resistance of tx_mux4's output devices.
* Level 3 is held until 300 ns, because at slow the constant-gm bias of
* rx_cgfe settles with a time constant of about 36 ns after the ramp.
* Level 0 follows. The planes keep moving through idle and wake, as in
* the logic, so the inputs carry the 15-symbol pattern
* 0 2 0 3 2 2 3 1 0 1 2 1 1 3 3 (a PRBS4 in each bit, in phase from
* 330 ns) over the last idle word, the balanced word and the first four
* symbols of each wake. Level 3 falls at 840 ns and level 0 at 1380 ns.
* Elsewhere the inputs hold. Symbols through the whole of idle moved the
* first symbol by under 0.4 % at tt but took the run past 30 minutes.
* The four sources are written by bench/wake_symbols.py.
vam   sam   0  pwl(0 0 20n {vdd} 300n {vdd} 300.06n 0 820n 0 820.06n {vdd} 821.875n {vdd}
+                821.935n 0 823.75n 0 823.81n {vdd} 824.375n {vdd} 824.435n 0 825.625n 0
+                825.685n {vdd} 826.875n {vdd} 826.935n 0 827.5n 0 827.56n {vdd} 828.125n {vdd}
+                828.185n 0 828.75n 0 828.81n {vdd} 831.25n {vdd} 831.31n 0 833.125n 0
+                833.185n {vdd} 833.75n {vdd} 833.81n 0 835n 0 835.06n {vdd} 836.25n {vdd}
+                836.31n 0 836.875n 0 836.935n {vdd} 837.5n {vdd} 837.56n 0 838.125n 0
+                838.185n {vdd} 840.625n {vdd} 840.685n 0 1360n 0 1360.06n {vdd} 1361.25n {vdd}
+                1361.31n 0 1361.875n 0 1361.935n {vdd} 1362.5n {vdd} 1362.56n 0 1363.125n 0
+                1363.185n {vdd} 1365.625n {vdd} 1365.685n 0 1367.5n 0 1367.56n {vdd}
+                1368.125n {vdd} 1368.185n 0 1369.375n 0 1369.435n {vdd} 1370.625n {vdd}
+                1370.685n 0 1371.25n 0 1371.31n {vdd} 1371.875n {vdd} 1371.935n 0 1372.5n 0
+                1372.56n {vdd} 1375n {vdd} 1375.06n 0 1376.875n 0 1376.935n {vdd} 1377.5n {vdd}
+                1377.56n 0 1378.75n 0 1378.81n {vdd} 1380n {vdd} 1380.06n 0 1380.625n 0
+                1380.685n {vdd} 1381.25n {vdd} 1381.31n 0 1381.875n 0 1381.935n {vdd})
vabm  sabm  0  pwl(0 0 300n 0 300.06n {vdd} 820n {vdd} 820.06n 0 821.875n 0 821.935n {vdd}
+                823.75n {vdd} 823.81n 0 824.375n 0 824.435n {vdd} 825.625n {vdd} 825.685n 0
+                826.875n 0 826.935n {vdd} 827.5n {vdd} 827.56n 0 828.125n 0 828.185n {vdd}
+                828.75n {vdd} 828.81n 0 831.25n 0 831.31n {vdd} 833.125n {vdd} 833.185n 0
+                833.75n 0 833.81n {vdd} 835n {vdd} 835.06n 0 836.25n 0 836.31n {vdd}
+                836.875n {vdd} 836.935n 0 837.5n 0 837.56n {vdd} 838.125n {vdd} 838.185n 0
+                840.625n 0 840.685n {vdd} 1360n {vdd} 1360.06n 0 1361.25n 0 1361.31n {vdd}
+                1361.875n {vdd} 1361.935n 0 1362.5n 0 1362.56n {vdd} 1363.125n {vdd} 1363.185n 0
+                1365.625n 0 1365.685n {vdd} 1367.5n {vdd} 1367.56n 0 1368.125n 0 1368.185n {vdd}
+                1369.375n {vdd} 1369.435n 0 1370.625n 0 1370.685n {vdd} 1371.25n {vdd} 1371.31n 0
+                1371.875n 0 1371.935n {vdd} 1372.5n {vdd} 1372.56n 0 1375n 0 1375.06n {vdd}
+                1376.875n {vdd} 1376.935n 0 1377.5n 0 1377.56n {vdd} 1378.75n {vdd} 1378.81n 0
+                1380n 0 1380.06n {vdd} 1380.625n {vdd} 1380.685n 0 1381.25n 0 1381.31n {vdd}
+                1381.875n {vdd} 1381.935n 0)
val   sal   0  pwl(0 0 20n {vdd} 300n {vdd} 300.06n 0 821.25n 0 821.31n {vdd} 822.5n {vdd}
+                822.56n 0 823.125n 0 823.185n {vdd} 823.75n {vdd} 823.81n 0 824.375n 0
+                824.435n {vdd} 826.875n {vdd} 826.935n 0 828.75n 0 828.81n {vdd} 829.375n {vdd}
+                829.435n 0 830.625n 0 830.685n {vdd} 831.875n {vdd} 831.935n 0 832.5n 0
+                832.56n {vdd} 833.125n {vdd} 833.185n 0 833.75n 0 833.81n {vdd} 836.25n {vdd}
+                836.31n 0 838.125n 0 838.185n {vdd} 838.75n {vdd} 838.81n 0 840n 0 840.06n {vdd}
+                841.25n {vdd} 841.31n 0 841.875n 0 841.935n {vdd} 1361.25n {vdd} 1361.31n 0
+                1363.125n 0 1363.185n {vdd} 1363.75n {vdd} 1363.81n 0 1365n 0 1365.06n {vdd}
+                1366.25n {vdd} 1366.31n 0 1366.875n 0 1366.935n {vdd} 1367.5n {vdd} 1367.56n 0
+                1368.125n 0 1368.185n {vdd} 1370.625n {vdd} 1370.685n 0 1372.5n 0 1372.56n {vdd}
+                1373.125n {vdd} 1373.185n 0 1374.375n 0 1374.435n {vdd} 1375.625n {vdd}
+                1375.685n 0 1376.25n 0 1376.31n {vdd} 1376.875n {vdd} 1376.935n 0 1377.5n 0
+                1377.56n {vdd} 1380n {vdd} 1380.06n 0 1381.875n 0 1381.935n {vdd})
vabl  sabl  0  pwl(0 0 300n 0 300.06n {vdd} 821.25n {vdd} 821.31n 0 822.5n 0 822.56n {vdd}
+                823.125n {vdd} 823.185n 0 823.75n 0 823.81n {vdd} 824.375n {vdd} 824.435n 0
+                826.875n 0 826.935n {vdd} 828.75n {vdd} 828.81n 0 829.375n 0 829.435n {vdd}
+                830.625n {vdd} 830.685n 0 831.875n 0 831.935n {vdd} 832.5n {vdd} 832.56n 0
+                833.125n 0 833.185n {vdd} 833.75n {vdd} 833.81n 0 836.25n 0 836.31n {vdd}
+                838.125n {vdd} 838.185n 0 838.75n 0 838.81n {vdd} 840n {vdd} 840.06n 0 841.25n 0
+                841.31n {vdd} 841.875n {vdd} 841.935n 0 1361.25n 0 1361.31n {vdd} 1363.125n {vdd}
+                1363.185n 0 1363.75n 0 1363.81n {vdd} 1365n {vdd} 1365.06n 0 1366.25n 0
+                1366.31n {vdd} 1366.875n {vdd} 1366.935n 0 1367.5n 0 1367.56n {vdd}
+                1368.125n {vdd} 1368.185n 0 1370.625n 0 1370.685n {vdd} 1372.5n {vdd} 1372.56n 0
+                1373.125n 0 1373.185n {vdd} 1374.375n {vdd} 1374.435n 0 1375.625n 0
+                1375.685n {vdd} 1376.25n {vdd} 1376.31n 0 1376.875n 0 1376.935n {vdd}
+                1377.5n {vdd} 1377.56n 0 1380n 0 1380.06n {vdd} 1381.875n {vdd} 1381.935n 0)
ramw  sam   amw  500
rabmw sabm  abmw 500
ralw  sal   alw  500
rablw sabl  ablw 500
ramr  sam   amr  500
rabmr sabm  abmr 500
ralr  sal   alr  500
rablr sabl  ablr 500

* ==================================================================
* Idle and wake from the logic, 100 ps edges through 1 kohm
* ==================================================================
* Idle starts at the word clocks of 330 ns and 870 ns and ends 500 ns
* later. At the ending word clock en and bal rise together, so the
* driver's tails restore while the predrivers are balanced. bal falls one
* word clock (10 ns) later, as the first symbol is launched, and the
* balanced copy's bal falls at the same instants.

* gated copy
ven   sen   0  pwl(0 0 20n {vdd} 330n {vdd} 330.1n 0 830n 0 830.1n {vdd} 870n {vdd} 870.1n 0
+                1370n 0 1370.1n {vdd})
ren   sen   enw  1k
vbalw sbalw 0  pwl(0 0 830n 0 830.1n {vdd} 840n {vdd} 840.1n 0 1370n 0 1370.1n {vdd} 1380n {vdd}
+                1380.1n 0)
rbalw sbalw balw 1k

* balanced copy
venr  senr  0  pwl(0 0 20n {vdd})
renr  senr  enr  1k
vbal  sbal  0  pwl(0 0 330n 0 330.1n {vdd} 840n {vdd} 840.1n 0 870n 0 870.1n {vdd} 1380n {vdd}
+                1380.1n 0)
rbal  sbal  balr 1k

* ==================================================================
* Gated copy and balanced copy
* ==================================================================
xw amw abmw alw ablw enw balw irw refw icgmw spw snw vtx vrx 0 wake_path
xr amr abmr alr ablr enr balr irr refr icgmr spr snr vtx vrx 0 wake_path

* ==================================================================
* Time step
* ==================================================================
* These pulses touch no circuit. Their corners are breakpoints every
* 20 ps while a measured edge or symbol crosses the path. Steps of 200 ps
* there read the symbols 7 % low, and 10 ps steps agree with 20 ps within
* 0.2 %.
vgrid1 grid1 0 pulse(0 1 299.6n 20p 20p 20p 80p 50)
rgrid1 grid1 0 1k
vgrid2 grid2 0 pulse(0 1 839.6n 20p 20p 20p 80p 50)
rgrid2 grid2 0 1k
vgrid3 grid3 0 pulse(0 1 1379.6n 20p 20p 20p 80p 50)
rgrid3 grid3 0 1k

.control
set num_threads=1
tran 20p 1384n 0 1n

let vdw  = v(spw) - v(snw)
let vdr  = v(spr) - v(snr)
let vh   = mean(v(vtx))/2
let fail = 0

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
* Each result is preset to a sentinel, because a failed measure keeps
* the value it had.
foreach name tlaunch tcross icgm lvl3 lvl0 first3 ref3 first0 ref0
  let $name = -1e30
end

* path delay on the settled 3 to 0 step at 300 ns
meas tran tlaunch when v(amr)=$&vh fall=1 td=299n
meas tran tcross  when vdr=0 fall=1 td=300n
meas tran icgm    find i(vcgmw) at=299n
meas tran lvl3    find vdr at=299n
meas tran lvl0    find vdr at=329n

foreach name tlaunch tcross icgm lvl3 lvl0
  if $name < -1e29
    echo "ERROR: measure $name failed"
    let fail = 1
  end
end

* Each first symbol is read half a UI after its edge's zero crossing,
* at the same instant in both copies.
if fail = 0
  let ts3 = 840.03n + tcross - tlaunch + 312.5p
  let ts0 = 1380.03n + tcross - tlaunch + 312.5p
  meas tran first3 find vdw at=$&ts3
  meas tran ref3   find vdr at=$&ts3
  meas tran first0 find vdw at=$&ts0
  meas tran ref0   find vdr at=$&ts0
  foreach name first3 ref3 first0 ref0
    if $name < -1e29
      echo "ERROR: measure $name failed"
      let fail = 1
    end
  end
end

* ------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------
let icgm_ua = -1e6*icgm
if fail = 0
  if icgm_ua < 10
    echo "ERROR: constant-gm reference did not start ($&icgm_ua uA)"
    let fail = 1
  end
  if (lvl3 < 0.1) | (lvl0 > -0.1)
    echo "ERROR: settled levels out of range or of the wrong sign"
    let fail = 1
  end
  if (ref3 < 0.05) | (ref0 > -0.05)
    echo "ERROR: reference symbols out of range or of the wrong sign"
    let fail = 1
  end
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
if fail = 0
  let pct3 = 100*first3/ref3
  let pct0 = 100*first0/ref0
  let pct  = min(pct3, pct0)
  let f3   = 1000*first3
  let r3   = 1000*ref3
  let f0   = -1000*first0
  let r0   = -1000*ref0
  let s3   = 1000*lvl3
  let s0   = -1000*lvl0
  let dly  = 1e12*(tcross - tlaunch)
  let tsim = 1e9*time[length(time)-1]
  echo "first_symbol_pct = $&pct"
  echo "first_symbol_level3_pct = $&pct3"
  echo "first_symbol_level0_pct = $&pct0"
  echo "first_symbol_mv = $&f3"
  echo "reference_symbol_mv = $&r3"
  echo "first_symbol_level0_mv = $&f0"
  echo "reference_symbol_level0_mv = $&r0"
  echo "settled_level3_mv = $&s3"
  echo "settled_level0_mv = $&s0"
  echo "path_delay_ps = $&dly"
  echo "cgm_current_ua = $&icgm_ua"
  echo "simulated_ns = $&tsim"
end

* ------------------------------------------------------------------
* CPU time
* ------------------------------------------------------------------
* read from /proc as in driver.sp, under a name that is no figure
set procstat = ( `cat /proc/$$/stat` )
let cpu_time = ($procstat[14] + $procstat[15] + $procstat[16] + $procstat[17])/100
echo "Run CPU time (seconds) = $&cpu_time"
.endc
.end
