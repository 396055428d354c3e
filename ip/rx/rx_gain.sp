* ------------------------------------------------------------------
* rx_gain.sp : degenerated split-tail gain stage
* ------------------------------------------------------------------

.subckt rx_gain ip in ibias op on vdd vss

* loads, about 310 ohm
XLP    vdd    op     vss    rppd w=4u l=4.55u b=0
XLN    vdd    on     vss    rppd w=4u l=4.55u b=0

* pair, ip drives on
XM1    on     ip     s1     vss  sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.36u m=24
XM2    op     in     s2     vss  sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.36u m=24

* degeneration, about 36 ohm
* Kept small because the pair's own 2/gm already takes most of the budget for a gain near 3
* at an output common mode of VDD - 0.35 V.
XRS    s1     s2     vss    rppd w=10u l=1.1u b=0

* split tail, 40 units of ibias a side
XT1    s1     ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=40
XT2    s2     ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=40

* wire loads
Ccw_op  op   vss  5f
Ccw_on  on   vss  5f
Ccw_s1  s1   vss  5f
Ccw_s2  s2   vss  5f

.ends
