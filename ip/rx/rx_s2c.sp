* ------------------------------------------------------------------
* rx_s2c.sp : strobe CML to CMOS converter
* ------------------------------------------------------------------
.subckt rx_s2c ip in y vdd vss

* input coupling
* The inputs are AC coupled and biased at the inverter trip point, so the CML common mode
* and its spread over corners do not move the duty cycle.
XCA    ip     ga     cap_cmim w=12u l=12u
XCB    in     gb     cap_cmim w=12u l=12u
* 12.5 kohm bias legs: 2.7 ns against the coupling, long beside the 625 ps half period.
* The coupling capacitors are large against the inverter gates, so that the +-0.12 V a side
* left of the strobe after the channel reaches the inverters nearly whole.
XRA    vm     ga     vss  rppd w=0.5u l=24u b=0
XRB    vm     gb     vss  rppd w=0.5u l=24u b=0

* trip-point reference, a shorted half-size copy of the input inverters
XNR    vm     vm     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPR    vm     vm     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XCV    vm     vss    cap_cmim w=10u l=10u

* input inverters with a weak cross-coupled pair
* The pair is long and narrow: a stronger one held its state against a small strobe at slow.
XNA1   oa     ga     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPA1   oa     ga     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNB1   ob     gb     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPB1   ob     gb     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNXA   ob     oa     vss    vss  sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XPXA   ob     oa     vdd    vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XNXB   oa     ob     vss    vss  sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XPXB   oa     ob     vdd    vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* gain stages, the unused side loaded as the output
XNA2   pa     oa     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPA2   pa     oa     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNB2   pb     ob     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPB2   pb     ob     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNA3   qa     pa     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPA3   qa     pa     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNB3   qb     pb     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPB3   qb     pb     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNA4   y      qa     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XPA4   y      qa     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XNB4   yb     qb     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XPB4   yb     qb     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1

* wire loads
Ccw_ga    ga    vss 5f
Ccw_gb    gb    vss 5f
Ccw_vm    vm    vss 5f
Ccw_oa    oa    vss 5f
Ccw_ob    ob    vss 5f
Ccw_pa    pa    vss 5f
Ccw_pb    pb    vss 5f
Ccw_qa    qa    vss 5f
Ccw_qb    qb    vss 5f
Ccw_yb    yb    vss 20f
Ccw_y     y     vss 20f
.ends rx_s2c
