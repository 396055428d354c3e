* ------------------------------------------------------------------
* rx_ladder.sp : replica-current rppd threshold ladder
* ------------------------------------------------------------------
.subckt rx_ladder nb zero k0 k1 k2 thp thn tlp tln vdd vss

* ==================================================================
* Ladder
* ==================================================================
* Four units of the driver mirror (100 uA) flow from vdd through the string.
* A step unit (7.42 mV at 100 uA) is drawn 8 um wide and repeated, and
* the two spans to mid are single resistors of 9.5 step units, so every
* threshold scales with the rppd sheet like the signal. Taps u7..u0 sit
* above mid by (9.5 + k) steps, l0..l7 below by as much, which puts code 4
* near 0.20 V, two thirds of the main cursor of rx_gain's outer level.
XRtop  vdd u7   vss rppd w=8u l=69.24u b=0
XRu7   u7   u6   vss rppd w=8u l=2.02u b=0
XRu6   u6   u5   vss rppd w=8u l=2.02u b=0
XRu5   u5   u4   vss rppd w=8u l=2.02u b=0
XRu4   u4   u3   vss rppd w=8u l=2.02u b=0
XRu3   u3   u2   vss rppd w=8u l=2.02u b=0
XRu2   u2   u1   vss rppd w=8u l=2.02u b=0
XRu1   u1   u0   vss rppd w=8u l=2.02u b=0
XRum   u0   mid  vss rppd w=8u l=22.22u b=0
XRlm   mid  l0   vss rppd w=8u l=22.22u b=0
XRl1   l0   l1   vss rppd w=8u l=2.02u b=0
XRl2   l1   l2   vss rppd w=8u l=2.02u b=0
XRl3   l2   l3   vss rppd w=8u l=2.02u b=0
XRl4   l3   l4   vss rppd w=8u l=2.02u b=0
XRl5   l4   l5   vss rppd w=8u l=2.02u b=0
XRl6   l5   l6   vss rppd w=8u l=2.02u b=0
XRl7   l6   l7   vss rppd w=8u l=2.02u b=0

* The foot resistor sets the mirror drain near the diode voltage of nb,
* so that the replica carries the unit current at typical.
XRft   l7   ft   vss rppd w=8u l=94.16u b=0
XMmir  ft   nb   vss  vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4

* ==================================================================
* Control complements
* ==================================================================
XMik0   k0b   k0   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u m=1
XMjk0   k0b   k0   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u m=1
XMik1   k1b   k1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u m=1
XMjk1   k1b   k1   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u m=1
XMik2   k2b   k2   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u m=1
XMjk2   k2b   k2   vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u m=1
XMizero zerob zero vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u m=1
XMjzero zerob zero vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u m=1

* ==================================================================
* Tap selection
* ==================================================================
* Each tree picks tap k by transmission gates under k0, k1 and k2, and
* every output has its own gate to the tree or, with zero set, to mid.
* The gates are wide because three of them in series charge the 1 pF
* reference capacitors, and narrow ones left the references settling for
* over 100 ns after power-up.
XNua0    u0   k0b   ua0  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPua0    u0   k0    ua0  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNua1    u1   k0    ua0  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPua1    u1   k0b   ua0  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNua2    u2   k0b   ua1  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPua2    u2   k0    ua1  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNua3    u3   k0    ua1  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPua3    u3   k0b   ua1  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNua4    u4   k0b   ua2  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPua4    u4   k0    ua2  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNua5    u5   k0    ua2  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPua5    u5   k0b   ua2  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNua6    u6   k0b   ua3  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPua6    u6   k0    ua3  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNua7    u7   k0    ua3  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPua7    u7   k0b   ua3  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNub0    ua0  k1b   ub0  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPub0    ua0  k1    ub0  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNub1    ua1  k1    ub0  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPub1    ua1  k1b   ub0  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNub2    ua2  k1b   ub1  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPub2    ua2  k1    ub1  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNub3    ua3  k1    ub1  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPub3    ua3  k1b   ub1  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNuc0    ub0  k2b   usel vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPuc0    ub0  k2    usel vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNuc1    ub1  k2    usel vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPuc1    ub1  k2b   usel vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1

