* ------------------------------------------------------------------
* txd_mux_dev.sp : tx_mux4 alone on ideal phases
* ------------------------------------------------------------------

Vdd   vdd  0  {vdd}
Vss   vss  0  0

* phases, 400 MHz, 40 ps edges
Vp0  p0  0  pulse(0 {vdd} 0      40p 40p 1210p 2500p)
Vp1  p1  0  pulse(0 {vdd} 625p   40p 40p 1210p 2500p)
Vp2  p2  0  pulse(0 {vdd} 1250p  40p 40p 1210p 2500p)
Vp3  p3  0  pulse(0 {vdd} 1875p  40p 40p 1210p 2500p)

* data moves mid-way between its slots
Vd0  d0  0  pulse(0 {vdd} 1562p  40p 40p 2460p 5000p)
Vd1  d1  0  pulse(0 {vdd} 2187p  40p 40p 4960p 10000p)
Vd2  d2  0  pulse({vdd} 0 2812p  40p 40p 2460p 7500p)
Vd3  d3  0  pulse(0 {vdd} 5937p  40p 40p 2460p 5000p)

Xmux d0 d1 d2 d3 p0 p1 p2 p3 y yb vdd vss tx_mux4

* predriver gate load
XCy   y   vss cap_cmim w=4.1u l=4.1u
XCyb  yb  vss cap_cmim w=4.1u l=4.1u

.tran 2p 22.5n
.control
set num_threads=1
run
let vs = v(vdd)[0]
let v20 = 0.2*vs
let v50 = 0.5*vs
let v80 = 0.8*vs
meas tran trise trig v(y) val=$&v20 rise=3 targ v(y) val=$&v80 rise=3
meas tran tfall trig v(y) val=$&v80 fall=3 targ v(y) val=$&v20 fall=3
meas tran tdelay trig v(p2) val=$&v50 rise=1 td=8.7n targ v(y) val=$&v50 rise=1 td=8.7n
meas tran tskew trig v(yb) val=$&v50 fall=1 td=8.7n targ v(y) val=$&v50 rise=1 td=8.7n
meas tran iavg avg i(vdd) from=2.5n to=22.5n
let y_rise_ps = trise*1e12
let y_fall_ps = tfall*1e12
let clk_to_y_ps = tdelay*1e12
let y_skew_ps = abs(tskew)*1e12
let i_mux_ua = -iavg*1e6
echo y_rise_ps = $&y_rise_ps
echo y_fall_ps = $&y_fall_ps
echo clk_to_y_ps = $&clk_to_y_ps
echo y_skew_ps = $&y_skew_ps
echo i_mux_ua = $&i_mux_ua
.endc
.end
