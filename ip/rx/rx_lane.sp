* ------------------------------------------------------------------
* rx_lane.sp : DRAM-side data and strobe receiver
* ------------------------------------------------------------------
.subckt rx_lane dqp dqn dqsp dqsn iref z0 z1 z2 z3 zero k0 k1 k2
+ te0_0 te0_1 te0_2 te0_3 te0_4 te1_0 te1_1 te1_2 te1_3 te1_4 te2_0 te2_1 te2_2 te2_3 te2_4
+ to0_0 to0_1 to0_2 to0_3 to0_4 to1_0 to1_1 to1_2 to1_3 to1_4 to2_0 to2_1 to2_2 to2_3 to2_4
+ c0 c1 d0 d1 d2 d3 d4 d5 clken
+ qe0 qe1 qe2 qo0 qo1 qo2 sp sn cke cko vddrx vddrxs vss

* data front end, behind the drawn rx_cgfe's line-current wires (layout/rx_cgfe.py)
rwire_inp dqp dqp_w 0.307
rwire_inn dqn dqn_w 0.377
rwire_vdd vddrx vddrx_w 0.225
xfe dqp_w dqn_w z0 z1 z2 z3 fp fn ibias vddrx_w vss rx_cgfe
xgain fp fn ibias sp sn vddrx vss rx_gain

* thresholds
xbias iref vddrx nb vddrx vss tx_bias
xladder nb zero k0 k1 k2 thp thn tlp tln vddrx vss rx_ladder

* bank E: low, middle, high
xse0 sp sn tlp tln te0_0 te0_1 te0_2 te0_3 te0_4 cke qe0 qbe0 vddrx vss rx_slicer
xse1 sp sn thp tln te1_0 te1_1 te1_2 te1_3 te1_4 cke qe1 qbe1 vddrx vss rx_slicer
xse2 sp sn thp thn te2_0 te2_1 te2_2 te2_3 te2_4 cke qe2 qbe2 vddrx vss rx_slicer

* bank O: low, middle, high
xso0 sp sn tlp tln to0_0 to0_1 to0_2 to0_3 to0_4 cko qo0 qbo0 vddrx vss rx_slicer
xso1 sp sn thp tln to1_0 to1_1 to1_2 to1_3 to1_4 cko qo1 qbo1 vddrx vss rx_slicer
xso2 sp sn thp thn to2_0 to2_1 to2_2 to2_3 to2_4 cko qo2 qbo2 vddrx vss rx_slicer

* strobe front end, the same cells and wires as the data path
rwire_sinp dqsp dqsp_w 0.307
rwire_sinn dqsn dqsn_w 0.377
rwire_svdd vddrxs vddrxs_w 0.225
xfes dqsp_w dqsn_w z0 z1 z2 z3 sfp sfn sbias vddrxs_w vss rx_cgfe
xgains sfp sfn sbias ssp ssn vddrxs vss rx_gain
xs2c ssp ssn sck vddrxs vss rx_s2c
xdly sck c0 c1 d0 d1 d2 d3 d4 d5 sdl vddrxs vss rx_dly
xclk sdl clken ckes ckos vddrxs vss rx_clkbuf

* clock spine
xspine ckes ckos cke cko vddrx vss clock_spine
.ends rx_lane

* clock spine to 16 lanes on TopMetal1, 2 um wide and 1.3 mm long, in eight
* segments of 1.7 ohm and 25 fF; each tap carries the clocked devices of six
* other lanes' slicers (8 um nmos tail, 7 um of pmos precharge), and this lane
* hangs at the far end, where the skew is worst
.subckt clock_spine ckes ckos cke cko vdd vss
Rcw_spe1 ckes spe1 1.7
Ccw_spe1 spe1 vss 25f
XMtle1 vss spe1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMple1 vdd spe1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spe2 spe1 spe2 1.7
Ccw_spe2 spe2 vss 25f
XMtle2 vss spe2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMple2 vdd spe2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spe3 spe2 spe3 1.7
Ccw_spe3 spe3 vss 25f
XMtle3 vss spe3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMple3 vdd spe3 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spe4 spe3 spe4 1.7
Ccw_spe4 spe4 vss 25f
XMtle4 vss spe4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMple4 vdd spe4 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spe5 spe4 spe5 1.7
Ccw_spe5 spe5 vss 25f
XMtle5 vss spe5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMple5 vdd spe5 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spe6 spe5 spe6 1.7
Ccw_spe6 spe6 vss 25f
XMtle6 vss spe6 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMple6 vdd spe6 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spe7 spe6 spe7 1.7
Ccw_spe7 spe7 vss 25f
XMtle7 vss spe7 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMple7 vdd spe7 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spe8 spe7 cke 1.7
Ccw_spe8 cke vss 25f
XMtle8 vss cke vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=3
XMple8 vdd cke vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=3

Rcw_spo1 ckos spo1 1.7
Ccw_spo1 spo1 vss 25f
XMtlo1 vss spo1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMplo1 vdd spo1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spo2 spo1 spo2 1.7
Ccw_spo2 spo2 vss 25f
XMtlo2 vss spo2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMplo2 vdd spo2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spo3 spo2 spo3 1.7
Ccw_spo3 spo3 vss 25f
XMtlo3 vss spo3 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMplo3 vdd spo3 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spo4 spo3 spo4 1.7
Ccw_spo4 spo4 vss 25f
XMtlo4 vss spo4 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMplo4 vdd spo4 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spo5 spo4 spo5 1.7
Ccw_spo5 spo5 vss 25f
XMtlo5 vss spo5 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMplo5 vdd spo5 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spo6 spo5 spo6 1.7
Ccw_spo6 spo6 vss 25f
XMtlo6 vss spo6 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMplo6 vdd spo6 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spo7 spo6 spo7 1.7
Ccw_spo7 spo7 vss 25f
XMtlo7 vss spo7 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=6
XMplo7 vdd spo7 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=6
Rcw_spo8 spo7 cko 1.7
Ccw_spo8 cko vss 25f
XMtlo8 vss cko vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=3
XMplo8 vdd cko vdd vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u m=3
.ends clock_spine
