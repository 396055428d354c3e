* ------------------------------------------------------------------
* rx_dly.sp : strobe delay line, coarse and fine
* ------------------------------------------------------------------
.subckt rx_dly a c0 c1 d0 d1 d2 d3 d4 d5 y vdd vss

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
* Every starved stage kicks nb and pb through its overlap capacitance, and with eight
* stages in flight one stage's kick moves another's ramp by an amount that follows the
* code. Both nodes therefore carry 3.7 pF and 400 uA diodes, which keeps the steps
* within about 10 % of each other.
XB5    nb     nx     vdd    vdd  sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=16
XBN    nb     nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=24
XBM    pb     nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=24
XBP    pb     pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=24
XCN    nb     vss    cap_cmim w=50u l=50u
XCP    pb     vdd    cap_cmim w=50u l=50u

* fine line
* Eight starved stages ramp their heavy nodes at a set current, so each unit load adds C/I.
* Heavy nodes alternate in polarity and every detector sees the same load, so both
* strobe edges carry equal delay. Eight stages hold every heavy node to 20 unit loads or
* fewer, so it settles within half a strobe period at slow with the coarse loads on.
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
XINB4  r4     q4     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB4  r4     q4     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNF5   h5     r4     snf5   vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XNSF5  snf5   nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XPF5   h5     r4     spf5   vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=4.08p pd=12.58u ps=25.36u m=1
XPSF5  spf5   pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=10
XIND5  q5     h5     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XIPD5  q5     h5     vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1
XINB5  r5     q5     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB5  r5     q5     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNF6   h6     r5     snf6   vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XNSF6  snf6   nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XPF6   h6     r5     spf6   vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=4.08p pd=12.58u ps=25.36u m=1
XPSF6  spf6   pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=10
XIND6  q6     h6     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XIPD6  q6     h6     vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1
XINB6  r6     q6     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB6  r6     q6     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNF7   h7     r6     snf7   vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XNSF7  snf7   nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XPF7   h7     r6     spf7   vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=4.08p pd=12.58u ps=25.36u m=1
XPSF7  spf7   pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=10
XIND7  q7     h7     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XIPD7  q7     h7     vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1
XINB7  r7     q7     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB7  r7     q7     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNF8   h8     r7     snf8   vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u m=1
XNSF8  snf8   nb     vss    vss  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=10
XPF8   h8     r7     spf8   vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=4.08p pd=12.58u ps=25.36u m=1
XPSF8  spf8   pb     vdd    vdd  sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=10
XIND8  q8     h8     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XIPD8  q8     h8     vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u m=1
XINB8  y      q8     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XIPB8  y      q8     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1

* switched loads, binary
* Unit: smallest MIM (2.1 fF) behind its own 0.3 um switch. Each bit above d0 is split
* evenly between rising and falling heavy nodes.
XC7d0  h7     k7d0   cap_cmim w=1.14u l=1.14u m=1
XK7d0  k7d0   d0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC3d1  h3     k3d1   cap_cmim w=1.14u l=1.14u m=1
XK3d1  k3d1   d1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC4d1  h4     k4d1   cap_cmim w=1.14u l=1.14u m=1
XK4d1  k4d1   d1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC1d2  h1     k1d2   cap_cmim w=1.14u l=1.14u m=1
XK1d2  k1d2   d2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC2d2  h2     k2d2   cap_cmim w=1.14u l=1.14u m=1
XK2d2  k2d2   d2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC5d2  h5     k5d2   cap_cmim w=1.14u l=1.14u m=1
XK5d2  k5d2   d2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC6d2  h6     k6d2   cap_cmim w=1.14u l=1.14u m=1
XK6d2  k6d2   d2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC1d3  h1     k1d3   cap_cmim w=1.14u l=1.14u m=1
XK1d3  k1d3   d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC2d3  h2     k2d3   cap_cmim w=1.14u l=1.14u m=1
XK2d3  k2d3   d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC3d3  h3     k3d3   cap_cmim w=1.14u l=1.14u m=1
XK3d3  k3d3   d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC4d3  h4     k4d3   cap_cmim w=1.14u l=1.14u m=1
XK4d3  k4d3   d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC5d3  h5     k5d3   cap_cmim w=1.14u l=1.14u m=1
XK5d3  k5d3   d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC6d3  h6     k6d3   cap_cmim w=1.14u l=1.14u m=1
XK6d3  k6d3   d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC7d3  h7     k7d3   cap_cmim w=1.14u l=1.14u m=1
XK7d3  k7d3   d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC8d3  h8     k8d3   cap_cmim w=1.14u l=1.14u m=1
XK8d3  k8d3   d3     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XC1d4  h1     k1d4   cap_cmim w=1.14u l=1.14u m=2
XK1d4  k1d4   d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC2d4  h2     k2d4   cap_cmim w=1.14u l=1.14u m=2
XK2d4  k2d4   d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC3d4  h3     k3d4   cap_cmim w=1.14u l=1.14u m=2
XK3d4  k3d4   d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC4d4  h4     k4d4   cap_cmim w=1.14u l=1.14u m=2
XK4d4  k4d4   d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC5d4  h5     k5d4   cap_cmim w=1.14u l=1.14u m=2
XK5d4  k5d4   d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC6d4  h6     k6d4   cap_cmim w=1.14u l=1.14u m=2
XK6d4  k6d4   d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC7d4  h7     k7d4   cap_cmim w=1.14u l=1.14u m=2
XK7d4  k7d4   d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC8d4  h8     k8d4   cap_cmim w=1.14u l=1.14u m=2
XK8d4  k8d4   d4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2
XC1d5  h1     k1d5   cap_cmim w=1.14u l=1.14u m=4
XK1d5  k1d5   d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC2d5  h2     k2d5   cap_cmim w=1.14u l=1.14u m=4
XK2d5  k2d5   d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC3d5  h3     k3d5   cap_cmim w=1.14u l=1.14u m=4
XK3d5  k3d5   d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC4d5  h4     k4d5   cap_cmim w=1.14u l=1.14u m=4
XK4d5  k4d5   d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC5d5  h5     k5d5   cap_cmim w=1.14u l=1.14u m=4
XK5d5  k5d5   d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC6d5  h6     k6d5   cap_cmim w=1.14u l=1.14u m=4
XK6d5  k6d5   d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC7d5  h7     k7d5   cap_cmim w=1.14u l=1.14u m=4
XK7d5  k7d5   d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC8d5  h8     k8d5   cap_cmim w=1.14u l=1.14u m=4
XK8d5  k8d5   d5     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4

