* a width with an unknown suffix
.subckt bad_width d g s vss
X1 d g s vss sg13_lv_nmos w=2x l=0.13u
.ends bad_width
