* ------------------------------------------------------------------
* rx_slicer.sp : StrongARM slicer with offset trim
* ------------------------------------------------------------------
.subckt rx_slicer ip in rp rn t0 t1 t2 t3 t4 ck q qb vdd vss

* ==================================================================
* Tail and input pairs
* ==================================================================
XMtail s   ck  vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1

XMdp   dp  ip  s   vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMdn   dn  in  s   vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMrp   dn  rp  s   vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XMrn   dp  rn  s   vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* ==================================================================
* Offset trim
* ==================================================================
* Each set bit enables sinks from dn, which raises the threshold. A sink
* is a long device with its gate at vdd, so its current tracks the input
* gm over corners, above a minimum switch at its source. The fixed 15
* units on dp centre codes 15 and 16, and 15 idle units on dp match the
* load of dn.
*
* t4 enables 15 units, one fewer than binary, so codes 15 and 16 share a
* threshold and no step grows much past one unit under mismatch. With 16
* units the step into code 16 spread by 0.4 of a step (one sigma), much of
* it from the switches' thresholds early in the integration. The units are
* 1.12 um long rather than 1.15 um so that t4's 15 units still span 75 mV
* at slow.
XMk0   dn   vdd  u0   vss sg13_lv_nmos w=0.15u l=1.12u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XMs0   u0   t0   s    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1
XMk1   dn   vdd  u1   vss sg13_lv_nmos w=0.15u l=1.12u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XMs1   u1   t1   s    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2
XMk2   dn   vdd  u2   vss sg13_lv_nmos w=0.15u l=1.12u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XMs2   u2   t2   s    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4
XMk3   dn   vdd  u3   vss sg13_lv_nmos w=0.15u l=1.12u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XMs3   u3   t3   s    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8
XMk4   dn   vdd  u4   vss sg13_lv_nmos w=0.15u l=1.12u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15
XMs4   u4   t4   s    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15
XMkf   dp   vdd  uf   vss sg13_lv_nmos w=0.15u l=1.12u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15
XMsf   uf   vdd  s    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15
XMkd   dp   vdd  ud   vss sg13_lv_nmos w=0.15u l=1.12u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15
XMsd   ud   vss  s    vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=15

* ==================================================================
* Regenerative latch and precharge
* ==================================================================
XMnp   op  on  dp  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMnn   on  op  dn  vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMpp   op  on  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMpn   on  op  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

XMcop  op  ck  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMcon  on  ck  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
* The sinks keep charging s during precharge, so dp and dn need 2 um
* precharge devices and an equalizer to start every decision from equal
* levels.
XMcdp  dp  ck  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMcdn  dn  ck  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMeqd  dp  ck  dn  vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* ==================================================================
* Output buffers and SR latch
* ==================================================================
* Inverters isolate op and on from the latch, whose input load would
* otherwise depend on the stored state and add hysteresis. The latch is
* a weak cross-coupled pair that sp, sn and their complements
* overwrite, which is faster than a nor pair with stacked pmos.
XMap   sp  op  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMan   sp  op  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XMbp   sn  on  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMbn   sn  on  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

XMcp   spb sp  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XMcn   spb sp  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMdp2  snb sn  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XMdn2  snb sn  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

XMsq   qb  sp  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u m=1
XMrq   q   sn  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u m=1
XMsqb  q   spb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u m=1
XMrqb  qb  snb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u m=1
XMhp1  q   qb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMhn1  q   qb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMhp2  qb  q   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XMhn2  qb  q   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* ==================================================================
* Wire loads
* ==================================================================
* Stack nodes (u*, ud, uf) share diffusion and carry no wire.
Ccw_s   s   vss 5f
Ccw_dp  dp  vss 5f
Ccw_dn  dn  vss 5f
Ccw_op  op  vss 5f
Ccw_on  on  vss 5f
Ccw_sp  sp  vss 5f
Ccw_sn  sn  vss 5f
Ccw_spb spb vss 5f
Ccw_snb snb vss 5f
.ends rx_slicer
