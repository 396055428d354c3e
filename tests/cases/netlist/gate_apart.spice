* same device on two gates
.subckt gate_apart d g1 g2 s vss
X1 d g1 s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.13u
X2 d g2 s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.13u
.ends gate_apart
