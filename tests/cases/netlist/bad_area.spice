* a drain area that is no number
.subckt bad_area d g s vss
X1 d g s vss sg13_lv_nmos ad=big w=2u l=0.13u
.ends bad_area
