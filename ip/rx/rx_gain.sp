* ------------------------------------------------------------------
* rx_gain.sp : linearised gain stage on folded follower loops
* ------------------------------------------------------------------

.subckt rx_gain ip in ibias op on vdd vss

* ==================================================================
* Input followers and degeneration
* ==================================================================
* Each follower carries a fixed current that its loop holds, so its
* source follows the input and the degeneration carries the signal.
XM1    e1     ip     s1     vss  sg13_lv_nmos w=80u l=0.13u ng=16 ad=11.6p as=13.55p pd=84.64u ps=95.42u m=1
XM2    e2     in     s2     vss  sg13_lv_nmos w=80u l=0.13u ng=16 ad=11.6p as=13.55p pd=84.64u ps=95.42u m=1

* about 225 ohm, just above 2/gm of the followers at every corner
XRS    s1     s2     vss    rppd w=4u l=3.2u b=0

* follower sources, 17 copies of the bias unit a side
* Degenerated so that their noise stays small against the followers' gm.
XRP1   vdd    t1     vss    rppd w=1u l=10.8u b=0 m=17
XRP2   vdd    t2     vss    rppd w=1u l=10.8u b=0 m=17
XP1    e1     pb     t1     vdd  sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.16p as=2.72p pd=8.58u ps=17.36u m=17
XP2    e2     pb     t2     vdd  sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.16p as=2.72p pd=8.58u ps=17.36u m=17

* folding CG, about 90 uA a side
* The fold holds the follower drains about 0.32 V below vdd, so they rise
* with the supply as the input common mode does. With the drains on the
* loop node itself, the followers left saturation at fast.
XPC1   d1     vbp    e1     vdd  sg13_lv_pmos w=24u l=0.2u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u m=1
XPC2   d2     vbp    e2     vdd  sg13_lv_pmos w=24u l=0.2u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u m=1
XRN1   d1     vss    vss    rppd w=1u l=21u b=0
XRN2   d2     vss    vss    rppd w=1u l=21u b=0

* loop sinks
XM3    s1     d1     vss    vss  sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u m=12
XM4    s2     d2     vss    vss  sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u m=12

* ==================================================================
* Output
* ==================================================================
* mirrors of the loop sinks, ip drives op
XM5    c1     d1     vss    vss  sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u m=12
XM6    c2     d2     vss    vss  sg13_lv_nmos w=4u l=0.2u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u m=12

* cascodes, gates at the input common mode
* The mirror drains then sit near the loop sinks' drains at every corner,
* which holds the mirror ratio and with it the output common mode. They
* are wide so that their gate-source drop leaves the mirrors in saturation
* at slow with the output at its lowest level.
XMC1   op     icm    c1     vss  sg13_lv_nmos w=64u l=0.13u ng=16 ad=9.28p as=10.84p pd=68.64u ps=77.42u m=1
XMC2   on     icm    c2     vss  sg13_lv_nmos w=64u l=0.13u ng=16 ad=9.28p as=10.84p pd=68.64u ps=77.42u m=1
XRA    ip     icm    vss    rppd w=1u l=38u b=0
XRB    in     icm    vss    rppd w=1u l=38u b=0

* loads, about 440 ohm
XLP    vdd    op     vss    rppd w=4u l=6.5u b=0
XLN    vdd    on     vss    rppd w=4u l=6.5u b=0

* ==================================================================
* Bias
* ==================================================================
* CG gate, one CG drop below vdd - 0.37 V (2 units through 7 kohm)
XRR    vdd    er     vss    rppd w=2u l=54u b=0
XPR    vbp    vbp    er     vdd  sg13_lv_pmos w=24u l=0.2u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u m=1
XNR    vbp    ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2

* follower source gate, from one unit held at the follower drain voltage
XRPS   vdd    ts     vss    rppd w=1u l=10.8u b=0
XPS1   es     pb     ts     vdd  sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.16p as=2.72p pd=8.58u ps=17.36u m=1
XPS2   pb     vbp    es     vdd  sg13_lv_pmos w=24u l=0.2u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u m=1
XNS    pb     ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2

* ==================================================================
* Wire loads
* ==================================================================
Ccw_op   op   vss  5f
Ccw_on   on   vss  5f
Ccw_e1   e1   vss  5f
Ccw_e2   e2   vss  5f
Ccw_t1   t1   vss  5f
Ccw_t2   t2   vss  5f
Ccw_d1   d1   vss  5f
Ccw_d2   d2   vss  5f
Ccw_s1   s1   vss  5f
Ccw_s2   s2   vss  5f
Ccw_c1   c1   vss  5f
Ccw_c2   c2   vss  5f
Ccw_icm  icm  vss  5f
Ccw_er   er   vss  5f
Ccw_vbp  vbp  vss  5f
Ccw_ts   ts   vss  5f
Ccw_es   es   vss  5f
Ccw_pb   pb   vss  5f

.ends
