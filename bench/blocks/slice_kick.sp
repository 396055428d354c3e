* ------------------------------------------------------------------
* slice_kick.sp : kick-back of six slicers on shared inputs
* ------------------------------------------------------------------
.option reltol=1e-4
.param vcm={vdd-0.35} vd=0.004
Vdd   vdd  0   {vdd}
Vds   vdds 0   {vdd}
Vip   sip  0   {vcm+vd/2}
Vin   sin  0   {vcm-vd/2}
Rip   sip  ip  500
Rin   sin  in  500
Cwp   ip   0   20f
Cwn   in   0   20f
Vcke  scke 0   pulse(0 {vdd} 0.6n 60p 60p 565p 1.25n)
Vcko  scko 0   pulse({vdd} 0 0.6n 60p 60p 565p 1.25n)
Rcke  scke cke 50
Rcko  scko cko 50

* ladder at code 4 from a diode-connected bias
Iref  vdd  nb  50u
Rref  vdd  nb  1meg
Cref  vdd  nb  1p
XMd   nb   nb  0   0  sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=2
Xlad  nb 0 0 0 vdd thp thn tlp tln vdd 0 rx_ladder

* bank E: upper, middle (own supply), lower; bank O likewise
Xue ip in thp thn 0 0 0 0 vdd cke que quebx vdd  0 rx_slicer
Xme ip in thp tln 0 0 0 0 vdd cke qme qmebx vdds 0 rx_slicer
Xle ip in tlp tln 0 0 0 0 vdd cke qle qlebx vdd  0 rx_slicer
Xuo ip in thp thn 0 0 0 0 vdd cko quo quobx vdd  0 rx_slicer
Xmo ip in thp tln 0 0 0 0 vdd cko qmo qmobx vdd  0 rx_slicer
Xlo ip in tlp tln 0 0 0 0 vdd cko qlo qlobx vdd  0 rx_slicer

.control
set num_threads=1
tran 5p 8n
let vdiff = v(ip) - v(in)
let vcmd = (v(ip) + v(in))/2
let vref = v(thp) - v(tln)
let vrefu = v(thp) - v(thn)
meas tran dmax max vdiff from=3n to=8n
meas tran dmin min vdiff from=3n to=8n
meas tran cmax max vcmd from=3n to=8n
meas tran cmin min vcmd from=3n to=8n
meas tran rmax max vref from=3n to=8n
meas tran rmin min vref from=3n to=8n
meas tran umax max vrefu from=3n to=8n
meas tran umin min vrefu from=3n to=8n
meas tran isup avg i(vds) from=3n to=8n
meas tran qmid find v(qme) at=7.9n
let kd = (dmax - dmin)*1000
let kc = (cmax - cmin)*1000
let kr = (rmax - rmin)*1000
let ku = (umax - umin)*1000
let ia = -isup*1e6
echo kick_data_diff_pp_mv = $&kd
echo kick_data_cm_pp_mv = $&kc
echo kick_ref_middle_pp_mv = $&kr
echo kick_ref_upper_pp_mv = $&ku
echo slicer_supply_ua = $&ia
echo middle_q_v = $&qmid
.endc
.end
