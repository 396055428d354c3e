txa wake check: tx_predrv x2, tx_drv and tx_bias into the receiver load
* ------------------------------------------------------------------
* driver.sp : PAM4 driver levels, level ratio and stack at the pads
* ------------------------------------------------------------------

* Receiver input voltage behind 50 ohm a side, chosen by the corner's supply
* (0.40 V slow at 1.14 V, 0.45 V tt at 1.20 V, 0.50 V fast at 1.26 V).
.param vrx = {vdd < 1.17 ? 0.40 : (vdd > 1.23 ? 0.50 : 0.45)}

* ==================================================================
* Supplies and reference
* ==================================================================
vddb  vddb  0 {vdd}
vddp  vddp  0 {vdd}
vddd  vddd  0 {vdd}
vrx   rx    0 {vrx}
iref  vddb  iref 50u
rref  vddb  iref 1meg
cref  vddb  iref 1p
ven   ens   0 PWL(0 0 1n 0 1.06n {vdd})
ren   ens   en 50

* ==================================================================
* Data: level 3 through the wake, then 0 1 2 3 0 1 2 3 at 2 ns a level
* ==================================================================
vam   ams   0 PWL(0n {vdd} 8n {vdd} 8.06n 0 12n 0 12.06n {vdd} 16n {vdd} 16.06n 0 20n 0 20.06n {vdd})
vabm  abms  0 PWL(0n 0 8n 0 8.06n {vdd} 12n {vdd} 12.06n 0 16n 0 16.06n {vdd} 20n {vdd} 20.06n 0)
val   als   0 PWL(0n {vdd} 8n {vdd} 8.06n 0 10n 0 10.06n {vdd} 12n {vdd} 12.06n 0 14n 0 14.06n {vdd}
+                16n {vdd} 16.06n 0 18n 0 18.06n {vdd} 20n {vdd} 20.06n 0 22n 0 22.06n {vdd})
vabl  abls  0 PWL(0n 0 8n 0 8.06n {vdd} 10n {vdd} 10.06n 0 12n 0 12.06n {vdd} 14n {vdd} 14.06n 0
+                16n 0 16.06n {vdd} 18n {vdd} 18.06n 0 20n 0 20.06n {vdd} 22n {vdd} 22.06n 0)
ram   ams   am   50
rabm  abms  abm  50
ral   als   al   50
rabl  abls  abl  50

* ==================================================================
* Transmitter
* ==================================================================
xbias iref  vddb nb vddb 0 tx_bias
xpm   am    abm  0  nb en opm onm vddp 0 tx_predrv
xpl   al    abl  0  nb en opl onl vddp 0 tx_predrv
xdrv  opm   onm  opl onl nb en padp padn vddd 0 tx_drv

* pad and ESD, then the receiver's input
cpp   padp  0 200f
cpn   padn  0 200f
rlp   padp  rx 50
rln   padn  rx 50

.control
set num_threads=1
tran 5p 8n
let itot = (2*v(rx) - v(padp) - v(padn))/50
let bb = v(xdrv.bias)
foreach tt 1.2n 1.5n 2n 2.5n 3n 4n 5n 6n 7n 8n
  meas tran xi find itot at=$tt
  meas tran xb find bb at=$tt
  meas tran xn find v(nb) at=$tt
  meas tran xp find v(xdrv.pd) at=$tt
end
.endc
.end
