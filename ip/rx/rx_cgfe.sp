* ------------------------------------------------------------------
* rx_cgfe.sp : common-gate input stage with impedance code
* ------------------------------------------------------------------

.subckt rx_cgfe inp inn z0 z1 z2 z3 op on ibias vdd vss

* ==================================================================
* Constant-gm reference
* ==================================================================
* ibias unit: sg13_lv_nmos w=4u l=0.5u, about 26 uA (27 slow, 29 fast)
XB1    ibias  ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XB2    pb     ibias  nrb    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=4
XB3    pb     pb     vdd    vdd  sg13_lv_pmos w=24u l=1u ng=4 ad=3.48p as=5.82p pd=25.16u ps=37.94u m=1
XB4    ibias  pb     vdd    vdd  sg13_lv_pmos w=24u l=1u ng=4 ad=3.48p as=5.82p pd=25.16u ps=37.94u m=1
XRB    nrb    vss    vss    rppd w=2u l=27.8u b=0      ; sets the unit current
XCB    ibias  vss    cap_cmim w=18u l=18u

* start-up
* A weak long pmos holds xs high while the reference carries no current, so XS1 pulls pb
* down. Once ibias rises, XS3 takes xs to ground and XS1 is off.
XS1    pb     xs     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XS2    xs     vss    vdd    vdd  sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XS3    xs     ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* ==================================================================
* CG gate bias
* ==================================================================
* replica of the CG at its current density, so the CG sources sit near nrr
XR1    vg     pb     vdd    vdd  sg13_lv_pmos w=24u l=1u ng=4 ad=3.48p as=5.82p pd=25.16u ps=37.94u m=4
XR2    vg     vg     nrr    vss  sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.72p pd=8.58u ps=17.36u m=4
XRR    nrr    vss    vss    rppd w=2u l=48.5u b=0      ; keeps the heavy-side pad above 0.30 V at slow
XCG    vg     vss    cap_cmim w=26u l=26u

* ==================================================================
* Input stage, one half a side
* ==================================================================
* inp side drives on, inn side drives op
* The CG runs near 3.5 uA/um for gm/Id of about 17/V. Wider devices buy little gm and
* load the drain, so 1/gm is close to a third of Zin and is nearly flat over temperature.
XZP    inp    sp     vss    rppd w=20u l=2.9u b=0       ; about 41 ohm
XZN    inn    sn     vss    rppd w=20u l=2.9u b=0
XKP    sp     ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=40
XKN    sn     ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=40
XGP    on     vg     sp     vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=64
XGN    op     vg     sn     vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=64
XLP    vdd    on     vss    rppd w=20u l=3.19u b=0      ; about 45 ohm
XLN    vdd    op     vss    rppd w=20u l=3.19u b=0

* ==================================================================
* Impedance legs
* ==================================================================
* leg k: 2^k rppd units (about 1.58 kohm each) in series with 2^k CG finger units
* Default code 1000. Each finger shares the drain load and is selected at its gate only.
* Legs 1 to 3 are drawn as two halves on either side of the axis, each half with its own
* source node, so no long wire joins them and loads the input.
XL0P   inp    lp0    vss    rppd w=2u l=11.9u b=0 m=1
XL0N   inn    ln0    vss    rppd w=2u l=11.9u b=0 m=1
XF0P   on     g0     lp0    vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=1
XF0N   op     g0     ln0    vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=1
XL1Pa  inp    lp1a   vss    rppd w=2u l=11.9u b=0 m=1
XL1Na  inn    ln1a   vss    rppd w=2u l=11.9u b=0 m=1
XF1Pa  on     g1     lp1a   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=1
XF1Na  op     g1     ln1a   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=1
XL1Pb  inp    lp1b   vss    rppd w=2u l=11.9u b=0 m=1
XL1Nb  inn    ln1b   vss    rppd w=2u l=11.9u b=0 m=1
XF1Pb  on     g1     lp1b   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=1
XF1Nb  op     g1     ln1b   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=1
XL2Pa  inp    lp2a   vss    rppd w=2u l=11.9u b=0 m=2
XL2Na  inn    ln2a   vss    rppd w=2u l=11.9u b=0 m=2
XF2Pa  on     g2     lp2a   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=2
XF2Na  op     g2     ln2a   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=2
XL2Pb  inp    lp2b   vss    rppd w=2u l=11.9u b=0 m=2
XL2Nb  inn    ln2b   vss    rppd w=2u l=11.9u b=0 m=2
XF2Pb  on     g2     lp2b   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=2
XF2Nb  op     g2     ln2b   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=2
XL3Pa  inp    lp3a   vss    rppd w=2u l=11.9u b=0 m=4
XL3Na  inn    ln3a   vss    rppd w=2u l=11.9u b=0 m=4
XF3Pa  on     g3     lp3a   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=4
XF3Na  op     g3     ln3a   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=4
XL3Pb  inp    lp3b   vss    rppd w=2u l=11.9u b=0 m=4
XL3Nb  inn    ln3b   vss    rppd w=2u l=11.9u b=0 m=4
XF3Pb  on     g3     lp3b   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=4
XF3Nb  op     g3     ln3b   vss  sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u m=4

* ==================================================================
* Finger gate switches
* ==================================================================
* gk follows vg when zk is high, else vss; no switch sits in a signal path
XI0P   z0b    z0     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XI0N   z0b    z0     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XW0P   g0     z0b    vg     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XW0N   g0     z0b    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XI1P   z1b    z1     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XI1N   z1b    z1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XW1P   g1     z1b    vg     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XW1N   g1     z1b    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XI2P   z2b    z2     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XI2N   z2b    z2     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XW2P   g2     z2b    vg     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XW2N   g2     z2b    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XI3P   z3b    z3     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XI3N   z3b    z3     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XW3P   g3     z3b    vg     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XW3N   g3     z3b    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

.ends
