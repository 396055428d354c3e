* same device in two lengths
.subckt length_apart d g s vdd
X1 d g s vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=2u l=0.13u
X2 d g s vdd sg13_lv_pmos ad=1p pd=3u as=1p ps=3u w=2u l=0.5u
.ends length_apart
