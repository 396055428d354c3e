* a finger without l
.subckt no_length d g s vss
X1 d g s vss sg13_lv_nmos w=2u
.ends no_length
