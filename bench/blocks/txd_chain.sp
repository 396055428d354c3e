* ------------------------------------------------------------------
* txd_chain.sp : clock buffers, serialisers and muxes of one lane
* ------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, one for each block group
Vdd      vdd      0  {vdd}
Vdd_ck   vdd_ck   0  {vdd}
Vdd_ser  vdd_ser  0  {vdd}
Vdd_mux  vdd_mux  0  {vdd}
Vdd_ff   vdd_ff   0  {vdd}
Vss      vss      0  0

* phase clocks through 50 ohm, 60 ps edges
Vck0   sck0   0  pulse(0 {vdd} 0p 60p 60p 1190p 2500p)
Rck0   sck0   ck400_0  50
Vck1   sck1   0  pulse(0 {vdd} 312.5p 60p 60p 1190p 2500p)
Rck1   sck1   ck400_1  50
Vck2   sck2   0  pulse(0 {vdd} 625p 60p 60p 1190p 2500p)
Rck2   sck2   ck400_2  50
Vck3   sck3   0  pulse(0 {vdd} 937.5p 60p 60p 1190p 2500p)
Rck3   sck3   ck400_3  50
Vck4   sck4   0  pulse(0 {vdd} 1250p 60p 60p 1190p 2500p)
Rck4   sck4   ck400_4  50
Vck5   sck5   0  pulse(0 {vdd} 1562.5p 60p 60p 1190p 2500p)
Rck5   sck5   ck400_5  50
Vck6   sck6   0  pulse(0 {vdd} 1875p 60p 60p 1190p 2500p)
Rck6   sck6   ck400_6  50
Vck7   sck7   0  pulse(0 {vdd} 2187.5p 60p 60p 1190p 2500p)
Rck7   sck7   ck400_7  50
Vck200   sck200   0  pulse(0 {vdd} 0     60p 60p 2440p 5000p)
Rck200   sck200   ck200_0    50
Vck200b  sck200b  0  pulse(0 {vdd} 2500p 60p 60p 2440p 5000p)
Rck200b  sck200b  ck200_180  50

Xck ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7 ck200_0 ck200_180
+ c0 c1 c2 c3 c4 c5 c6 c7 c200 c200b vdd_ck vss tx_clkbuf

* source flops of the two planes, clocked by c200
Vmd0  smd0  0  pwl(0 0 2470p 0 2530p {vdd} 7470p {vdd} 7530p 0 22470p 0 22530p {vdd} 27470p {vdd} 27530p 0)
Xmff0  md0 mdn0 c200 smd0 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vmd1  smd1  0  pwl(0 0 2470p 0 2530p {vdd} 7470p {vdd} 7530p 0 17470p 0 17530p {vdd})
Xmff1  md1 mdn1 c200 smd1 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vmd2  smd2  0  pwl(0 0 2470p 0 2530p {vdd} 7470p {vdd} 7530p 0 22470p 0 22530p {vdd} 27470p {vdd} 27530p 0)
Xmff2  md2 mdn2 c200 smd2 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vmd3  smd3  0  pwl(0 0 2470p 0 2530p {vdd} 7470p {vdd} 7530p 0 12470p 0 12530p {vdd} 22470p {vdd} 22530p 0 27470p 0 27530p {vdd})
Xmff3  md3 mdn3 c200 smd3 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vmd4  smd4  0  pwl(0 0 2470p 0 2530p {vdd} 7470p {vdd} 7530p 0 12470p 0 12530p {vdd} 17470p {vdd} 17530p 0 27470p 0 27530p {vdd})
Xmff4  md4 mdn4 c200 smd4 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vmd5  smd5  0  pwl(0 0 2470p 0 2530p {vdd} 12470p {vdd} 12530p 0 22470p 0 22530p {vdd} 27470p {vdd} 27530p 0)
Xmff5  md5 mdn5 c200 smd5 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vmd6  smd6  0  pwl(0 0 2470p 0 2530p {vdd} 7470p {vdd} 7530p 0)
Xmff6  md6 mdn6 c200 smd6 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vmd7  smd7  0  pwl(0 0 17470p 0 17530p {vdd} 22470p {vdd} 22530p 0 27470p 0 27530p {vdd})
Xmff7  md7 mdn7 c200 smd7 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vld0  sld0  0  pwl(0 0 7470p 0 7530p {vdd} 17470p {vdd} 17530p 0 27470p 0 27530p {vdd})
Xlff0  ld0 ldn0 c200 sld0 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vld1  sld1  0  pwl(0 0 2470p 0 2530p {vdd} 17470p {vdd} 17530p 0 22470p 0 22530p {vdd} 27470p {vdd} 27530p 0)
Xlff1  ld1 ldn1 c200 sld1 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vld2  sld2  0  pwl(0 0 12470p 0 12530p {vdd} 17470p {vdd} 17530p 0 27470p 0 27530p {vdd})
Xlff2  ld2 ldn2 c200 sld2 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vld3  sld3  0  pwl(0 0 2470p 0 2530p {vdd} 22470p {vdd} 22530p 0 27470p 0 27530p {vdd})
Xlff3  ld3 ldn3 c200 sld3 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vld4  sld4  0  pwl(0 0 2470p 0 2530p {vdd} 7470p {vdd} 7530p 0 12470p 0 12530p {vdd} 27470p {vdd} 27530p 0)
Xlff4  ld4 ldn4 c200 sld4 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vld5  sld5  0  pwl(0 0 7470p 0 7530p {vdd} 12470p {vdd} 12530p 0 17470p 0 17530p {vdd} 22470p {vdd} 22530p 0 27470p 0 27530p {vdd})
Xlff5  ld5 ldn5 c200 sld5 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vld6  sld6  0  pwl(0 0 12470p 0 12530p {vdd} 17470p {vdd} 17530p 0)
Xlff6  ld6 ldn6 c200 sld6 vdd_ff vdd_ff vss sg13g2_dfrbp_1
Vld7  sld7  0  pwl(0 0 2470p 0 2530p {vdd} 7470p {vdd} 7530p 0 22470p 0 22530p {vdd})
Xlff7  ld7 ldn7 c200 sld7 vdd_ff vdd_ff vss sg13g2_dfrbp_1

