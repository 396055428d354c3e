* ------------------------------------------------------------------
* tx_drv.sp : PAM4 current-switching line driver
* ------------------------------------------------------------------
.subckt tx_drv mp mn lp ln nb en padp padn vdd vss

* msb switch pair, 4 mA
* The switches run in triode under the low pad voltage; 48 um keeps their drop near 80 mV at slow.
XSMP  padp mp   tm   vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=6.96p as=7.74p pd=54.96u ps=59.74u m=1
XSMN  padn mn   tm   vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=6.96p as=7.74p pd=54.96u ps=59.74u m=1

* lsb switch pair, 2 mA
XSLP  padp lp   tl   vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u m=1
XSLN  padn ln   tl   vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u m=1

* Gate dummies on lp and ln match the msb gate load, so both predrivers see equal loads.
XDLP  vss  lp   vss  vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u m=1
XDLN  vss  ln   vss  vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u m=1

* tails, 160 and 80 units
XTM   tm   bias vss  vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=9.28p as=10.84p pd=68.64u ps=77.42u m=10
XTL   tl   bias vss  vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=9.28p as=10.84p pd=68.64u ps=77.42u m=5

* back termination, 100 ohm
XRT   padp padn vss rppd w=8u l=2.8u b=0

* enable
XPE   enb  en   vdd  vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u m=1
XME   enb  en   vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* local bias buffer: replica diode of 32 units fed 4 x 200 uA from nb
* The 0.8 mA replica recharges the 240-unit tail gates within about 1.5 ns after en rises.
XMR   pr   nb   vss  vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=8
XPD   pg   pg   vdd  vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=4

* The 0.12 V drop below the diode brings XMR's drain near nb, to cut its length modulation error.
XRD   pg   pr   vss rppd w=2u l=4.4u b=0
XPO   po   pg   vdd  vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=16
XPSO  bias enb  po   vdd sg13_lv_pmos w=32u l=0.13u ng=16 ad=4.64p as=5.42p pd=36.64u ps=41.42u m=1
XMLD  bias bias vss  vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=9.28p as=10.84p pd=68.64u ps=77.42u m=2
XMPD  bias enb  vss  vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u m=1

* wire loads
Ccw_padp  padp vss 20f
Ccw_padn  padn vss 20f
Ccw_tm    tm   vss 20f
Ccw_tl    tl   vss 20f
Ccw_bias  bias vss 20f
Ccw_pg    pg   vss 5f
Ccw_pr    pr   vss 5f
Ccw_po    po   vss 5f
Ccw_enb   enb  vss 5f
.ends tx_drv
