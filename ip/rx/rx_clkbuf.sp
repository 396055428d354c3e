* ------------------------------------------------------------------
* rx_clkbuf.sp : slicer bank clocks with glitch-free enable
* ------------------------------------------------------------------
.subckt rx_clkbuf a en cke cko vdd vss

* phase split, a pass gate against an inverter, cross-coupled
* The inverter nmos is sized up to the pmos so that its falling edge keeps pace with the
* pass gate; cke and cko then cross within a few ps at every corner.
XTS    at     vdd    a      vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XUS    at     vss    a      vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNS    ac     a      vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XPS    ac     a      vdd    vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XNXA   ac     at     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPXA   ac     at     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNXB   at     ac     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPXB   at     ac     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* enable sampled on the strobe: ene moves only while a is low, eno only while a is high
XNK    ab     a      vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPK    ab     a      vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XTE1   fme    a      en     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XUE1   fme    ab     en     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNE1   fmbe   fme    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPE1   fmbe   fme    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNE2   fmfe   fmbe   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XPE2   fmfe   fmbe   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XTE2   fme    ab     fmfe   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XUE2   fme    a      fmfe   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XTE3   fse    ab     fmbe   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XUE3   fse    a      fmbe   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNE3   fsbe   fse    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPE3   fsbe   fse    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNE4   fsfe   fsbe   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XPE4   fsfe   fsbe   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XTE4   fse    a      fsfe   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XUE4   fse    ab     fsfe   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XNE5   ene    fse    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPE5   ene    fse    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XTO1   fmo    ab     ene    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XUO1   fmo    a      ene    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNO1   fmbo   fmo    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPO1   fmbo   fmo    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNO2   fmfo   fmbo   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XPO2   fmfo   fmbo   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XTO2   fmo    a      fmfo   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XUO2   fmo    ab     fmfo   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XTO3   fso    a      fmbo   vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XUO3   fso    ab     fmbo   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNO3   fsbo   fso    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPO3   fsbo   fso    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNO4   fsfo   fsbo   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XPO4   fsfo   fsbo   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XTO4   fso    ab     fsfo   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XUO4   fso    a      fsfo   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XNO5   eno    fso    vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPO5   eno    fso    vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* gates
XGNE   ne     at     se     vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XGME   se     ene    vss    vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XGPE   ne     at     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XGQE   ne     ene    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XGNO   no     ac     so     vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XGMO   so     eno    vss    vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XGPO   no     ac     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XGQO   no     eno    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* drivers, each clock into 48 slicer clock inputs and 200 fF of wire
XNDE1  ne1    ne     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XPDE1  ne1    ne     vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.91p pd=13.16u ps=19.94u m=1
XNDO1  no1    no     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XPDO1  no1    no     vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.91p pd=13.16u ps=19.94u m=1
XNDE2  ne2    ne1    vss    vss  sg13_lv_nmos w=18u l=0.13u ng=6 ad=2.61p as=3.78p pd=19.74u ps=26.52u m=1
XPDE2  ne2    ne1    vdd    vdd  sg13_lv_pmos w=36u l=0.13u ng=12 ad=5.22p as=6.39p pd=39.48u ps=46.26u m=1
XNDO2  no2    no1    vss    vss  sg13_lv_nmos w=18u l=0.13u ng=6 ad=2.61p as=3.78p pd=19.74u ps=26.52u m=1
XPDO2  no2    no1    vdd    vdd  sg13_lv_pmos w=36u l=0.13u ng=12 ad=5.22p as=6.39p pd=39.48u ps=46.26u m=1
XNDE3  cke    ne2    vss    vss  sg13_lv_nmos w=54u l=0.13u ng=18 ad=7.83p as=9p pd=59.22u ps=66u m=1
XPDE3  cke    ne2    vdd    vdd  sg13_lv_pmos w=108u l=0.13u ng=36 ad=15.66p as=16.83p pd=118.44u ps=125.22u m=1
XNDO3  cko    no2    vss    vss  sg13_lv_nmos w=54u l=0.13u ng=18 ad=7.83p as=9p pd=59.22u ps=66u m=1
XPDO3  cko    no2    vdd    vdd  sg13_lv_pmos w=108u l=0.13u ng=36 ad=15.66p as=16.83p pd=118.44u ps=125.22u m=1

* wire loads
Ccw_at    at    vss 5f
Ccw_ac    ac    vss 5f
Ccw_fme   fme   vss 5f
Ccw_fmbe  fmbe  vss 5f
Ccw_fmfe  fmfe  vss 5f
Ccw_fse   fse   vss 5f
Ccw_fsbe  fsbe  vss 5f
Ccw_fsfe  fsfe  vss 5f
Ccw_fmo   fmo   vss 5f
Ccw_fmbo  fmbo  vss 5f
Ccw_fmfo  fmfo  vss 5f
Ccw_fso   fso   vss 5f
Ccw_fsbo  fsbo  vss 5f
Ccw_fsfo  fsfo  vss 5f
Ccw_ab    ab    vss 5f
Ccw_ene   ene   vss 5f
Ccw_eno   eno   vss 5f
Ccw_se    se    vss 5f
Ccw_so    so    vss 5f
Ccw_ne    ne    vss 5f
Ccw_no    no    vss 5f
Ccw_ne1   ne1   vss 5f
Ccw_no1   no1   vss 5f
Ccw_ne2   ne2   vss 5f
Ccw_no2   no2   vss 5f
Ccw_cke   cke   vss 20f
Ccw_cko   cko   vss 20f
.ends rx_clkbuf