* serialisers, MSB and LSB planes
Xmser md0 md1 md2 md3 md4 md5 md6 md7 c200 c200b c0 c1 c2 c3 c4 c5 c6 c7 mq0 mq1 mq2 mq3 vdd_ser vss tx_ser2
Xlser ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 c200 c200b c0 c1 c2 c3 c4 c5 c6 c7 lq0 lq1 lq2 lq3 vdd_ser vss tx_ser2

* data muxes on the even phases, strobe mux on the odd phases
Xmmux mq0 mq1 mq2 mq3 c0 c2 c4 c6 my myb vdd_mux vss tx_mux4
Xlmux lq0 lq1 lq2 lq3 c0 c2 c4 c6 ly lyb vdd_mux vss tx_mux4
Xsmux vdd_mux vss vdd_mux vss c1 c3 c5 c7 sy syb vdd_mux vss tx_mux4

* predriver gate load, 25 fF a side
XCmy   my   vss cap_cmim w=4.1u l=4.1u
XCmyb  myb  vss cap_cmim w=4.1u l=4.1u
XCly   ly   vss cap_cmim w=4.1u l=4.1u
XClyb  lyb  vss cap_cmim w=4.1u l=4.1u
XCsy   sy   vss cap_cmim w=4.1u l=4.1u
XCsyb  syb  vss cap_cmim w=4.1u l=4.1u

.save v(vdd) v(c200) v(ck400_0) v(ck400_1) v(ck400_2) v(ck400_3) v(ck400_4) v(ck400_5) v(ck400_6) v(ck400_7) v(c0) v(c1)
.save v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(my) v(myb) v(ly) v(lyb) v(sy) v(syb) v(mq0) v(mq1)
.save v(mq2) v(mq3) v(lq0) v(lq1) v(lq2) v(lq3) i(vdd_ck) i(vdd_ser) i(vdd_mux) i(vdd_ff)
.tran 5p 39n
.control
set num_threads=1
run
meas tran i_clkbuf avg i(vdd_ck)  from=10n to=35n
meas tran i_ser2   avg i(vdd_ser) from=10n to=35n
meas tran i_mux4   avg i(vdd_mux) from=10n to=35n
meas tran i_srcff  avg i(vdd_ff)  from=10n to=35n
let i_clkbuf_ua = -i_clkbuf*1e6
let i_ser2_ua   = -i_ser2*1e6/2
let i_mux4_ua   = -i_mux4*1e6/3
let i_total_ua  = -(i_clkbuf + i_ser2 + i_mux4)*1e6
echo i_clkbuf_ua = $&i_clkbuf_ua
echo i_ser2_ua = $&i_ser2_ua
echo i_mux4_ua = $&i_mux4_ua
echo i_total_ua = $&i_total_ua
set wr_singlescale
set wr_vecnames
wrdata txd_chain.dat v(vdd) v(c200) v(ck400_0) v(c0) v(ck400_1) v(c1) v(ck400_2) v(c2) v(ck400_3) v(c3) v(ck400_4) v(c4) v(ck400_5) v(c5) v(ck400_6) v(c6) v(ck400_7) v(c7) v(my) v(myb) v(ly) v(lyb) v(sy) v(syb) v(mq0) v(mq1) v(mq2) v(mq3) v(lq0) v(lq1) v(lq2) v(lq3)
.endc
.end
