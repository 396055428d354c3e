* fingers without a subcircuit
X1 d g s vss sg13_lv_nmos w=2u l=0.13u
