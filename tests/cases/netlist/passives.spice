* passives around two fingers
.subckt passives d g s vss
C0 d g 7.632e-16
XR1 d n1 rppd w=0.5u l=2u
X1 d g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.13u
XC1 n1 vss cap_cmim w=5u l=5u
X2 s g d vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.13u
C1 d s 7.39907e-15
.ends passives
