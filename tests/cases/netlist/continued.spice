* a finger written over three lines
.subckt continued d g s vss
X1 d g s vss sg13_lv_nmos ad=1p pd=3u
+ as=1p ps=3u
+ w=2u l=0.13u
X2 d g s vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=0.13u
.ends continued