* coarse steps
* The coarse loads are the fine line's own units, so a coarse step tracks the fine step
* over corners. c0 places its 30 units on the nodes exactly as fine code 30 does, and c1
* twice that, so one coarse step is worth exactly 30 fine codes.
XC1c0  h1     k1c0   cap_cmim w=1.14u l=1.14u m=4
XK1c0  k1c0   c0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC2c0  h2     k2c0   cap_cmim w=1.14u l=1.14u m=4
XK2c0  k2c0   c0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC3c0  h3     k3c0   cap_cmim w=1.14u l=1.14u m=4
XK3c0  k3c0   c0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC4c0  h4     k4c0   cap_cmim w=1.14u l=1.14u m=4
XK4c0  k4c0   c0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC5c0  h5     k5c0   cap_cmim w=1.14u l=1.14u m=4
XK5c0  k5c0   c0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC6c0  h6     k6c0   cap_cmim w=1.14u l=1.14u m=4
XK6c0  k6c0   c0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4
XC7c0  h7     k7c0   cap_cmim w=1.14u l=1.14u m=3
XK7c0  k7c0   c0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=3
XC8c0  h8     k8c0   cap_cmim w=1.14u l=1.14u m=3
XK8c0  k8c0   c0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=3
XC1c1  h1     k1c1   cap_cmim w=1.14u l=1.14u m=8
XK1c1  k1c1   c1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC2c1  h2     k2c1   cap_cmim w=1.14u l=1.14u m=8
XK2c1  k2c1   c1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC3c1  h3     k3c1   cap_cmim w=1.14u l=1.14u m=8
XK3c1  k3c1   c1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC4c1  h4     k4c1   cap_cmim w=1.14u l=1.14u m=8
XK4c1  k4c1   c1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC5c1  h5     k5c1   cap_cmim w=1.14u l=1.14u m=8
XK5c1  k5c1   c1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC6c1  h6     k6c1   cap_cmim w=1.14u l=1.14u m=8
XK6c1  k6c1   c1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=8
XC7c1  h7     k7c1   cap_cmim w=1.14u l=1.14u m=6
XK7c1  k7c1   c1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=6
XC8c1  h8     k8c1   cap_cmim w=1.14u l=1.14u m=6
XK8c1  k8c1   c1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=6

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
Ccw_r4     r4     vss 5f
Ccw_h5     h5     vss 5f
Ccw_q5     q5     vss 5f
Ccw_r5     r5     vss 5f
Ccw_h6     h6     vss 5f
Ccw_q6     q6     vss 5f
Ccw_r6     r6     vss 5f
Ccw_h7     h7     vss 5f
Ccw_q7     q7     vss 5f
Ccw_r7     r7     vss 5f
Ccw_h8     h8     vss 5f
Ccw_q8     q8     vss 5f
Ccw_y      y      vss 20f
.ends rx_dly
