* ----------------------------------------------------------------------------
* channel.sp : differential package and board channel with pads
* ----------------------------------------------------------------------------
* The two lines are uncoupled, so the odd mode sees 50 ohm a line. The
* package is eight 15 ps sections and the board 140 sections of 16 ps,
* placed as fourteen runs of ten.

* ============================================================================
* Board run, ten 16 ps sections
* ============================================================================
.subckt ch_board_run a b ref
X1      a      s1     ref   ch_rlgc
X2      s1     s2     ref   ch_rlgc
X3      s2     s3     ref   ch_rlgc
X4      s3     s4     ref   ch_rlgc
X5      s4     s5     ref   ch_rlgc
X6      s5     s6     ref   ch_rlgc
X7      s6     s7     ref   ch_rlgc
X8      s7     s8     ref   ch_rlgc
X9      s8     s9     ref   ch_rlgc
X10     s9     b      ref   ch_rlgc
.ends ch_board_run

* ============================================================================
* Channel, positive line then negative line
* ============================================================================
.subckt channel txp txn rxp rxn vdd vss

* TX pad, positive
XE_txp    txp       vdd       vss   ch_esd

* Package, 120 ps
XPKp01    txp       pkp01     vss   ch_rlgc len=0.9375
XPKp02    pkp01     pkp02     vss   ch_rlgc len=0.9375
XPKp03    pkp02     pkp03     vss   ch_rlgc len=0.9375
XPKp04    pkp03     pkp04     vss   ch_rlgc len=0.9375
XPKp05    pkp04     pkp05     vss   ch_rlgc len=0.9375
XPKp06    pkp05     pkp06     vss   ch_rlgc len=0.9375
XPKp07    pkp06     pkp07     vss   ch_rlgc len=0.9375
XPKp08    pkp07     pkp08     vss   ch_rlgc len=0.9375

* Connector, 40 ps at 55 ohm
XSTp      pkp08     bdp000    vss   ch_step

* Board, 2.24 ns
XBDp01    bdp000    bdp010    vss   ch_board_run
XBDp02    bdp010    bdp020    vss   ch_board_run
XBDp03    bdp020    bdp030    vss   ch_board_run
XBDp04    bdp030    bdp040    vss   ch_board_run
XBDp05    bdp040    bdp050    vss   ch_board_run
XBDp06    bdp050    bdp060    vss   ch_board_run
XBDp07    bdp060    bdp070    vss   ch_board_run
XBDp08    bdp070    bdp080    vss   ch_board_run
XBDp09    bdp080    bdp090    vss   ch_board_run
XBDp10    bdp090    bdp100    vss   ch_board_run
XBDp11    bdp100    bdp110    vss   ch_board_run
XBDp12    bdp110    bdp120    vss   ch_board_run
XBDp13    bdp120    bdp130    vss   ch_board_run
XBDp14    bdp130    rxp       vss   ch_board_run

* RX pad, positive
XE_rxp    rxp       vdd       vss   ch_esd

* TX pad, negative
XE_txn    txn       vdd       vss   ch_esd

* Package, 120 ps
XPKn01    txn       pkn01     vss   ch_rlgc len=0.9375
XPKn02    pkn01     pkn02     vss   ch_rlgc len=0.9375
XPKn03    pkn02     pkn03     vss   ch_rlgc len=0.9375
XPKn04    pkn03     pkn04     vss   ch_rlgc len=0.9375
XPKn05    pkn04     pkn05     vss   ch_rlgc len=0.9375
XPKn06    pkn05     pkn06     vss   ch_rlgc len=0.9375
XPKn07    pkn06     pkn07     vss   ch_rlgc len=0.9375
XPKn08    pkn07     pkn08     vss   ch_rlgc len=0.9375

* Connector, 40 ps at 55 ohm
XSTn      pkn08     bdn000    vss   ch_step

* Board, 2.24 ns
XBDn01    bdn000    bdn010    vss   ch_board_run
XBDn02    bdn010    bdn020    vss   ch_board_run
XBDn03    bdn020    bdn030    vss   ch_board_run
XBDn04    bdn030    bdn040    vss   ch_board_run
XBDn05    bdn040    bdn050    vss   ch_board_run
XBDn06    bdn050    bdn060    vss   ch_board_run
XBDn07    bdn060    bdn070    vss   ch_board_run
XBDn08    bdn070    bdn080    vss   ch_board_run
XBDn09    bdn080    bdn090    vss   ch_board_run
XBDn10    bdn090    bdn100    vss   ch_board_run
XBDn11    bdn100    bdn110    vss   ch_board_run
XBDn12    bdn110    bdn120    vss   ch_board_run
XBDn13    bdn120    bdn130    vss   ch_board_run
XBDn14    bdn130    rxn       vss   ch_board_run

* RX pad, negative
XE_rxn    rxn       vdd       vss   ch_esd

.ends channel
