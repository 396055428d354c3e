* a parameter without a value
.subckt not_key_value d g s vss
X1 d g s vss sg13_lv_nmos w=2u l=0.13u pre_layout
.ends not_key_value
