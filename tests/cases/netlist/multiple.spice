* devices that already carry m
.subckt multiple d g s vss
X1 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=0.45u m=2
X2 d g s vss sg13_hv_nmos ad=6p pd=14u as=2p ps=6u w=3u l=0.45u m=3
.ends multiple
