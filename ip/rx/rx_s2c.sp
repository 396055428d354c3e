* ------------------------------------------------------------------
* rx_s2c.sp : strobe CML to CMOS converter
* ------------------------------------------------------------------
.subckt rx_s2c ip in y vdd vss

* bias, 20 uA
XRB    vdd    nr     vss  rppd w=0.5u l=60u b=0
XNB    nr     nr     vss    vss  sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* comparators, xa follows ip and xb follows in
* Each compares ip with in directly, so its edges sit at zero differential. A mirror load
* slews unevenly, but the two comparators are mirror images and the keeper below averages
* their edges.
XTA    ta     nr     vss    vss  sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
XMA1   da     ip     ta     vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMA2   xa     in     ta     vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XLA1   da     da     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XLA2   xa     da     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XTB    tb     nr     vss    vss  sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=2
XMB1   db     in     tb     vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMB2   xb     ip     tb     vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XLB1   db     db     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XLB2   xb     db     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* first inverters
XNA1   na     xa     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XPA1   na     xa     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XNB1   nb     xb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XPB1   nb     xb     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* second inverters and keeper
* The keeper is as strong as the inverters that drive it, so pa and pb switch at the mean of
* the two sides' edges. It sits a stage after the comparators because on na and nb it lost
* edges with a strobe of +-0.06 V a side at slow. The driving pmos is only 1.25 um because
* the keeper's 3 um pmos already helps the rising node. At 2 um, y's high time fell by about
* 12 ps.
XNA2   pa     na     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPA2   pa     na     vdd    vdd  sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u m=1
XNB2   pb     nb     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPB2   pb     nb     vdd    vdd  sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u m=1
XNKA   pb     pa     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPKA   pb     pa     vdd    vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XNKB   pa     pb     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPKB   pa     pb     vdd    vdd  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1

* output, in phase with ip
XNY    y      pb     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XPY    y      pb     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1

* wire loads
Ccw_nr    nr    vss 5f
Ccw_ta    ta    vss 5f
Ccw_tb    tb    vss 5f
Ccw_da    da    vss 5f
Ccw_db    db    vss 5f
Ccw_xa    xa    vss 5f
Ccw_xb    xb    vss 5f
Ccw_na    na    vss 5f
Ccw_nb    nb    vss 5f
Ccw_pa    pa    vss 5f
Ccw_pb    pb    vss 5f
Ccw_y     y     vss 20f
.ends rx_s2c
