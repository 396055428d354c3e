* equal fingers in two subcircuits
.subckt left d g s vss
X1 d g s vss sg13_lv_nmos w=2u l=0.13u
.ends left
.subckt right d g s vss
X1 d g s vss sg13_lv_nmos w=2u l=0.13u
.ends right
