* ------------------------------------------------------------------
* tx_predrv.sp : CML predriver from full-swing CMOS inputs
* ------------------------------------------------------------------
.subckt tx_predrv a ab bal nb en op on vdd vss

* loads
XRP   vdd  op   vss rppd w=2u l=5.5u b=0
XRN   vdd  on   vss rppd w=2u l=5.5u b=0

* switching pair, op follows a
XMA   on   a    tail vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.45p as=2.425p pd=11.16u ps=16.94u m=1
XMB   op   ab   tail vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.45p as=2.425p pd=11.16u ps=16.94u m=1

* Tail gates sit behind an RC from nb, so that enabling the tails does not kick nb.
XRF   nb   nbl  vss rppd w=0.5u l=3u b=0
XCF   nbl  vss  cap_cmim w=26u l=26u

* tail, 40 units
XMS   tail run  tm   vss sg13_lv_nmos w=20u l=0.13u ng=8 ad=2.9p as=3.875p pd=22.32u ps=28.1u m=1
XMT   tm   nbl  vss  vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=5.8p as=7.36p pd=42.9u ps=51.68u m=4

* balance legs, 10 units a side
XMHP  op   hold hp   vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.45p as=2.425p pd=11.16u ps=16.94u m=1
XMHN  on   hold hn   vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.45p as=2.425p pd=11.16u ps=16.94u m=1
XMTP  hp   nbl  vss  vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=5.8p as=7.36p pd=42.9u ps=51.68u m=1
XMTN  hn   nbl  vss  vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=5.8p as=7.36p pd=42.9u ps=51.68u m=1

* leg select: run = en & !bal, hold = en & bal
XPI1  balb  bal   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMI1  balb  bal   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XPR1  runb  en    vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPR2  runb  balb  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMR1  runb  en    nr  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMR2  nr    balb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPR3  run   runb  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMR3  run   runb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPH1  holdb en    vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPH2  holdb bal   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMH1  holdb en    nh  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMH2  nh    bal   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPH3  hold  holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMH3  hold  holdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* wire loads
Ccw_op    op    vss 20f
Ccw_on    on    vss 20f
Ccw_tail  tail  vss 5f
Ccw_tm    tm    vss 5f
Ccw_hp    hp    vss 5f
Ccw_hn    hn    vss 5f
Ccw_balb  balb  vss 5f
Ccw_runb  runb  vss 5f
Ccw_run   run   vss 5f
Ccw_holdb holdb vss 5f
Ccw_hold  hold  vss 5f
Ccw_nr    nr    vss 5f
Ccw_nh    nh    vss 5f
.ends tx_predrv
