* ------------------------------------------------------------------
* tx_clkbuf.sp : phase clock buffers of the transmitter
* ------------------------------------------------------------------
.subckt tx_clkbuf ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7
+ ck200_0 ck200_180 c0 c1 c2 c3 c4 c5 c6 c7 c200 c200b vdd vss

* c0
XN1_0     b01     ck400_0 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_0     b01     ck400_0 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_0     b02     b01     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_0     b02     b01     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_0     b03     b02     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_0     b03     b02     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_0     c0      b03     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=2
XP4_0     c0      b03     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=2

* c1
XN1_1     b11     ck400_1 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_1     b11     ck400_1 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_1     b12     b11     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_1     b12     b11     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_1     b13     b12     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_1     b13     b12     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_1     c1      b13     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=2
XP4_1     c1      b13     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=2

* c2
XN1_2     b21     ck400_2 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_2     b21     ck400_2 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_2     b22     b21     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_2     b22     b21     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_2     b23     b22     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_2     b23     b22     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_2     c2      b23     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=2
XP4_2     c2      b23     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=2

* c3
XN1_3     b31     ck400_3 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_3     b31     ck400_3 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_3     b32     b31     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_3     b32     b31     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_3     b33     b32     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_3     b33     b32     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_3     c3      b33     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=2
XP4_3     c3      b33     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=2

* c4
XN1_4     b41     ck400_4 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_4     b41     ck400_4 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_4     b42     b41     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_4     b42     b41     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_4     b43     b42     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_4     b43     b42     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_4     c4      b43     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=2
XP4_4     c4      b43     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=2

* c5
XN1_5     b51     ck400_5 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_5     b51     ck400_5 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_5     b52     b51     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_5     b52     b51     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_5     b53     b52     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_5     b53     b52     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_5     c5      b53     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=2
XP4_5     c5      b53     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=2

* c6
XN1_6     b61     ck400_6 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_6     b61     ck400_6 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_6     b62     b61     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_6     b62     b61     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_6     b63     b62     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_6     b63     b62     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_6     c6      b63     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=2
XP4_6     c6      b63     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=2

* c7
XN1_7     b71     ck400_7 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_7     b71     ck400_7 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_7     b72     b71     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_7     b72     b71     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_7     b73     b72     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_7     b73     b72     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_7     c7      b73     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=2
XP4_7     c7      b73     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=2

* c200
XN1_8     b81     ck200_0 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_8     b81     ck200_0 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_8     b82     b81     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_8     b82     b81     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_8     b83     b82     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_8     b83     b82     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_8     c200    b83     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XP4_8     c200    b83     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=1

* c200b
XN1_9     b91     ck200_180 vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XP1_9     b91     ck200_180 vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XN2_9     b92     b91     vss     vss  sg13_lv_nmos w=2.5u  l=0.13u ng=1 ad=8.5e-13   as=8.5e-13   pd=5.68e-06 ps=5.68e-06 m=1
XP2_9     b92     b91     vdd     vdd  sg13_lv_pmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XN3_9     b93     b92     vss     vss  sg13_lv_nmos w=5u    l=0.13u ng=1 ad=1.7e-12   as=1.7e-12   pd=1.068e-05 ps=1.068e-05 m=1
XP3_9     b93     b92     vdd     vdd  sg13_lv_pmos w=10u   l=0.13u ng=1 ad=3.4e-12   as=3.4e-12   pd=2.068e-05 ps=2.068e-05 m=1
XN4_9     c200b   b93     vss     vss  sg13_lv_nmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=1
XP4_9     c200b   b93     vdd     vdd  sg13_lv_pmos w=12u   l=0.13u ng=1 ad=4.08e-12  as=4.08e-12  pd=2.468e-05 ps=2.468e-05 m=1

* Odd phases carry one mux, even phases two. Each odd phase gets the gate load of one
* mux (32 um of gate) so that all eight phases have the same delay.
XND1      vss     c1      vss     vss  sg13_lv_nmos w=4u    l=0.13u ng=1 ad=1.36e-12  as=1.36e-12  pd=8.68e-06 ps=8.68e-06 m=2
XPD1      vdd     c1      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=4
XND3      vss     c3      vss     vss  sg13_lv_nmos w=4u    l=0.13u ng=1 ad=1.36e-12  as=1.36e-12  pd=8.68e-06 ps=8.68e-06 m=2
XPD3      vdd     c3      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=4
XND5      vss     c5      vss     vss  sg13_lv_nmos w=4u    l=0.13u ng=1 ad=1.36e-12  as=1.36e-12  pd=8.68e-06 ps=8.68e-06 m=2
XPD5      vdd     c5      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=4
XND7      vss     c7      vss     vss  sg13_lv_nmos w=4u    l=0.13u ng=1 ad=1.36e-12  as=1.36e-12  pd=8.68e-06 ps=8.68e-06 m=2
XPD7      vdd     c7      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=1 ad=2.04e-12  as=2.04e-12  pd=1.268e-05 ps=1.268e-05 m=4

* cross-coupled pairs pull each phase onto the edge of its complement
XNX0_4    b03     b43     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX0_4    b03     b43     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX4_0    b43     b03     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX4_0    b43     b03     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX1_5    b13     b53     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX1_5    b13     b53     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX5_1    b53     b13     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX5_1    b53     b13     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX2_6    b23     b63     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX2_6    b23     b63     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX6_2    b63     b23     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX6_2    b63     b23     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX3_7    b33     b73     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX3_7    b33     b73     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX7_3    b73     b33     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX7_3    b73     b33     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX8_9    b83     b93     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX8_9    b83     b93     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1
XNX9_8    b93     b83     vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=3.4e-13   as=3.4e-13   pd=2.68e-06 ps=2.68e-06 m=1
XPX9_8    b93     b83     vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 ad=6.8e-13   as=6.8e-13   pd=4.68e-06 ps=4.68e-06 m=1

* wire loads
Ccw_b01    b01    vss 5f
Ccw_b02    b02    vss 5f
Ccw_b03    b03    vss 5f
Ccw_b11    b11    vss 5f
Ccw_b12    b12    vss 5f
Ccw_b13    b13    vss 5f
Ccw_b21    b21    vss 5f
Ccw_b22    b22    vss 5f
Ccw_b23    b23    vss 5f
Ccw_b31    b31    vss 5f
Ccw_b32    b32    vss 5f
Ccw_b33    b33    vss 5f
Ccw_b41    b41    vss 5f
Ccw_b42    b42    vss 5f
Ccw_b43    b43    vss 5f
Ccw_b51    b51    vss 5f
Ccw_b52    b52    vss 5f
Ccw_b53    b53    vss 5f
Ccw_b61    b61    vss 5f
Ccw_b62    b62    vss 5f
Ccw_b63    b63    vss 5f
Ccw_b71    b71    vss 5f
Ccw_b72    b72    vss 5f
Ccw_b73    b73    vss 5f
Ccw_b81    b81    vss 5f
Ccw_b82    b82    vss 5f
Ccw_b83    b83    vss 5f
Ccw_b91    b91    vss 5f
Ccw_b92    b92    vss 5f
Ccw_b93    b93    vss 5f
Ccw_c0     c0     vss 20f
Ccw_c1     c1     vss 20f
Ccw_c2     c2     vss 20f
Ccw_c3     c3     vss 20f
Ccw_c4     c4     vss 20f
Ccw_c5     c5     vss 20f
Ccw_c6     c6     vss 20f
Ccw_c7     c7     vss 20f
Ccw_c200   c200   vss 20f
Ccw_c200b  c200b  vss 20f
.ends
