* a finger with three nodes
.subckt few_nodes d g s
X1 d g s sg13_lv_nmos w=2u l=0.13u
.ends few_nodes
