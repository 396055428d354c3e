* ------------------------------------------------------------------
* tx_ser2.sp : retimed 2:1 serialiser, one plane
* ------------------------------------------------------------------
.subckt tx_ser2 d0 d1 d2 d3 d4 d5 d6 d7 c200 c200b c0 c1 c2 c3 c4 c5 c6 c7 q0 q1 q2 q3 vdd vss

* Half-cycle selects. sel(s) is high for the first half as seen by slot s: c200 itself
* for slot 0, and c200 sampled on c2, c4, c6 for slots 1 to 3.
* sel1
XNSEL1T1  c200    c6      sel1m1  vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL1T1  c200    c2      sel1m1  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNSEL1I1  sel1m2  sel1m1  vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL1I1  sel1m2  sel1m1  vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNSEL1F1  sel1mf  sel1m2  vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL1F1  sel1mf  sel1m2  vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL1T2  sel1mf  c2      sel1m1  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL1T2  sel1mf  c6      sel1m1  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL1T3  sel1m2  c2      sel1s1  vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL1T3  sel1m2  c6      sel1s1  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNSEL1I2  sel1s2  sel1s1  vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL1I2  sel1s2  sel1s1  vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNSEL1F2  sel1sf  sel1s2  vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL1F2  sel1sf  sel1s2  vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL1T4  sel1sf  c6      sel1s1  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL1T4  sel1sf  c2      sel1s1  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL1Q   sel1    sel1s1  vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPSEL1Q   sel1    sel1s1  vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1
XNSEL1QB  selb1   sel1s2  vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPSEL1QB  selb1   sel1s2  vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1

* sel2
XNSEL2T1  c200    c0      sel2m1  vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL2T1  c200    c4      sel2m1  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNSEL2I1  sel2m2  sel2m1  vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL2I1  sel2m2  sel2m1  vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNSEL2F1  sel2mf  sel2m2  vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL2F1  sel2mf  sel2m2  vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL2T2  sel2mf  c4      sel2m1  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL2T2  sel2mf  c0      sel2m1  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL2T3  sel2m2  c4      sel2s1  vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL2T3  sel2m2  c0      sel2s1  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNSEL2I2  sel2s2  sel2s1  vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL2I2  sel2s2  sel2s1  vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNSEL2F2  sel2sf  sel2s2  vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL2F2  sel2sf  sel2s2  vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL2T4  sel2sf  c0      sel2s1  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL2T4  sel2sf  c4      sel2s1  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL2Q   sel2    sel2s1  vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPSEL2Q   sel2    sel2s1  vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1
XNSEL2QB  selb2   sel2s2  vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPSEL2QB  selb2   sel2s2  vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1

* sel3
XNSEL3T1  c200    c2      sel3m1  vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL3T1  c200    c6      sel3m1  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNSEL3I1  sel3m2  sel3m1  vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL3I1  sel3m2  sel3m1  vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNSEL3F1  sel3mf  sel3m2  vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL3F1  sel3mf  sel3m2  vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL3T2  sel3mf  c6      sel3m1  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL3T2  sel3mf  c2      sel3m1  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL3T3  sel3m2  c6      sel3s1  vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL3T3  sel3m2  c2      sel3s1  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNSEL3I2  sel3s2  sel3s1  vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPSEL3I2  sel3s2  sel3s1  vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNSEL3F2  sel3sf  sel3s2  vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL3F2  sel3sf  sel3s2  vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL3T4  sel3sf  c2      sel3s1  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPSEL3T4  sel3sf  c6      sel3s1  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNSEL3Q   sel3    sel3s1  vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPSEL3Q   sel3    sel3s1  vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1
XNSEL3QB  selb3   sel3s2  vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPSEL3QB  selb3   sel3s2  vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1

* d6 and d7 are held while sel3 is low, past the next launch of the source flops
* e2
XNH6I     h6n     d6      vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPH6I     h6n     d6      vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNH6T1    h6n     sel3    h61     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPH6T1    h6n     selb3   h61     vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNH6I2    e2      h61     vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPH6I2    e2      h61     vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNH6F     h6f     e2      vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPH6F     h6f     e2      vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNH6T2    h6f     selb3   h61     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPH6T2    h6f     sel3    h61     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1