XNla0    l0   k0b   la0  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPla0    l0   k0    la0  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNla1    l1   k0    la0  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPla1    l1   k0b   la0  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNla2    l2   k0b   la1  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPla2    l2   k0    la1  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNla3    l3   k0    la1  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPla3    l3   k0b   la1  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNla4    l4   k0b   la2  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPla4    l4   k0    la2  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNla5    l5   k0    la2  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPla5    l5   k0b   la2  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNla6    l6   k0b   la3  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPla6    l6   k0    la3  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNla7    l7   k0    la3  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPla7    l7   k0b   la3  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNlb0    la0  k1b   lb0  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPlb0    la0  k1    lb0  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNlb1    la1  k1    lb0  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPlb1    la1  k1b   lb0  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNlb2    la2  k1b   lb1  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPlb2    la2  k1    lb1  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNlb3    la3  k1    lb1  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPlb3    la3  k1b   lb1  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNlc0    lb0  k2b   lsel vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPlc0    lb0  k2    lsel vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNlc1    lb1  k2    lsel vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPlc1    lb1  k2b   lsel vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1

XNthps   usel zerob thp  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPthps   usel zero  thp  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNthpz   mid  zero  thp  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPthpz   mid  zerob thp  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNtlns   usel zerob tln  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPtlns   usel zero  tln  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNtlnz   mid  zero  tln  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPtlnz   mid  zerob tln  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNthns   lsel zerob thn  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPthns   lsel zero  thn  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNthnz   mid  zero  thn  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPthnz   mid  zerob thn  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNtlps   lsel zerob tlp  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPtlps   lsel zero  tlp  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1
XNtlpz   mid  zero  tlp  vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u ps=8.68u m=1
XPtlpz   mid  zerob tlp  vdd sg13_lv_pmos w=8u   l=0.13u ng=1 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u m=1

* ==================================================================
* Reference decoupling
* ==================================================================
* 1 pF holds each reference against the kick-back of its slicers. The string
* runs at 100 uA so that it settles these capacitors within about 10 ns.
XCthp  thp  vdd  cap_cmim w=26u l=26u
XCthn  thn  vdd  cap_cmim w=26u l=26u
XCtlp  tlp  vdd  cap_cmim w=26u l=26u
XCtln  tln  vdd  cap_cmim w=26u l=26u

* ==================================================================
* Wire loads
* ==================================================================
Ccw_u0    u0    vss 5f
Ccw_u1    u1    vss 5f
Ccw_u2    u2    vss 5f
Ccw_u3    u3    vss 5f
Ccw_u4    u4    vss 5f
Ccw_u5    u5    vss 5f
Ccw_u6    u6    vss 5f
Ccw_u7    u7    vss 5f
Ccw_mid   mid   vss 5f
Ccw_l0    l0    vss 5f
Ccw_l1    l1    vss 5f
Ccw_l2    l2    vss 5f
Ccw_l3    l3    vss 5f
Ccw_l4    l4    vss 5f
Ccw_l5    l5    vss 5f
Ccw_l6    l6    vss 5f
Ccw_l7    l7    vss 5f
Ccw_ft    ft    vss 5f
Ccw_k0b   k0b   vss 5f
Ccw_k1b   k1b   vss 5f
Ccw_k2b   k2b   vss 5f
Ccw_zerob zerob vss 5f
Ccw_ua0   ua0   vss 5f
Ccw_ua1   ua1   vss 5f
Ccw_ua2   ua2   vss 5f
Ccw_ua3   ua3   vss 5f
Ccw_ub0   ub0   vss 5f
Ccw_ub1   ub1   vss 5f
Ccw_usel  usel  vss 5f
Ccw_la0   la0   vss 5f
Ccw_la1   la1   vss 5f
Ccw_la2   la2   vss 5f
Ccw_la3   la3   vss 5f
Ccw_lb0   lb0   vss 5f
Ccw_lb1   lb1   vss 5f
Ccw_lsel  lsel  vss 5f
.ends rx_ladder
