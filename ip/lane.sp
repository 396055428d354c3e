* ------------------------------------------------------------------
* lane.sp : one DQ lane and the strobe, pad to pad
* ------------------------------------------------------------------
.subckt lane ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7 ck200_0 ck200_180
+ m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 iref_tx bal en c200
+ iref_rx z0 z1 z2 z3 zero k0 k1 k2
+ te0_0 te0_1 te0_2 te0_3 te0_4 te1_0 te1_1 te1_2 te1_3 te1_4 te2_0 te2_1 te2_2 te2_3 te2_4
+ to0_0 to0_1 to0_2 to0_3 to0_4 to1_0 to1_1 to1_2 to1_3 to1_4 to2_0 to2_1 to2_2 to2_3 to2_4
+ c0 c1 d0 d1 d2 d3 d4 d5 clken
+ qe0 qe1 qe2 qo0 qo1 qo2 sp sn cke cko
+ vddclk vddtx vddtxs vddrx vddrxs vss

* controller side
xtx ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7 ck200_0 ck200_180
+ m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 iref_tx bal en
+ c200 txp txn txsp txsn vddclk vddtx vddtxs vss tx_lane

* package and board, data and strobe
xchd txp txn rxp rxn vddrx vss channel
xchs txsp txsn rxsp rxsn vddrxs vss channel

* DRAM side
xrx rxp rxn rxsp rxsn iref_rx z0 z1 z2 z3 zero k0 k1 k2
+ te0_0 te0_1 te0_2 te0_3 te0_4 te1_0 te1_1 te1_2 te1_3 te1_4 te2_0 te2_1 te2_2 te2_3 te2_4
+ to0_0 to0_1 to0_2 to0_3 to0_4 to1_0 to1_1 to1_2 to1_3 to1_4 to2_0 to2_1 to2_2 to2_3 to2_4
+ c0 c1 d0 d1 d2 d3 d4 d5 clken
+ qe0 qe1 qe2 qo0 qo1 qo2 sp sn cke cko vddrx vddrxs vss rx_lane
.ends lane
