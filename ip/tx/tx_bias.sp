* ------------------------------------------------------------------
* tx_bias.sp : nmos bias from the reference current
* ------------------------------------------------------------------
.subckt tx_bias iref en nb vdd vss

* reference diode and its copy, two units of 25 uA each
XMD   iref iref vss  vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
XMM   pm   iref vss  vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2

* pmos mirror, 1 to 8
XPM   pa   pm   vdd  vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=1
XPSM  pm   vss  pa   vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPO   po   pm   vdd  vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=8
XPSO  nb   enb  po   vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.32p as=3.1p pd=18.32u ps=23.1u m=1

* The nb diode runs 16 units at 400 uA, so nb recovers within a nanosecond from tail kicks.
XMN   nb   nb   vss  vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=9.28p as=10.84p pd=68.64u ps=77.42u m=1

* enable
XPI   enb  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMI   enb  en   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XMK   nb   enb  vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* decoupling, about 4 pF
XC1   nb   vss  cap_cmim w=36u l=36u
XC2   nb   vss  cap_cmim w=36u l=36u

* wire loads
Ccw_enb   enb  vss 5f
Ccw_pm    pm   vss 5f
Ccw_pa    pa   vss 5f
Ccw_po    po   vss 5f
Ccw_nb    nb   vss 20f
Ccw_iref  iref vss 20f
.ends tx_bias
