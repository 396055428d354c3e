* passives only
.subckt no_mos a b
C0 a b 1e-15
XR1 a b rppd w=0.5u l=2u
.ends no_mos