* e3
XNH7I     h7n     d7      vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPH7I     h7n     d7      vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNH7T1    h7n     sel3    h71     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPH7T1    h7n     selb3   h71     vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNH7I2    e3      h71     vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPH7I2    e3      h71     vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNH7F     h7f     e3      vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPH7F     h7f     e3      vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNH7T2    h7f     selb3   h71     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPH7T2    h7f     sel3    h71     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1

* select, inverted: a(s) = not (sel(s) d(s) + selb(s) e(s))
XNA01     a0      c200    na0     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA02     na0     d0      vss     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA03     a0      c200b   nb0     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA04     nb0     d4      vss     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XPA01     a0      c200    pa0     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA02     a0      d0      pa0     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA03     pa0     c200b   vdd     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA04     pa0     d4      vdd     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XNA11     a1      sel1    na1     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA12     na1     d1      vss     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA13     a1      selb1   nb1     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA14     nb1     d5      vss     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XPA11     a1      sel1    pa1     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA12     a1      d1      pa1     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA13     pa1     selb1   vdd     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA14     pa1     d5      vdd     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XNA21     a2      sel2    na2     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA22     na2     d2      vss     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA23     a2      selb2   nb2     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA24     nb2     e2      vss     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XPA21     a2      sel2    pa2     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA22     a2      d2      pa2     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA23     pa2     selb2   vdd     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA24     pa2     e2      vdd     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XNA31     a3      sel3    na3     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA32     na3     d3      vss     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA33     a3      selb3   nb3     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XNA34     nb3     e3      vss     vss  sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XPA31     a3      sel3    pa3     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA32     a3      d3      pa3     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA33     pa3     selb3   vdd     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1
XPA34     pa3     e3      vdd     vdd  sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=5.712e-13 as=5.712e-13 pd=4.04e-06 ps=4.04e-06 m=1

* Output flops. Slot s opens on c(2s) and q(s) moves on c(2s+5), mid-way between slots.
* Each flop takes c(k) and c(k+4) as clock and complement, with no local inverter.

* q0
XNF0T1    a0      c1      f0m1    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF0T1    a0      c5      f0m1    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNF0I1    f0m2    f0m1    vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF0I1    f0m2    f0m1    vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNF0F1    f0mf    f0m2    vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF0F1    f0mf    f0m2    vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF0T2    f0mf    c5      f0m1    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF0T2    f0mf    c1      f0m1    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF0T3    f0m2    c5      f0s1    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF0T3    f0m2    c1      f0s1    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNF0I2    f0s2    f0s1    vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF0I2    f0s2    f0s1    vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNF0F2    f0sf    f0s2    vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF0F2    f0sf    f0s2    vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF0T4    f0sf    c1      f0s1    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF0T4    f0sf    c5      f0s1    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF0QB    q0      f0s2    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPF0QB    q0      f0s2    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1

* q1
XNF1T1    a1      c3      f1m1    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF1T1    a1      c7      f1m1    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNF1I1    f1m2    f1m1    vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF1I1    f1m2    f1m1    vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNF1F1    f1mf    f1m2    vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF1F1    f1mf    f1m2    vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF1T2    f1mf    c7      f1m1    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF1T2    f1mf    c3      f1m1    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF1T3    f1m2    c7      f1s1    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF1T3    f1m2    c3      f1s1    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNF1I2    f1s2    f1s1    vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF1I2    f1s2    f1s1    vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNF1F2    f1sf    f1s2    vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF1F2    f1sf    f1s2    vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF1T4    f1sf    c3      f1s1    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF1T4    f1sf    c7      f1s1    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF1QB    q1      f1s2    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPF1QB    q1      f1s2    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1

* q2
XNF2T1    a2      c5      f2m1    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF2T1    a2      c1      f2m1    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNF2I1    f2m2    f2m1    vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF2I1    f2m2    f2m1    vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNF2F1    f2mf    f2m2    vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF2F1    f2mf    f2m2    vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF2T2    f2mf    c1      f2m1    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF2T2    f2mf    c5      f2m1    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF2T3    f2m2    c1      f2s1    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF2T3    f2m2    c5      f2s1    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNF2I2    f2s2    f2s1    vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF2I2    f2s2    f2s1    vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNF2F2    f2sf    f2s2    vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF2F2    f2sf    f2s2    vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF2T4    f2sf    c5      f2s1    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF2T4    f2sf    c1      f2s1    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF2QB    q2      f2s2    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPF2QB    q2      f2s2    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1

