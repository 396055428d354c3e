* ------------------------------------------------------------------
* rx_dly.sp : strobe delay line, coarse and fine
* ------------------------------------------------------------------
.subckt rx_dly a c d0 d1 d2 d3 d4 d5 y vdd vss

* constant-gm reference, long devices for a flat current over corners
XB1    nr     nr     vss    vss  sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
XB2    nx     nr     sb     vss  sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=8
XB3    nr     nx     vdd    vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=2
XB4    nx     nx     vdd    vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=2
XRB    sb     vss    vss  rppd w=1u l=8u b=0

* start-up
XS1    nx     st     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XS2    st     nr     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XS3    st     st     vdd    vdd  sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* stage bias, 25 uA a unit
XB5    nb     nx     vdd    vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=4
XBN    nb     nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=6
XBM    pb     nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=6
XBP    pb     pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=6
* Every starved stage kicks nb and pb through its overlap capacitance, so both are held by 0.9 pF.
XCN    nb     vss    cap_cmim w=25u l=25u
XCP    pb     vdd    cap_cmim w=25u l=25u

* fine line
* Four starved stages ramp their heavy nodes at a set current, so each unit load adds C/I.
* Heavy nodes alternate in polarity and every detector sees the same load, so both
* strobe edges carry equal delay.
XNF1   h1     a      snf1   vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XNSF1  snf1   nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XPF1   h1     a      spf1   vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=4.08p pd=12.58u ps=25.36u m=1
XPSF1  spf1   pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=10
XIND1  q1     h1     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XIPD1  q1     h1     vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1
XINB1  r1     q1     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB1  r1     q1     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNF2   h2     r1     snf2   vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XNSF2  snf2   nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XPF2   h2     r1     spf2   vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=4.08p pd=12.58u ps=25.36u m=1
XPSF2  spf2   pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=10
XIND2  q2     h2     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XIPD2  q2     h2     vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1
XINB2  r2     q2     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB2  r2     q2     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNF3   h3     r2     snf3   vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XNSF3  snf3   nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XPF3   h3     r2     spf3   vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=4.08p pd=12.58u ps=25.36u m=1
XPSF3  spf3   pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=10
XIND3  q3     h3     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XIPD3  q3     h3     vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1
XINB3  r3     q3     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB3  r3     q3     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNF4   h4     r3     snf4   vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XNSF4  snf4   nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XPF4   h4     r3     spf4   vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=4.08p pd=12.58u ps=25.36u m=1
XPSF4  spf4   pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=10
XIND4  q4     h4     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XIPD4  q4     h4     vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1
XINB4  y      q4     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB4  y      q4     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1

* switched loads, binary
* Unit: smallest MIM (2.1 fF) behind its own 0.3 um switch. Each bit above d0 is split
* evenly between rising and falling heavy nodes.
XC11   h1     k11    cap_cmim w=1.14u l=1.14u m=1
XK11   k11    d1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC12   h1     k12    cap_cmim w=1.14u l=1.14u m=1
XK12   k12    d2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC13   h1     k13    cap_cmim w=1.14u l=1.14u m=2
XK13   k13    d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC14   h1     k14    cap_cmim w=1.14u l=1.14u m=4
XK14   k14    d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC15   h1     k15    cap_cmim w=1.14u l=1.14u m=8
XK15   k15    d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC21   h2     k21    cap_cmim w=1.14u l=1.14u m=1
XK21   k21    d1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC22   h2     k22    cap_cmim w=1.14u l=1.14u m=1
XK22   k22    d2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC23   h2     k23    cap_cmim w=1.14u l=1.14u m=2
XK23   k23    d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC24   h2     k24    cap_cmim w=1.14u l=1.14u m=4
XK24   k24    d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC25   h2     k25    cap_cmim w=1.14u l=1.14u m=8
XK25   k25    d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC30   h3     k30    cap_cmim w=1.14u l=1.14u m=1
XK30   k30    d0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC32   h3     k32    cap_cmim w=1.14u l=1.14u m=1
XK32   k32    d2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC33   h3     k33    cap_cmim w=1.14u l=1.14u m=2
XK33   k33    d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC34   h3     k34    cap_cmim w=1.14u l=1.14u m=4
XK34   k34    d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC35   h3     k35    cap_cmim w=1.14u l=1.14u m=8
XK35   k35    d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC42   h4     k42    cap_cmim w=1.14u l=1.14u m=1
XK42   k42    d2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC43   h4     k43    cap_cmim w=1.14u l=1.14u m=2
XK43   k43    d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC44   h4     k44    cap_cmim w=1.14u l=1.14u m=4
XK44   k44    d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC45   h4     k45    cap_cmim w=1.14u l=1.14u m=8
XK45   k45    d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8

* coarse step
* The coarse step is built from the same unit loads, so it tracks the fine step over corners.
XC1c   h1     k1c    cap_cmim w=1.14u l=1.14u m=14
XK1c   k1c    c      vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=14
XC2c   h2     k2c    cap_cmim w=1.14u l=1.14u m=14
XK2c   k2c    c      vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=14
XC3c   h3     k3c    cap_cmim w=1.14u l=1.14u m=14
XK3c   k3c    c      vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=14
XC4c   h4     k4c    cap_cmim w=1.14u l=1.14u m=14
XK4c   k4c    c      vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=14

* wire loads
Ccw_nr     nr     vss 5f
Ccw_nx     nx     vss 5f
Ccw_sb     sb     vss 5f
Ccw_st     st     vss 5f
Ccw_nb     nb     vss 5f
Ccw_pb     pb     vss 5f
Ccw_h1     h1     vss 5f
Ccw_q1     q1     vss 5f
Ccw_r1     r1     vss 5f
Ccw_h2     h2     vss 5f
Ccw_q2     q2     vss 5f
Ccw_r2     r2     vss 5f
Ccw_h3     h3     vss 5f
Ccw_q3     q3     vss 5f
Ccw_r3     r3     vss 5f
Ccw_h4     h4     vss 5f
Ccw_q4     q4     vss 5f
Ccw_y      y      vss 20f
.ends rx_dly
