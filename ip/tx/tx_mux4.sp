* ------------------------------------------------------------------
* tx_mux4.sp : quarter-rate 4:1 CMOS multiplexer
* ------------------------------------------------------------------
.subckt tx_mux4 d0 d1 d2 d3 p0 p1 p2 p3 y yb vdd vss

* data complements
XNI0      db0     d0      vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPI0      db0     d0      vdd     vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNI1      db1     d1      vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPI1      db1     d1      vdd     vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNI2      db2     d2      vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPI2      db2     d2      vdd     vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNI3      db3     d3      vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPI3      db3     d3      vdd     vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1

* Each branch passes its data while p(s) is high and p(s+1) low, using p(s+2) as the
* complement of p(s). The stop gate sits on the driver side, so the node between the
* two gates is refreshed from the driver before the start gate opens.

* core A, xa = not d
* drivers at p/n = 3 and wide pmos gates, so x rises as fast as it falls
XDA0N     sa0     d0      vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XDA0P     sa0     d0      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XTA0N     ma0     p3      sa0     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XTA0P     ma0     p1      sa0     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XSA0N     xa      p0      ma0     vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=2.9e-13   as=6.8e-13   pd=2.58e-06 ps=5.36e-06 m=1
XSA0P     xa      p2      ma0     vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=8.7e-13   as=2.04e-12  pd=6.58e-06 ps=1.336e-05 m=1
XDA1N     sa1     d1      vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XDA1P     sa1     d1      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XTA1N     ma1     p0      sa1     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XTA1P     ma1     p2      sa1     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XSA1N     xa      p1      ma1     vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=2.9e-13   as=6.8e-13   pd=2.58e-06 ps=5.36e-06 m=1
XSA1P     xa      p3      ma1     vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=8.7e-13   as=2.04e-12  pd=6.58e-06 ps=1.336e-05 m=1
XDA2N     sa2     d2      vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XDA2P     sa2     d2      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XTA2N     ma2     p1      sa2     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XTA2P     ma2     p3      sa2     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XSA2N     xa      p2      ma2     vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=2.9e-13   as=6.8e-13   pd=2.58e-06 ps=5.36e-06 m=1
XSA2P     xa      p0      ma2     vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=8.7e-13   as=2.04e-12  pd=6.58e-06 ps=1.336e-05 m=1
XDA3N     sa3     d3      vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XDA3P     sa3     d3      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XTA3N     ma3     p2      sa3     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XTA3P     ma3     p0      sa3     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XSA3N     xa      p3      ma3     vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=2.9e-13   as=6.8e-13   pd=2.58e-06 ps=5.36e-06 m=1
XSA3P     xa      p1      ma3     vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=8.7e-13   as=2.04e-12  pd=6.58e-06 ps=1.336e-05 m=1

* core B, xb = d
* drivers at p/n = 3 and wide pmos gates, so x rises as fast as it falls
XDB0N     sb0     db0     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XDB0P     sb0     db0     vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XTB0N     mb0     p3      sb0     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XTB0P     mb0     p1      sb0     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XSB0N     xb      p0      mb0     vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=2.9e-13   as=6.8e-13   pd=2.58e-06 ps=5.36e-06 m=1
XSB0P     xb      p2      mb0     vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=8.7e-13   as=2.04e-12  pd=6.58e-06 ps=1.336e-05 m=1
XDB1N     sb1     db1     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XDB1P     sb1     db1     vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XTB1N     mb1     p0      sb1     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XTB1P     mb1     p2      sb1     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XSB1N     xb      p1      mb1     vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=2.9e-13   as=6.8e-13   pd=2.58e-06 ps=5.36e-06 m=1
XSB1P     xb      p3      mb1     vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=8.7e-13   as=2.04e-12  pd=6.58e-06 ps=1.336e-05 m=1
XDB2N     sb2     db2     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XDB2P     sb2     db2     vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XTB2N     mb2     p1      sb2     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XTB2P     mb2     p3      sb2     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XSB2N     xb      p2      mb2     vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=2.9e-13   as=6.8e-13   pd=2.58e-06 ps=5.36e-06 m=1
XSB2P     xb      p0      mb2     vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=8.7e-13   as=2.04e-12  pd=6.58e-06 ps=1.336e-05 m=1
XDB3N     sb3     db3     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XDB3P     sb3     db3     vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XTB3N     mb3     p2      sb3     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XTB3P     mb3     p0      sb3     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XSB3N     xb      p3      mb3     vss  sg13_lv_nmos w=2u    l=0.13u ng=2 ad=2.9e-13   as=6.8e-13   pd=2.58e-06 ps=5.36e-06 m=1
XSB3P     xb      p1      mb3     vdd  sg13_lv_pmos w=6u    l=0.13u ng=2 ad=8.7e-13   as=2.04e-12  pd=6.58e-06 ps=1.336e-05 m=1

* output buffers
XN2A      ya2     xa      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP2A      ya2     xa      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2B      yb2     xb      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP2B      yb2     xb      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN3A      ya3     ya2     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP3A      ya3     ya2     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3B      yb3     yb2     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP3B      yb3     yb2     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1

* cross-coupled pair aligns y and yb
XNXA      ya3     yb3     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPXA      ya3     yb3     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNXB      yb3     ya3     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPXB      yb3     ya3     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1

* output drivers
XN4A      y       ya3     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=2
XP4A      y       ya3     vdd     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 ad=1.36e-12  as=1.36e-12  pd=8.68e-06 ps=8.68e-06 m=2
XN4B      yb      yb3     vss     vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=2
XP4B      yb      yb3     vdd     vdd  sg13_lv_pmos w=4u    l=0.13u ng=1 ad=1.36e-12  as=1.36e-12  pd=8.68e-06 ps=8.68e-06 m=2

* wire loads
Ccw_db0   db0     vss 5f
Ccw_db1   db1     vss 5f
Ccw_db2   db2     vss 5f
Ccw_db3   db3     vss 5f
Ccw_xa    xa      vss 5f
Ccw_xb    xb      vss 5f
Ccw_sa0   sa0     vss 5f
Ccw_sa1   sa1     vss 5f
Ccw_sa2   sa2     vss 5f
Ccw_sa3   sa3     vss 5f
Ccw_sb0   sb0     vss 5f
Ccw_sb1   sb1     vss 5f
Ccw_sb2   sb2     vss 5f
Ccw_sb3   sb3     vss 5f
Ccw_ya2   ya2     vss 5f
Ccw_yb2   yb2     vss 5f
Ccw_ya3   ya3     vss 5f
Ccw_yb3   yb3     vss 5f
Ccw_y     y       vss 20f
Ccw_yb    yb      vss 20f
.ends