* q3
XNF3T1    a3      c7      f3m1    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF3T1    a3      c3      f3m1    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNF3I1    f3m2    f3m1    vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF3I1    f3m2    f3m1    vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNF3F1    f3mf    f3m2    vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF3F1    f3mf    f3m2    vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF3T2    f3mf    c3      f3m1    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF3T2    f3mf    c7      f3m1    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF3T3    f3m2    c3      f3s1    vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF3T3    f3m2    c7      f3s1    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XNF3I2    f3s2    f3s1    vss     vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XPF3I2    f3s2    f3s1    vdd     vdd  sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=4.352e-13 as=4.352e-13 pd=3.24e-06 ps=3.24e-06 m=1
XNF3F2    f3sf    f3s2    vss     vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF3F2    f3sf    f3s2    vdd     vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF3T4    f3sf    c7      f3s1    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XPF3T4    f3sf    c3      f3s1    vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XNF3QB    q3      f3s2    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1 ad=5.1e-13   as=5.1e-13   pd=3.68e-06 ps=3.68e-06 m=1
XPF3QB    q3      f3s2    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=1 ad=1.02e-12  as=1.02e-12  pd=6.68e-06 ps=6.68e-06 m=1

* wire loads
Ccw_sel1m1   sel1m1   vss 5f
Ccw_sel1m2   sel1m2   vss 5f
Ccw_sel1mf   sel1mf   vss 5f
Ccw_sel1s1   sel1s1   vss 5f
Ccw_sel1s2   sel1s2   vss 5f
Ccw_sel1sf   sel1sf   vss 5f
Ccw_sel2m1   sel2m1   vss 5f
Ccw_sel2m2   sel2m2   vss 5f
Ccw_sel2mf   sel2mf   vss 5f
Ccw_sel2s1   sel2s1   vss 5f
Ccw_sel2s2   sel2s2   vss 5f
Ccw_sel2sf   sel2sf   vss 5f
Ccw_sel3m1   sel3m1   vss 5f
Ccw_sel3m2   sel3m2   vss 5f
Ccw_sel3mf   sel3mf   vss 5f
Ccw_sel3s1   sel3s1   vss 5f
Ccw_sel3s2   sel3s2   vss 5f
Ccw_sel3sf   sel3sf   vss 5f
Ccw_h6n      h6n      vss 5f
Ccw_h61      h61      vss 5f
Ccw_h6f      h6f      vss 5f
Ccw_e2       e2       vss 5f
Ccw_h7n      h7n      vss 5f
Ccw_h71      h71      vss 5f
Ccw_h7f      h7f      vss 5f
Ccw_e3       e3       vss 5f
Ccw_a0       a0       vss 5f
Ccw_a1       a1       vss 5f
Ccw_a2       a2       vss 5f
Ccw_a3       a3       vss 5f
Ccw_f0m1     f0m1     vss 5f
Ccw_f0m2     f0m2     vss 5f
Ccw_f0mf     f0mf     vss 5f
Ccw_f0s1     f0s1     vss 5f
Ccw_f0s2     f0s2     vss 5f
Ccw_f0sf     f0sf     vss 5f
Ccw_f1m1     f1m1     vss 5f
Ccw_f1m2     f1m2     vss 5f
Ccw_f1mf     f1mf     vss 5f
Ccw_f1s1     f1s1     vss 5f
Ccw_f1s2     f1s2     vss 5f
Ccw_f1sf     f1sf     vss 5f
Ccw_f2m1     f2m1     vss 5f
Ccw_f2m2     f2m2     vss 5f
Ccw_f2mf     f2mf     vss 5f
Ccw_f2s1     f2s1     vss 5f
Ccw_f2s2     f2s2     vss 5f
Ccw_f2sf     f2sf     vss 5f
Ccw_f3m1     f3m1     vss 5f
Ccw_f3m2     f3m2     vss 5f
Ccw_f3mf     f3mf     vss 5f
Ccw_f3s1     f3s1     vss 5f
Ccw_f3s2     f3s2     vss 5f
Ccw_f3sf     f3sf     vss 5f
Ccw_sel1     sel1     vss 5f
Ccw_selb1    selb1    vss 5f
Ccw_sel2     sel2     vss 5f
Ccw_selb2    selb2    vss 5f
Ccw_sel3     sel3     vss 5f
Ccw_selb3    selb3    vss 5f
Ccw_q0       q0       vss 5f
Ccw_q1       q1       vss 5f
Ccw_q2       q2       vss 5f
Ccw_q3       q3       vss 5f
.ends
