* ------------------------------------------------------------------
* tx_lane.sp : controller-side data and strobe transmitter
* ------------------------------------------------------------------
.subckt tx_lane ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7 ck200_0 ck200_180
+ m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 iref bal en
+ c200 dqp dqn dqsp dqsn vddclk vddtx vddtxs vss

* clock phases
xclk ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7 ck200_0 ck200_180
+ c0 c1 c2 c3 c4 c5 c6 c7 c200 c200b vddclk vss tx_clkbuf

* bias
xbias iref vddtx nb vddtx vss tx_bias

* msb plane
xsm m0 m1 m2 m3 m4 m5 m6 m7 c200 c200b c0 c1 c2 c3 c4 c5 c6 c7 qm0 qm1 qm2 qm3 vddtx vss tx_ser2
xmm qm0 qm1 qm2 qm3 c0 c2 c4 c6 ym ymb vddtx vss tx_mux4
xpm ym ymb bal nb en mp mn vddtx vss tx_predrv

* lsb plane
xsl l0 l1 l2 l3 l4 l5 l6 l7 c200 c200b c0 c1 c2 c3 c4 c5 c6 c7 ql0 ql1 ql2 ql3 vddtx vss tx_ser2
xml ql0 ql1 ql2 ql3 c0 c2 c4 c6 yl ylb vddtx vss tx_mux4
xpl yl ylb bal nb en lp ln vddtx vss tx_predrv

* data driver
xdrv mp mn lp ln nb en dqp dqn vddtx vss tx_drv

* strobe, a replica of the data path on the odd phases
xms vddtxs vss vddtxs vss c1 c3 c5 c7 ys ysb vddtxs vss tx_mux4
xpsm ys ysb vss nb en smp smn vddtxs vss tx_predrv
xpsl ys ysb vss nb en slp sln vddtxs vss tx_predrv
xdrs smp smn slp sln nb en dqsp dqsn vddtxs vss tx_drv
.ends tx_lane
