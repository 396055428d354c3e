* three fingers, the third turned round
.subckt fingers a g b vss
X1 a g b vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1.5p pd=3u as=2.5p ps=5u w=2u l=0.13u pre_layout=0
X3 b g a vss sg13_lv_nmos ad=4p pd=7u as=9p ps=13u w=2u l=0.13u pre_layout=0
.ends fingers
